model parameters: input_cell from the detector, into gain_cell at 20 dB
.include cells/input_network.spice
.include cells/input_cell.spice

* supply, bias and levels
vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 ib5 ib6 bias
vcmi cmi 0 {vdd/2}
vhi hi 0 {vdd}
vlo lo 0 0

* unused bias legs into diodes like their blocks'
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector, 2 x 2.5 kOhm, 1 V differential
vin vinx 0 dc 0 ac 1
esp sp cmi vinx 0 0.5
esn sn cmi vinx 0 -0.5
rsp sp inp 2.5k
rsn sn inn 2.5k

* input_cell into gain_cell at 20 dB, its heavier setting
xdut vdd 0 inp inn ap an ib1 ib2 input_cell
xload vdd 0 ap an lp ln lp ln vcm hi lo lsp lsn ib3 gain_cell

.control
option klu
save inp inn ap an
ac dec 10 100k 1g
let r1 = abs(v(ap)-v(an))/abs(v(inp)-v(inn))
meas ac a1 find r1 at=100k
let h1 = a1/sqrt(2)
meas ac fp1 when r1=h1 fall=last
let g1 = 0.9*a1
meas ac fg1 when r1=g1 fall=last
echo "block_a1 = $&a1"
echo "block_fp1 = $&fp1"
echo "block_fg1 = $&fg1"
.endc
.end
