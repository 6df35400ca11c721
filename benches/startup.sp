chain start-up from discharged nodes at gain code 00
.include cells/input_network.spice
.include cells/input_cell.spice
.include cells/trim_cell.spice
.include cells/readout.spice

* supply ramp, 10 us, with the bench's bias current and detector from the same supply
* vstart is the supply for the operating point; the ramp runs with vstart = 0.
.param vstart={vdd}
vdd vdd 0 pwl(0 {vstart} 10u {vdd})
iref vdd ibias 10u
ecmi cmi 0 vdd 0 0.5
rsp cmi inp 2.5k
rsn cmi inn 2.5k

* pins through kit inverters: code 00, trim code 8, no boost, clock held in track
xdg0 vdd 0 0 vdd vdd gain0 sky130_fd_sc_hd__inv_2
xdg1 vdd 0 0 vdd vdd gain1 sky130_fd_sc_hd__inv_2
xdt0 vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
xdt1 vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
xdt2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
xdt3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_2
xdbst vdd 0 0 vdd vdd boost sky130_fd_sc_hd__inv_2
xdclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xdut vdd 0 inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost readout

.control
save xdut.bp xdut.bn xdut.cp xdut.cn xdut.sfp xdut.sfn xdut.xservo.intp xdut.xservo.intn

* output common modes at the operating point, the state that power-up must reach
op
let gain_op = (v(xdut.bp) + v(xdut.bn))/2
let trim_op = (v(xdut.cp) + v(xdut.cn))/2
set gain_op_v = $&gain_op
set trim_op_v = $&trim_op
let servo_int_op_v = v(xdut.xservo.intp)
print servo_int_op_v
echo "startup: operating point, gain cell $gain_op_v V, trim cell $trim_op_v V"

* ramp from discharged nodes
* The servo's integrator common mode rises slowly on its nA currents and pulls the gain cell's
* common mode for the first 200 us or so, so the record runs to 1 ms.
alterparam vstart=0
reset
tran 20n 1m 0 1u uic
let gain_cm = (v(xdut.bp) + v(xdut.bn))/2
let trim_cm = (v(xdut.cp) + v(xdut.cn))/2
let last = length(gain_cm) - 1
let mid = floor(last/2)
let gain_mid_mv = 1000*(gain_cm[mid] - $gain_op_v)
let trim_mid_mv = 1000*(trim_cm[mid] - $trim_op_v)
echo "startup: half way, gain cell $&gain_mid_mv mV, trim cell $&trim_mid_mv mV from the operating point"

* error at the end of the record
let gain_err_mv = 1000*abs(gain_cm[last] - $gain_op_v)
let trim_err_mv = 1000*abs(trim_cm[last] - $trim_op_v)
let follower_v = (v(xdut.sfp)[last] + v(xdut.sfn)[last])/2
echo "startup_err_mv = $&gain_err_mv"
echo "startup_err_mv = $&trim_err_mv"
let servo_int_v = v(xdut.xservo.intp)[last]
print follower_v servo_int_v
.endc
.end
