input-referred noise spectrum at 60 dB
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
* up to 10 GHz, past the switch's pole into the hold capacitor, so that the output's integral
* holds the hold capacitors' kT/C
noise v(outp,outn) vin dec 10 1k 10g
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
wrdata output_noise.txt onoise_spectrum
.endc
.end
