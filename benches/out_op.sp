output stage operating point and follower gain
.param swing=0

* A crossed corner's ibias is defined ahead of this line, and ngspice keeps the first definition,
* so the locked corners run at 10 uA and an ibias corner at its own current.
.param ibias=10u

* supply, bias and clock
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 ib5 ib6 bias
vclk clkx 0 pulse({vdd} 0 10n 1n 1n 24n 50n)
xdclk clkx 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* inputs at vcmt with a differential swing, standing in for trim_cell
einp inp vcmt sig 0 1
einn inn vcmt sig 0 -1
vsig sig 0 dc {swing/2} ac 0.5
xdut vdd 0 inp inn outp outn sfp sfn vcmt clk ib6 output_stage

* other bias legs into diodes like their blocks'
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
option klu
save all
op
let vcmt_v = v(vcmt)
let follower_v = v(sfp)
let vcm_v = v(vcm)
let idd_ua = -i(vdd)*1e6
print vcmt_v follower_v vcm_v idd_ua

* follower gain at rest
ac lin 1 100k 100k
let asf = abs(v(sfp)-v(sfn))
set asf_rest = $&asf
print asf

* follower gain at the -0.2 V peak of full scale, where its sink is nearest triode
alterparam swing=-0.4
reset
op
let trough_v = v(sfp)
print trough_v
ac lin 1 100k 100k
let asf_trough = abs(v(sfp))/0.5
let trough_ratio = asf_trough/$asf_rest
print asf_trough trough_ratio
.endc
.end
