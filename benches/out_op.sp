output stage operating point and follower gain
vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 ib5 ib6 bias
vclk clkin 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
xclk clkin 0 0 vdd vdd clkn sky130_fd_sc_hd__inv_2
xclk2 clkn 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
* inputs: vcmt plus a differential signal, standing in for trim_cell
einp inp 0 vcmt sig 1
einn inn 0 vcmt sigm 1
vsig sig 0 dc 0 ac 0.5
esigm sigm 0 sig 0 -1
xdut vdd 0 inp inn outp outn sfp sfn vcmt clk ib6 output_stage
* unused bias legs into their blocks' diodes
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
op
let vcmt_v = v(vcmt)
let sf_v = v(sfp)
let vcm_v = v(vcm)
let idd_ua = -i(vdd)*1e6
print vcmt_v sf_v vcm_v idd_ua
ac dec 10 1e3 1e9
let asf = abs(v(sfp)-v(sfn))
meas ac asf_dc find asf at=1e5
print asf_dc
tran 0.1n 400n
meas tran held_p find v(outp) at=390n
meas tran sf_p find v(sfp) at=390n
.endc
.end
