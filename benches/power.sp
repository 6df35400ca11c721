supply power in one gain setting
.param gaincode={gain_code}
.param trimcode=8
.param boosted=0
.param step=0.4m
.include benches/harness.spice
.include benches/pins.spice

* 20 MHz clock and the chopped step, as in use
vclk clkx 0 pulse({vdd} 0 5n 2n 2n 23n 50n)
vsp sp cmi pwl(0 0 0.999u 0 1.001u {step/4} 1.499u {step/4} 1.501u {-step/4} 1.999u {-step/4} 2.001u {step/4}) r=1.001u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save vdd#branch vdd
tran 1n 2u
meas tran iavg avg vdd#branch from=1u to=2u
meas tran vavg avg v(vdd) from=1u to=2u
let power_mw = -iavg*vavg*1e3
print power_mw
.endc
.end
