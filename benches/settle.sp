offset after a gain change from 00 to 11 under boost
.param trimcode=8
.param step=0.8m
.param offset=4m
.param tchange=5u
.param tboost=819.2u
.include benches/harness.spice

* gain 00 to 11 and a 16384-cycle boost pulse at tchange, complements
vg0 g0x 0 pwl(0 {vdd} {tchange} {vdd} {tchange+2n} 0)
vg1 g1x 0 pwl(0 {vdd} {tchange} {vdd} {tchange+2n} 0)
vbst bstx 0 pwl(0 {vdd} {tchange} {vdd} {tchange+2n} 0 {tchange+tboost} 0 {tchange+tboost+2n} {vdd})
.include benches/trim_pins.spice

* sampler held closed: the offset is read on the follower, and the clock's edges would take
* three quarters of an 830 us transient
vclk clkx 0 0

* detector: 4 mV of input offset and a full-scale chopped step
vsp sp cmi pwl(0 {offset/2} 0.999u {offset/2} 1.001u {offset/2+step/4} 1.499u {offset/2+step/4} 1.501u {offset/2-step/4} 1.999u {offset/2-step/4} 2.001u {offset/2+step/4}) r=1.001u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save outp outn
tran 5n 834.2u
let vout = v(outp)-v(outn)

* offset as the mean over two chop periods, at the end of boost and 10 us later
* The windows are written out for tchange + tboost = 824.2 us.
meas tran off_boost avg vout from=822.2u to=824.2u
meas tran off_end avg vout from=832.2u to=834.2u
let offset_boost_mv = abs(off_boost)*1e3
let offset_mv = abs(off_end)*1e3
print offset_boost_mv offset_mv
wrdata settle.txt vout
.endc
.end
