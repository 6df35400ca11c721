input-referred noise at 60 dB
.param gaincode=3
.param trimcode=8
.param boosted=0
.include benches/harness.spice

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
meas noise en find inoise_spectrum at=1meg
meas noise eo find onoise_spectrum at=1meg
let en_nv = en*1e9
let eo_uv = eo*1e6
print en_nv eo_uv
.endc
.end
