model parameters: gain_cell at 20 and 0 dB, into trim_cell and the output stage
.param hi=1
.include cells/input_network.spice
.include cells/trim_cell.spice

* supply, bias and levels
vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 ib5 ib6 bias
vcmi cmi 0 {vdd/2}
vg0 g0 0 {vdd*hi}
vg0b g0b 0 {vdd*(1-hi)}
vtrk track 0 {vdd}
vlo lo 0 0

* unused bias legs into diodes like their blocks'
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input at input_cell's output level
vin vinx 0 dc 0 ac 1
esp ap cmi vinx 0 0.5
esn an cmi vinx 0 -0.5

* gain_cell, with a current into its servo taps for their transresistance
* isrv drives +1 into srvp and -1 into srvn, a differential current of 2.
xdut vdd 0 ap an bp bn bp bn vcm g0 g0b srvp srvn ib3 gain_cell
isrv srvn srvp dc 0 ac 0

* trim_cell at 20 dB and code 8, and the output stage that sets its output common mode
xload vdd 0 bp bn cp cn cp cn vcmt track lo lo lo lo track ib4 trim_cell
xout vdd 0 cp cn outp outn sfp sfn vcmt track ib6 output_stage

.control
option klu
save ap an bp bn
foreach setting 1 0
  alterparam hi=$setting
  set tag = lo
  if $setting = 1
    set tag = hi
  end
  reset
  alter vin ac = 1
  alter isrv ac = 0
  ac dec 10 100k 1g
  let r2 = abs(v(bp)-v(bn))/abs(v(ap)-v(an))
  meas ac a2 find r2 at=100k
  let h2 = a2/sqrt(2)
  meas ac fp2 when r2=h2 fall=last
  let g2 = 0.9*a2
  meas ac fg2 when r2=g2 fall=last
  echo "block_a2_$tag = $&a2"
  echo "block_fp2_$tag = $&fp2"
  echo "block_fg2_$tag = $&fg2"
  alter vin ac = 0
  alter isrv ac = 1
  ac lin 1 100k 100k
  let rt = abs(v(bp)-v(bn))/2
  echo "block_rt_$tag = $&rt"
end
.endc
.end
