servo range against input offset
.param gaincode=3
.param trimcode=8
.param boosted=0
.param offset=16m
.include benches/harness.spice
.include benches/pins.spice

* sampling switch held closed
vclk clkx 0 0

* detector with a DC differential offset
vsp sp cmi {offset/2}
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save outp outn
op
let offset_plus_mv = (v(outp)-v(outn))*1e3
let offset_mv = abs(offset_plus_mv)
print offset_plus_mv offset_mv
alterparam offset=-16m
reset
op
let offset_minus_mv = (v(outp)-v(outn))*1e3
let offset_mv = abs(offset_minus_mv)
print offset_minus_mv offset_mv
.endc
.end
