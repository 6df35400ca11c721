servo gm1 current with the full-scale chopped step and an offset, whole chain
.param gaincode=3
.param trimcode=8
.param boosted=0
.param step=0.8m
.param sq=0
.param vos=0
.param icp=0 icn=0
.include benches/harness.spice
.include benches/pins.spice

* 20 MHz clock, high (track) 25 ns
vclk clkx 0 pulse({vdd} 0 5n 2n 2n 23n 50n)

* detector, 2 x 2.5 kOhm, with a DC offset and a 1 MHz chopped step of 0.8 mV differential
* The first half period is at half amplitude, so that the averager's ripple starts centred on
* its mean and a few chop periods read the same mean as the periodic steady state.
voffset spo cmi {vos/2}
vsp sp spo pwl(0 0 0.099u 0 0.101u {sq*step/8} 0.599u {sq*step/8} 0.601u {-sq*step/4} 1.099u {-sq*step/4} 1.101u {sq*step/4} 1.599u {sq*step/4} 1.601u {-sq*step/4} 2.099u {-sq*step/4} 2.101u {sq*step/4}) r=1.101u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

* integrator plates held for the transient's operating point
* The servo would null an offset present in an operating point. With the plates at their nulled
* voltages the offset stays at the follower outputs, and in a few microseconds the integrator
* moves by microvolts.
.ic v(xdut.xservo.xcore.izp2)={icp} v(xdut.xservo.xcore.izn2)={icn}

.control
option klu

* null the loop at zero input
echo "servo_signal: operating point at zero input"
op
let icp0 = v(xdut.xservo.xcore.izp2)
let icn0 = v(xdut.xservo.xcore.izn2)
let sense0 = v(xdut.sfp) - v(xdut.sfn)
set icp0 = "$&icp0"
set icn0 = "$&icn0"
set sense0 = "$&sense0"
echo "servo_signal: plates at $icp0 V and $icn0 V, $sense0 V across the follower outputs"

* scale the input offset to 10 mV at the follower outputs with the plates held
* A reset drops the solver option and the save list, so both follow every reset.
alterparam icp = $icp0
alterparam icn = $icn0
alterparam vos = 10u
reset
option klu
save xdut.sfp xdut.sfn
echo "servo_signal: follower gain with the plates held"
tran 1n 2n
let sense1 = v(xdut.sfp)[0] - v(xdut.sfn)[0]
let vos_full = 10u*(0.01 - $sense0)/(sense1 - $sense0)
set vos_full = "$&vos_full"

* offset alone, then with the full-scale chopped step on top
* Each record is averaged over the whole chop period after the first.
foreach amp 0 1
  alterparam sq = $amp
  alterparam vos = $vos_full
  reset
  option klu
  save xdut.sfp xdut.sfn xdut.xservo.xcore.avp xdut.xservo.xcore.avn
  save @m.xdut.xservo.xcore.xm1n.msky130_fd_pr__pfet_01v8[id] @m.xdut.xservo.xcore.xm1p.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xservo.xcore.xm2p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xservo.xcore.xm2n.msky130_fd_pr__nfet_01v8[id]
  echo "servo_signal: record with square amplitude $amp"
  tran 2n 2.101u 0 2n
  let i_intp = abs(@m.xdut.xservo.xcore.xm1n.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xservo.xcore.xm2p.msky130_fd_pr__nfet_01v8[id])
  let i_intn = abs(@m.xdut.xservo.xcore.xm1p.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xservo.xcore.xm2n.msky130_fd_pr__nfet_01v8[id])
  let iout = i_intp - i_intn
  let sense = v(xdut.sfp) - v(xdut.sfn)
  let vav = v(xdut.xservo.xcore.avp) - v(xdut.xservo.xcore.avn)
  meas tran imean avg iout from=1.101u to=2.101u
  meas tran smean avg sense from=1.101u to=2.101u
  meas tran avmean avg vav from=1.101u to=2.101u
  let sense_start_mv = 1000*sense[0]
  let sense_mv = 1000*smean
  let av_mv = 1000*avmean
  echo "sense_start{$amp}_mv = $&sense_start_mv"
  echo "sense{$amp}_mv = $&sense_mv"
  echo "av{$amp}_mv = $&av_mv"
  set i{$amp} = "$&imean"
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
