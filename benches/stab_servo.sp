* integrator common-mode loop margin of the offset servo
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/offset_servo.spice
.param vdd=1.8
.param b0=1 b1=1 bst=0 gain=99.75

* supplies, bias and mode bits
vdd vdd 0 {vdd}
ib vdd ibn 10u
vboost boost 0 {bst*vdd}
vg0 g0 0 {b0*vdd}
vg1 g1 0 {b1*vdd}

* taps of gain_cell, held at vdd/2
vtap tap 0 {vdd/2}
rtp srvp tap 10k
rtn srvn tap 10k

* chain stand-in, closed for the operating point and open for AC
efb fb 0 srvp srvn 1
rfz fb fbz 1e9
cfz fbz 0 1
bsen sd 0 v=0.6*tanh(-{gain}*v(fbz)/0.6)
vcm cm 0 0.45
esp senp cm sd 0 0.5
esn senn cm sd 0 -0.5

* probe between the loads' gate and the common-mode amplifier's diode
xdut vdd 0 senp senn srvp srvn boost g0 g1 ibn cmfb cmld servo_core
vprb cmfb cmld dc 0 ac 0
iprb 0 cmld dc 0 ac 0

.control
option klu
set num_threads=1

* every gain code, boost off and on
* The common-mode amplifier changes its units with g1, so codes 10 and 01 are run as well.
foreach code 11 10 01 00
  foreach mode 0 1
    if $code = 11
      alterparam b0=1
      alterparam b1=1
      alterparam gain=99.75
    end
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
    alterparam bst=$mode
    reset
    echo "stab_servo: code $code boost $mode"

    * voltage injection, then current injection
    alter vprb ac = 1
    ac dec 20 0.1 100meg
    let tv = -v(cmfb) / v(cmld)
    set vplot = $curplot
    alter vprb ac = 0
    alter iprb ac = 1
    ac dec 20 0.1 100meg
    let ti = -i(vprb) / (1 + i(vprb))
    alter iprb ac = 0
    let tl = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
    let mag = abs(tl)
    let phase = 180 / pi * cph(tl)
    let t0 = mag[0]

    * crossing and margin
    meas ac fc when mag=1 fall=1
    meas ac phc find phase at=fc
    let pm = 180 + phc
    echo "pm_deg = $&pm"
    echo "pm_{$code}_boost{$mode}_deg = $&pm"
    echo "loop gain at 0.1 Hz $&t0, crossing at $&fc Hz"
  end
end
.endc
.end
