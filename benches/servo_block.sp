* offset servo block figures
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/offset_servo.spice
.param vdd=1.8
.param b0=1 b1=1 bst=0 gain=99.75 vos=0 vdc=0 sq=0

* supplies and bias
vdd vdd 0 {vdd}
vidd vdd vddx 0
ib vdd ibn 10u
vboost boost 0 {bst*vdd}
vg0 g0 0 {b0*vdd}
vg1 g1 0 {b1*vdd}

* taps of gain_cell, held at vdd/2
vtap tap 0 {vdd/2}
rtp srvp tap 10k
rtn srvn tap 10k

* chain stand-in: tap voltage back to the follower outputs with the loop's sign
* The feedback passes a 1e9 s low-pass, so the loop is closed for the operating point and open for AC and transients.
efb fb 0 srvp srvn 1
rfz fb fbz 1e9
cfz fbz 0 1
vac xac 0 dc 0 ac 1
vsqa sqa 0 pulse(0 {0.4*sq} 0 2n 2n 498n 1u)
vsqb sqb sqa pulse(0 {-0.4*sq} 500n 2n 2n 498n 1u)
vos xos xdc pwl(0 0 1n {vos})
vdc xdc 0 {vdc}
bsen sd 0 v=0.6*tanh((-{gain}*v(fbz)+v(xos)+v(xac))/0.6)+v(sqb)
vcm cm 0 0.45
esp senp cm sd 0 0.5
esn senn cm sd 0 -0.5

xdut vddx 0 senp senn srvp srvn boost g0 g1 ibn offset_servo

* capacitance of one integrator plate, for gm1 in siemens
vcal cal 0 dc 0 ac 1
xccal cal 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=36

.control
option klu
set num_threads=1
save all @m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xm1p.msky130_fd_pr__pfet_01v8[id]
let pi = 3.14159265
let asf = 0.95
let rtap = 10e3

* capacitance of an integrator plate
echo "servo_block: integrator capacitance"
ac lin 1 100 100
let cint = abs(i(vcal))/(2*pi*100)
set cint = "$&cint"
let cint_pf = cint*1e12
echo "cint_pf = $&cint_pf"

* each gain code (g1 g0) in normal mode and in boost
* each code sets gain_cell's feedback resistance and trim_cell's gain
foreach mode 0 1
  foreach code 11 10 01 00
    if $code = 11
      alterparam b1=1
      alterparam b0=1
      set rfb = 100e3
      set a3 = 10.5
    end
    if $code = 10
      alterparam b1=1
      alterparam b0=0
      set rfb = 55e3
      set a3 = 10.5
    end
    if $code = 01
      alterparam b1=0
      alterparam b0=1
      set rfb = 100e3
      set a3 = 1.05
    end
    if $code = 00
      alterparam b1=0
      alterparam b0=0
      set rfb = 55e3
      set a3 = 1.05
    end
    alterparam bst = $mode
    let gfb = $rfb*$a3*asf/rtap
    set gfb = "$&gfb"
    alterparam gain = $gfb
    reset
    echo "servo_block: code $code boost $mode"
    op
    let tail_na = (@m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xm1p.msky130_fd_pr__pfet_01v8[id])*1e9
    set tail = "$&tail_na"
    ac lin 1 100 100
    let vin = abs(v(senp)-v(senn))
    let vint = abs(v(xdut.xcore.intp)-v(xdut.xcore.intn))
    let gm1 = 2*pi*100*$cint*vint/vin
    let gm2 = abs(v(srvp)-v(srvn))/rtap/vint
    let kloop = gm2*$rfb*$a3*asf
    let fhp_khz = kloop*gm1/(2*pi*$cint)/1e3
    let gm1_ns = gm1*1e9
    let gm2_us = gm2*1e6
    if $mode = 0
      echo "tail{$code}_na = $tail"
      echo "gm1_{$code}_ns = $&gm1_ns"
      echo "fhp{$code}_khz = $&fhp_khz"
      echo "k{$code} = $&kloop"
      if $code = 11
        echo "gm2_us = $&gm2_us"
      end
    else
      echo "tailb{$code}_na = $tail"
      echo "gm1b_{$code}_ns = $&gm1_ns"
      echo "fhpb{$code}_khz = $&fhp_khz"
    end
  end
end

* injection range: no feedback and an offset that the servo cannot null
alterparam b1=1
alterparam b0=1
alterparam bst=0
alterparam gain=0
alterparam vdc=0.3
reset
echo "servo_block: injection range"
op
let ipos = (v(srvp)-v(srvn))/2e4
set ipos = "$&ipos"
alterparam vdc=-0.3
reset
op
let ineg = (v(srvp)-v(srvn))/2e4
let ipos_ua = $ipos*1e6
let ineg_ua = ineg*1e6
let range_ua = min(abs(ipos_ua), abs(ineg_ua))
echo "ipos_ua = $&ipos_ua"
echo "ineg_ua = $&ineg_ua"
echo "range_ua = $&range_ua"

* boost slew at code 11 from a nulled loop
alterparam gain=99.75
alterparam vdc=0
alterparam vos=0.3
alterparam bst=1
reset
echo "servo_block: boost slew"
tran 0.2u 300u
let vintd = v(xdut.xcore.intp)-v(xdut.xcore.intn)
let v0 = vintd[0]
let vstart = v0 + 0.02
let vstop = v0 + 0.12
let vend = v0 + 0.2
meas tran tstart when vintd=vstart cross=1
meas tran tstop when vintd=vstop cross=1
meas tran t200 when vintd=vend cross=1
let slew = 0.1/(tstop-tstart)/1e3
let t200_us = t200*1e6
echo "slew_boost_v_per_ms = $&slew"
echo "t200_boost_us = $&t200_us"

* normal-mode slew at code 11, for comparison
alterparam bst=0
reset
echo "servo_block: normal slew"
tran 1u 300u
let vintd = v(xdut.xcore.intp)-v(xdut.xcore.intn)
let v0 = vintd[0]
let moved = vintd[length(vintd)-1] - v0
let slewn = moved/300e-6/1e3
echo "slew_normal_v_per_ms = $&slewn"

* supply current, net common-mode current and averager ripple with the full-scale chopped signal
alterparam vos=0
alterparam sq=1
reset
echo "servo_block: chopped signal"
tran 5n 60u 0 10n
let iblock = i(vidd)
meas tran idd avg iblock from=40u to=60u
meas tran vtp avg v(srvp) from=40u to=60u
meas tran vtn avg v(srvn) from=40u to=60u
meas tran vt avg v(tap) from=40u to=60u
let vavd = v(xdut.xcore.avp)-v(xdut.xcore.avn)
meas tran rmax max vavd from=50u to=60u
meas tran rlow min vavd from=50u to=60u
let idd_ua = idd*1e6
let icm_ua = (vtp+vtn-2*vt)/10e3*1e6
let ripple_mv = (rmax-rlow)/2*1e3
echo "idd_ua = $&idd_ua"
echo "icm_ua = $&icm_ua"
echo "ripple_mv = $&ripple_mv"
.endc
.end
