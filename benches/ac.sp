ac response at 60 dB, and the high-pass corner at every gain code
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
ac dec 20 10 100meg
let g = abs(v(outp)-v(outn))
let gdb = db(g)
meas ac mid find g at=100k
meas ac top max gdb
let half = mid/sqrt(2)
meas ac fhp when g=half rise=1
meas ac fbw when g=half fall=last
let bw_mhz = fbw/1e6
let fhp_khz = fhp/1e3
let peak_db = top-db(mid)
print bw_mhz fhp_khz peak_db mid

* band where the response stays within 0.1% of its 100 kHz value
let lo = mid*0.999
meas ac flat_lo when g=lo rise=1
meas ac flat_hi when g=lo fall=last
meas ac flat_top max g from=flat_lo to=flat_hi
let flat_lo_khz = flat_lo/1e3
let flat_hi_khz = flat_hi/1e3
let flat_over_pct = 100*(flat_top/mid - 1)
print flat_lo_khz flat_hi_khz flat_over_pct

* high-pass corner at the other codes
foreach code 0 1 2
  alterparam gaincode=$code
  reset
  * reset drops the solver option
  option klu
  ac dec 20 10 100meg
  let g = abs(v(outp)-v(outn))
  meas ac midc find g at=100k
  let halfc = midc/sqrt(2)
  meas ac fhpc when g=halfc rise=1
  let fhp_code_khz = fhpc/1e3
  echo "code $code midband gain $&midc"
  print fhp_code_khz
end
.endc
.end
