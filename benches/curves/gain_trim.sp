midband gain at 60 dB against trim code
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

* every code, gain read at 100 kHz where the response is flat
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trimcode=$code
  reset
  ac lin 1 100k 100k
  let g = abs(v(outp)-v(outn))
  echo "trim_code $code gain $&g"
end
.endc
.end
