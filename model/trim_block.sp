model parameters: trim_cell at 20 and 0 dB and at the ends of the trim, into the output stage
.param hi=1
.param trimcode=8
.include cells/input_network.spice
.include cells/trim_cell.spice

* supply, bias and levels
vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 ib5 ib6 bias
vcmi cmi 0 {vdd/2}
vg1 g1 0 {vdd*hi}
vg1b g1b 0 {vdd*(1-hi)}
vt0 t0 0 {vdd*(trimcode-2*floor(trimcode/2))}
vt1 t1 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 t2 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vt3 t3 0 {vdd*floor(trimcode/8)}
vtrk track 0 {vdd}

* unused bias legs into diodes like their blocks'
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input at gain_cell's output level
vin vinx 0 dc 0 ac 1
esp bp cmi vinx 0 0.5
esn bn cmi vinx 0 -0.5

* trim_cell into the output stage held in track
xdut vdd 0 bp bn cp cn cp cn vcmt g1 g1b t0 t1 t2 t3 ib4 trim_cell
xout vdd 0 cp cn outp outn sfp sfn vcmt track ib6 output_stage

.control
option klu
save bp bn cp cn

* 20 and 0 dB at code 8
foreach setting 1 0
  alterparam hi=$setting
  set tag = lo
  if $setting = 1
    set tag = hi
  end
  reset
  ac dec 10 100k 1g
  let r3 = abs(v(cp)-v(cn))/abs(v(bp)-v(bn))
  meas ac a3 find r3 at=100k
  let h3 = a3/sqrt(2)
  meas ac fp3 when r3=h3 fall=last
  let g3 = 0.9*a3
  meas ac fg3 when r3=g3 fall=last
  echo "block_a3_$tag = $&a3"
  echo "block_fp3_$tag = $&fp3"
  echo "block_fg3_$tag = $&fg3"
end

* 20 dB at the ends of the trim
alterparam hi=1
foreach code 0 15
  alterparam trimcode=$code
  reset
  ac lin 1 100k 100k
  let r3 = abs(v(cp)-v(cn))/abs(v(bp)-v(bn))
  echo "block_a3_code$code = $&r3"
end
.endc
.end
