distortion at 0.8 Vpp differential, 1 MHz
.param gaincode=3
.param trimcode=8
.param boosted=0
* 2.5% above the nominal 0.4 mV peak, so the output swing reaches 0.8 Vpp at a gain of 976
.param amplitude=0.41m
.include benches/harness.spice
.include benches/pins.spice

* 20 MHz clock, phase-locked to the tone
vclk clkx 0 pulse({vdd} 0 5n 2n 2n 23n 50n)

* detector, 1 MHz tone from 0.1 us on
vsp sp cmi sin(0 {amplitude/2} 1meg 0.1u)
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save outp outn
* 2 ns steps, as the chain bench
tran 2n 5.15u
let vout = v(outp)-v(outn)
wrdata thd.txt vout
.endc
.end
