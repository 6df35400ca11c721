chain start-up from discharged nodes at gain codes 00 and 11
.include cells/input_network.spice
.include cells/input_cell.spice
.include cells/trim_cell.spice
.include cells/readout.spice
.param b0=0 b1=0
.param tboost=829.2u

* supply ramp, 10 us, with the bench's bias current and detector from the same supply
* ramp = 0 holds the supply for the operating point, ramp = 1 starts it from 0 V.
.param ramp=0
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
iref vdd ibias 10u
ecmi cmi 0 vdd 0 0.5

* detector with 4 mV of differential offset
vosp sp cmi 2m
vosn sn cmi -2m
rsp sp inp 2.5k
rsn sn inn 2.5k

* pins through kit inverters, fed with complements: trim code 8, clock held in track
* Boost is asserted from the start of the ramp to 16384 clock cycles (819.2 us) after its end.
bg0 g0x 0 v=v(vdd)*(1-{b0})
bg1 g1x 0 v=v(vdd)*(1-{b1})
bbst bstx 0 v=v(vdd)*u(time-{tboost})
xdg0 g0x 0 0 vdd vdd gain0 sky130_fd_sc_hd__inv_2
xdg1 g1x 0 0 vdd vdd gain1 sky130_fd_sc_hd__inv_2
xdt0 vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
xdt1 vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
xdt2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
xdt3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_2
xdbst bstx 0 0 vdd vdd boost sky130_fd_sc_hd__inv_2
xdclk 0 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xdut vdd 0 inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost readout

.control
option klu
save outp outn xdut.bp xdut.bn xdut.cp xdut.cn xdut.xservo.xcore.intp xdut.xservo.xcore.intn

foreach code 00 11
  if $code = 00
    alterparam b0=0
    alterparam b1=0
  else
    alterparam b0=1
    alterparam b1=1
  end

  * operating point with boost released, the state that power-up must reach
  * tboost lies before time 0, because u(0) is 0.5 and would leave the boost inverter at its threshold.
  alterparam ramp=0
  alterparam tboost=-1u
  reset
  op
  let gain_op = (v(xdut.bp) + v(xdut.bn))/2
  let trim_op = (v(xdut.cp) + v(xdut.cn))/2
  let int_op = (v(xdut.xservo.xcore.intp) + v(xdut.xservo.xcore.intn))/2
  let out_op = v(outp) - v(outn)
  set gain_op_v = "$&gain_op"
  set trim_op_v = "$&trim_op"
  set int_op_v = "$&int_op"
  set out_op_v = "$&out_op"
  echo "startup: code $code operating point, gain cell $gain_op_v V, trim cell $trim_op_v V, integrator $int_op_v V, output $out_op_v V"

  * ramp from discharged nodes, boost for 16384 cycles after the ramp
  alterparam ramp=1
  alterparam tboost=829.2u
  reset
  tran 20n 1m 0 1u uic
  let gain_cm = (v(xdut.bp) + v(xdut.bn))/2
  let trim_cm = (v(xdut.cp) + v(xdut.cn))/2
  let int_cm = (v(xdut.xservo.xcore.intp) + v(xdut.xservo.xcore.intn))/2
  let vout = v(outp) - v(outn)
  meas tran int_boost find int_cm at=829.2u
  meas tran out_end avg vout from=990u to=1m
  let last = length(gain_cm) - 1

  * common modes of the cells at the end of the record
  let gain_err_mv = 1000*abs(gain_cm[last] - $gain_op_v)
  let trim_err_mv = 1000*abs(trim_cm[last] - $trim_op_v)
  echo "startup_err_mv = $&gain_err_mv"
  echo "startup_err_mv = $&trim_err_mv"

  * integrator common mode at the end of boost and at the end of the record
  let int_boost_mv = 1000*abs(int_boost - $int_op_v)
  let int_end_mv = 1000*abs(int_cm[last] - $int_op_v)
  echo "servo_cm_boost_err_mv = $&int_boost_mv"
  echo "servo_cm_err_mv = $&int_end_mv"

  * differential output offset with 4 mV at the input
  let out_mv = 1000*abs(out_end)
  echo "startup_offset_mv = $&out_mv"
end
.endc
.end
