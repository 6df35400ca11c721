model parameters: each cell's gain and pole, read at its ports in the whole chain
.param gaincode=3
.param trimcode=8
.param boosted=0
.include benches/harness.spice
.include benches/pins.spice

* sampling switch open, as at the start of the chain record
vclk clkx 0 {vdd}

* detector, 1 V differential
vin vinx 0 dc 0 ac 1
esp sp cmi vinx 0 0.5
esn sn cmi vinx 0 -0.5
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save inp inn xdut.ap xdut.an xdut.bp xdut.bn xdut.cp xdut.cn xdut.sfp xdut.sfn

* 60 dB at code 8: every ratio, the 20 dB poles
ac dec 10 100k 1g
let r1 = abs(v(xdut.ap)-v(xdut.an))/abs(v(inp)-v(inn))
let r2 = abs(v(xdut.bp)-v(xdut.bn))/abs(v(xdut.ap)-v(xdut.an))
let r3 = abs(v(xdut.cp)-v(xdut.cn))/abs(v(xdut.bp)-v(xdut.bn))
let rsf = abs(v(xdut.sfp)-v(xdut.sfn))/abs(v(xdut.cp)-v(xdut.cn))
meas ac a1 find r1 at=100k
meas ac a2_hi find r2 at=100k
meas ac a3_hi find r3 at=100k
meas ac asf find rsf at=100k
let h1 = a1/sqrt(2)
let h2 = a2_hi/sqrt(2)
let h3 = a3_hi/sqrt(2)
meas ac fp1 when r1=h1 fall=last
meas ac fp2_hi when r2=h2 fall=last
meas ac fp3_hi when r3=h3 fall=last
echo "cell_a1 = $&a1"
echo "cell_a2_hi = $&a2_hi"
echo "cell_a3_hi = $&a3_hi"
echo "cell_asf = $&asf"
echo "cell_fp1 = $&fp1"
echo "cell_fp2_hi = $&fp2_hi"
echo "cell_fp3_hi = $&fp3_hi"

* trim_cell at the ends of the trim
foreach code 0 15
  alterparam trimcode=$code
  reset
  ac lin 1 100k 100k
  let r3 = abs(v(xdut.cp)-v(xdut.cn))/abs(v(xdut.bp)-v(xdut.bn))
  let value = r3
  echo "cell_a3_code$code = $&value"
end

* 20 dB at code 8: both cells at 0 dB
alterparam trimcode=8
alterparam gaincode=0
reset
ac dec 10 100k 1g
let r2 = abs(v(xdut.bp)-v(xdut.bn))/abs(v(xdut.ap)-v(xdut.an))
let r3 = abs(v(xdut.cp)-v(xdut.cn))/abs(v(xdut.bp)-v(xdut.bn))
meas ac a2_lo find r2 at=100k
meas ac a3_lo find r3 at=100k
let h2 = a2_lo/sqrt(2)
let h3 = a3_lo/sqrt(2)
meas ac fp2_lo when r2=h2 fall=last
meas ac fp3_lo when r3=h3 fall=last
echo "cell_a2_lo = $&a2_lo"
echo "cell_a3_lo = $&a3_lo"
echo "cell_fp2_lo = $&fp2_lo"
echo "cell_fp3_lo = $&fp3_lo"
.endc
.end
