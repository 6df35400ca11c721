* offset servo gm1 with the chopped signal present
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/offset_servo.spice
.param vdd=1.8
.param sq=0

* supplies, bias and gain code 11 in normal mode
vdd vdd 0 {vdd}
ib vdd ibn 10u
vboost boost 0 0
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* taps of gain_cell, held at vdd/2
vtap tap 0 {vdd/2}
rtp srvp tap 10k
rtn srvn tap 10k

* chain stand-in at code 11
* The feedback passes a 1e9 s low-pass, so the servo starts nulled and then integrates open loop.
efb fb 0 srvp srvn 1
rfz fb fbz 1e9
cfz fbz 0 1
vsqa sqa 0 pulse(0 {0.4*sq} 0 2n 2n 498n 1u)
vsqb sqb sqa pulse(0 {-0.4*sq} 500n 2n 2n 498n 1u)
vos xos 0 pwl(0 0 1n 0.01)
bsen sd 0 v=0.6*tanh((-99.75*v(fbz)+v(xos))/0.6)+v(sqb)
vcm cm 0 0.45
esp senp cm sd 0 0.5
esn senn cm sd 0 -0.5

xdut vdd 0 senp senn srvp srvn boost g0 g1 ibn offset_servo

* capacitance of one integrator plate
vcal cal 0 dc 0 ac 1
xccal cal 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=18

.control
option klu
set num_threads=1
let pi = 3.14159265

* integrator capacitance
ac lin 1 100 100
let cint = abs(i(vcal))/(2*pi*100)
set cint = "$&cint"

* 10 mV of offset alone, then with the full-scale 1 MHz square on top
foreach amp 0 1
  alterparam sq = $amp
  reset
  echo "servo_signal: square amplitude $amp"
  tran 10n 360u 0 20n
  let vintd = v(xdut.xcore.intp)-v(xdut.xcore.intn)
  meas tran va avg vintd from=140u to=160u
  meas tran vb avg vintd from=340u to=360u
  let iout = $cint*(vb-va)/200e-6
  set i{$amp} = "$&iout"
end

* mean gm1 output currents and their ratio
let i_dc_pa = $i0*1e12
let i_sq_pa = $i1*1e12
let ratio = $i1/$i0
echo "i_dc_pa = $&i_dc_pa"
echo "i_sq_pa = $&i_sq_pa"
echo "ratio = $&ratio"
.endc
.end
