chain at 60 dB, chopped step
.param gaincode=3
.param trimcode=8
.param boosted=0
.param step=0.4m
.include benches/harness.spice
.include benches/pins.spice

* 20 MHz clock, high (track) 25 ns
vclk clkx 0 pulse({vdd} 0 5n 2n 2n 23n 50n)

* detector, 2 x 2.5 kOhm, 1 MHz chopped step of 0.4 mV differential from 1 us on
vsp sp cmi pwl(0 0 0.999u 0 1.001u {step/4} 1.499u {step/4} 1.501u {-step/4} 1.999u {-step/4} 2.001u {step/4}) r=1.001u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
* KLU: a quarter faster on the chain with gain_cell extracted
option klu
save outp outn
tran 1n 3.05u
let vout = v(outp)-v(outn)
wrdata chain.txt vout
.endc
.end
