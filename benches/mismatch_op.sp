output offset after cancellation
.param gaincode=3
.param trimcode=8
.param boosted=0
.include benches/harness.spice
.include benches/pins.spice

* sampling switch held closed
vclk clkx 0 0

* detector at rest
rsp cmi inp 2.5k
rsn cmi inn 2.5k

.control
option klu
save outp outn sfp sfn
op
let offset_mv = abs(v(outp)-v(outn))*1e3
print offset_mv

* boost held, where the servo's slew aids may stay on at balance
alter vbst dc = 0
op
let offset_boost_mv = abs(v(outp)-v(outn))*1e3
print offset_boost_mv
.endc
.end
