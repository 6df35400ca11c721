input cell start-up, from a ramp and from a forced-off state
.include cells/ota_se.spice
.include cells/input_network.spice
.include cells/input_cell.spice

* supply ramp; vstart is the supply for the operating point
.param vstart={vdd}
vdd vdd 0 pwl(0 {vstart} 10u {vdd})
ibiasp vdd ibna 10u
ibiasn vdd ibnb 10u

* detector at rest, 2.5 kOhm a side
ecmi cmi 0 vdd 0 0.5
rsp cmi sp 2.5k
rsn cmi sn 2.5k
xdut vdd 0 sp sn outp outn ibna ibnb input_cell

* next stage, 10 kOhm to a mid-supply virtual ground
eload vload 0 vdd 0 0.5
xrlp outp vload 0 sky130_fd_pr__res_high_po w=2.85 l=88.5
xrln outn vload 0 sky130_fd_pr__res_high_po w=2.85 l=88.5

.control
option klu
set num_threads=1
save outp outn vdd xdut.xotap.vcas xdut.xotan.vcas

* operating point, the state that start-up must reach
op
let out_op = (v(outp) + v(outn))/2
let vcas_op = v(xdut.xotap.vcas)
set out_op_v = $&out_op
set vcas_op_v = $&vcas_op
let vsup = v(vdd)
set vsupply = $&vsup
echo "startup_input: operating point, outputs $out_op_v V, cascode gate $vcas_op_v V"

* ramp from discharged nodes
alterparam vstart=0
reset
tran 10n 40u 0 0.1u uic
let out_cm = (v(outp) + v(outn))/2
let last = length(out_cm) - 1
let err_ramp = 1000*abs(out_cm[last] - $out_op_v)
echo "startup_input: ramp, outputs $&err_ramp mV from the operating point 30 us after the ramp"
echo "start_input_err_mv = $&err_ramp"

* supply up from the first instant, every inner node at ground
* With the bias legs off and both cascode gates low, this is the state in which a self-referenced
* cascode bias could stay.
alterparam vstart=$vsupply
reset
tran 10n 40u 0 0.1u uic
let out_cm = (v(outp) + v(outn))/2
let vcas_last = v(xdut.xotap.vcas)[length(out_cm) - 1]
let last = length(out_cm) - 1
let err_off = 1000*abs(out_cm[last] - $out_op_v)
echo "startup_input: forced off, outputs $&err_off mV from the operating point, cascode gate $&vcas_last V"
echo "start_input_err_mv = $&err_off"
.endc
.end
