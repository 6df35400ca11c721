chain at 60 dB, chopped step
.param gaincode=3
.param trimcode=8
.param boosted=0
.param step=0.4m
.include benches/harness.spice
.include benches/pins.spice

* 20 MHz clock, high (track) 25 ns
vclk clkx 0 pulse({vdd} 0 5n 2n 2n 23n 50n)

* detector, 2 x 2.5 kOhm, 1 MHz chopped step of 0.4 mV differential from 0.1 us on
* The operating point is taken at zero input, because the servo would cancel a step present at
* time zero. The first chop period then reads the gain to within 1e-5 of later ones.
vsp sp cmi pwl(0 0 0.099u 0 0.101u {step/4} 0.599u {step/4} 0.601u {-step/4} 1.099u {-step/4} 1.101u {step/4}) r=0.101u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
* KLU: a quarter faster on the chain with gain_cell extracted
option klu
save outp outn
* one chop period at 2 ns steps
tran 2n 1.15u
let vout = v(outp)-v(outn)
wrdata chain.txt vout
.endc
.end
