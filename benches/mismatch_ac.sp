pre-trim midband gain at 60 dB
.param gaincode=3
.param trimcode=8
.param boosted=0
.include benches/harness.spice
.include benches/pins.spice

* sampling switch held closed
vclk clkx 0 0

* detector, 1 V differential
vin vinx 0 dc 0 ac 1
esp sp cmi vinx 0 0.5
esn sn cmi vinx 0 -0.5
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save outp outn
ac lin 1 100k 100k
let gain = abs(v(outp)-v(outn))
print gain
.endc
.end
