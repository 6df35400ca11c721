supply power in one gain setting
.param gaincode={gain_code}
.param trimcode=8
.param boosted=0
.param step=0.4m
.include benches/harness.spice
.include benches/pins.spice

* 20 MHz clock and the chopped step, as in use
vclk clkx 0 pulse({vdd} 0 5n 2n 2n 23n 50n)
vsp sp cmi pwl(0 0 0.099u 0 0.101u {step/4} 0.599u {step/4} 0.601u {-step/4} 1.099u {-step/4} 1.101u {step/4}) r=0.101u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save vdd#branch vdd
tran 2n 1.1u
meas tran iavg avg vdd#branch from=0.1u to=1.1u
meas tran vavg avg v(vdd) from=0.1u to=1.1u
let power_mw = -iavg*vavg*1e3
print power_mw
.endc
.end
