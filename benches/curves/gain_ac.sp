gain against frequency at 20, 40 and 60 dB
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

* codes 00, 01 and 11
foreach code 0 1 3
  alterparam gaincode=$code
  reset
  ac dec 20 10 100meg
  let g = abs(v(outp)-v(outn))
  wrdata gain_ac_{$code}.txt g
end
.endc
.end
