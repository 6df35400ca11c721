input-referred noise at 60 dB
.param gaincode=3
.param trimcode=8
.param boosted=0
.include benches/harness.spice
.include benches/pins.spice

* sampling switch held closed, so the estimate leaves out sampled noise folding
vclk clkx 0 0

* detector, 1 V differential, noiseless source resistors
vin vinx 0 dc 0 ac 1
esp sp cmi vinx 0 0.5
esn sn cmi vinx 0 -0.5
rsp sp inp 2.5k noisy=0
rsn sn inn 2.5k noisy=0

.control
noise v(outp,outn) vin dec 10 100k 10meg
setplot noise1

* point 10 of the sweep is 1 MHz; measure has no noise analysis
let f1 = real(frequency[10])
if abs(f1 - 1e6) < 1
  let en_nv = inoise_spectrum[10]*1e9
  let eo_uv = onoise_spectrum[10]*1e6
  print en_nv eo_uv
else
  echo "noise: point 10 is not at 1 MHz"
end
.endc
.end
