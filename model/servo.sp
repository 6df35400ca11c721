model parameters: offset servo
.param b0=1 b1=1 bst=0 gain=99.75 vdc=0 vstep=0

* supplies and bias
vdd vdd 0 {vdd}
ib vdd ibn 10u
vboost boost 0 {bst*vdd}
vg0 g0 0 {b0*vdd}
vg1 g1 0 {b1*vdd}

* taps of gain_cell, held at vdd/2
vtap tap 0 {vdd/2}
rtp srvp tap 10k
rtn srvn tap 10k

* chain stand-in, closed for the operating point and open for AC, as in the servo_block bench
efb fb 0 srvp srvn 1
rfz fb fbz 1e9
cfz fbz 0 1
vac xac 0 dc 0 ac 1
vdc xdc 0 dc {vdc} pwl(0 0 1u {vstep})
bsen sd 0 v=0.6*tanh((-{gain}*v(fbz)+v(xdc)+v(xac))/0.6)
vcm cm 0 0.45
esp senp cm sd 0 0.5
esn senn cm sd 0 -0.5

xdut vdd 0 senp senn srvp srvn boost g0 g1 ibn offset_servo

* the integrator plate's own units, as the corner's netlist draws them, follow vcal
vcal cal 0 dc 0 ac 1

.control
option klu
save all @m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xm1p.msky130_fd_pr__pfet_01v8[id]
let pi = 3.14159265

* capacitance of an integrator plate
ac lin 1 100 100
let cint = abs(i(vcal))/(2*pi*100)
set cint = "$&cint"
echo "servo_c_int = $&cint"

* tail, gm1, R_z and gm2 in normal mode and in boost
* Below the zero the plate's impedance is R_z + 1/(j w C_int), so the real part of int/av over
* its imaginary part is w R_z C_int, and gm1 = -w C_int Im(int/av). At 500 Hz the devices'
* output resistance and the neutralised feedthrough each move R_z by well under 1%.
foreach mode 0 1
  alterparam bst=$mode
  reset
  op
  let itail = abs(@m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xm1p.msky130_fd_pr__pfet_01v8[id])
  set itail = "$&itail"
  ac lin 1 500 500
  let w = 2*pi*500
  let hz = (v(xdut.xcore.intp)-v(xdut.xcore.intn))/(v(xdut.xcore.avp)-v(xdut.xcore.avn))
  let gm1 = -w*$cint*imag(hz)
  let rz = real(hz)/(-w*$cint*imag(hz))
  let gm2 = abs(v(srvp)-v(srvn))/10e3/abs(v(xdut.xcore.intp)-v(xdut.xcore.intn))
  echo "servo_itail_boost$mode = $itail"
  echo "servo_gm1_boost$mode = $&gm1"
  echo "servo_rz_boost$mode = $&rz"
  echo "servo_gm2_boost$mode = $&gm2"

  * averager pole
  ac dec 20 100 10meg
  let rav = abs(v(xdut.xcore.avp)-v(xdut.xcore.avn))/abs(v(senp)-v(senn))
  let hav = rav[0]/sqrt(2)
  meas ac fav when rav=hav fall=1
  echo "servo_fav_boost$mode = $&fav"
end

* tail and gm1 at the other gain codes, in both modes
* The chain stand-in's gain follows the code, as in stab_servo, so the loop closes for the operating point.
foreach code 10 01 00
  if $code = 10
    alterparam b0=0
    alterparam b1=1
    alterparam gain=54.86
  end
  if $code = 01
    alterparam b0=1
    alterparam b1=0
    alterparam gain=9.975
  end
  if $code = 00
    alterparam b0=0
    alterparam b1=0
    alterparam gain=5.49
  end
  foreach mode 0 1
    alterparam bst=$mode
    reset
    op
    let itail = abs(@m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xm1p.msky130_fd_pr__pfet_01v8[id])
    set itail = "$&itail"
    ac lin 1 500 500
    let w = 2*pi*500
    let hz = (v(xdut.xcore.intp)-v(xdut.xcore.intn))/(v(xdut.xcore.avp)-v(xdut.xcore.avn))
    let gm1 = -w*$cint*imag(hz)
    echo "servo_itail_c{$code}_boost$mode = $itail"
    echo "servo_gm1_c{$code}_boost$mode = $&gm1"
  end
end
alterparam b0=1
alterparam b1=1
alterparam gain=99.75

* injection range: no feedback and an offset that the servo cannot null
alterparam bst=0
alterparam gain=0
alterparam vdc=0.3
reset
op
let ipos = (v(srvp)-v(srvn))/2e4
set ipos = "$&ipos"
alterparam vdc=-0.3
reset
op
let ineg = (v(srvp)-v(srvn))/2e4
let range = min(abs($ipos), abs(ineg))
echo "servo_range = $&range"

* slew aid in boost: integrator slope with no feedback, an input step and the averager settled
alterparam bst=1
alterparam vdc=0
set k = 0
foreach step 0.08 0.1 0.15 0.3
  alterparam vstep=$step
  reset
  tran 0.2u 70u
  let dint = v(xdut.xcore.intp)-v(xdut.xcore.intn)
  let dav = v(xdut.xcore.avp)-v(xdut.xcore.avn)
  meas tran v1 find dint at=50u
  meas tran v2 find dint at=70u
  meas tran vav find dav at=60u
  let iaid = $cint*(v2-v1)/20u
  echo "servo_aid_v$k = $&vav"
  echo "servo_aid_i$k = $&iaid"
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
