gain cells start-up from discharged nodes at gain code 00
* Every node starts at 0 V (uic). The supply ramps in 10 us, and the bias
* current, vcm and the logic-high pins follow it, as the bias cell and the
* controller would.

.include cells/trim_cell.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 pwl(0 0 10u {vdd})
bvcm vcm 0 v = v(vdd) / 2
bvcmt vcmt 0 v = min(1.05, 0.6 * v(vdd))
bibg vdd ibg i = 10u * min(1, v(vdd) / 1.2)
bibt vdd ibt i = 10u * min(1, v(vdd) / 1.2)

* both cells at 0 dB, trim code 8
bhib hib 0 v = v(vdd)
vlow low 0 0

xg vdd 0 vcm vcm gp gn gp gn vcm low hib srvp srvn ibg gain_cell
xt vdd 0 gp gn tp tn tp tn vcmt low hib low low low hib ibt trim_cell
cload_p tp 0 60f
cload_n tn 0 60f

* servo output impedance
rsrvp srvp vcm 10meg
rsrvn srvn vcm 10meg

.control
set num_threads=1
tran 20n 40u uic
let gain_err = (v(gp) + v(gn)) / 2 - v(vcm)
let trim_err = (v(tp) + v(tn)) / 2 - v(vcmt)
let last = length(gain_err) - 1
let mid = last / 2
let gain_err_mid_mv = 1000 * gain_err[mid]
echo "gain cell common-mode error half way $&gain_err_mid_mv mV"
let gain_err_mv = 1000 * abs(gain_err[last])
let trim_err_mv = 1000 * abs(trim_err[last])
let ok = 0
if gain_err_mv < 20
  if trim_err_mv < 20
    let ok = 1
  end
end
echo "gain cell output common mode at the end $&gain_err_mv mV from vcm"
echo "startup_err_mv = $&gain_err_mv"
echo "trim cell output common mode at the end $&trim_err_mv mV from vcmt"
echo "startup_err_mv = $&trim_err_mv"
echo "startup_ok = $&ok"
.endc
.end
