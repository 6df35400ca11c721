servo integrator common-mode loop margin in the whole chain
.param gaincode=3
.param trimcode=8
.param boosted=0
.include cells/input_network.spice
.include cells/input_cell.spice
.include cells/trim_cell.spice
.include cells/readout.spice
.include benches/pins.spice

* servo_core from the servo's own file
* No instance below reaches offset_servo, so the cell's file is read here for servo_core.
.include cells/offset_servo.spice

* top level with the servo's common-mode loop opened
* The loop closes inside servo_core, where offset_servo ties cmfb to cmld, so a probe needs both
* nets at the top. These two wrappers repeat offset_servo and readout (cells/readout.spice) line
* for line, with cmfb and cmld as extra pins, and must be kept in step with them.
.subckt offset_servo_cmloop vdd vss senp senn srvp srvn boost g0 g1 ibn cmfb cmld
xcore vdd vss senp senn srvp srvn boost g0 g1 ibn cmfb cmld servo_core
.ends offset_servo_cmloop

.subckt readout_cmloop vdd vss inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost cmfb cmld
xbias vdd vss ibias vcm ib1 ib2 ib3 ib4 ib5 ib6 bias
xg0n gain0 vss vss vdd vdd g0b sky130_fd_sc_hd__inv_2
xg0p g0b vss vss vdd vdd g0 sky130_fd_sc_hd__inv_2
xg1n gain1 vss vss vdd vdd g1b sky130_fd_sc_hd__inv_2
xg1p g1b vss vss vdd vdd g1 sky130_fd_sc_hd__inv_2
xin vdd vss inp inn ap an ib1 ib2 input_cell
xgain vdd vss ap an bp bn bp bn vcm g0 g0b srvp srvn ib3 gain_cell
xtrim vdd vss bp bn cp cn cp cn vcmt g1 g1b trim0 trim1 trim2 trim3 ib4 trim_cell
xout vdd vss cp cn outp outn sfp sfn vcmt clk ib6 output_stage
xservo vdd vss sfp sfn srvn srvp boost g0 g1 ib5 cmfb cmld offset_servo_cmloop
.ends readout_cmloop

* supply, bias, detector common mode
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcmi cmi 0 {vdd/2}

* pin drivers, as in the chain harness
xdg0 g0x 0 0 vdd vdd gain0 sky130_fd_sc_hd__inv_2
xdg1 g1x 0 0 vdd vdd gain1 sky130_fd_sc_hd__inv_2
xdt0 t0x 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
xdt1 t1x 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
xdt2 t2x 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
xdt3 t3x 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_2
xdbst bstx 0 0 vdd vdd boost sky130_fd_sc_hd__inv_2
xdclk clkx 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xdut vdd 0 inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost cmfb cmld readout_cmloop

* sampling switch held closed
vclk clkx 0 0

* detector at rest
rsp cmi inp 2.5k
rsn cmi inn 2.5k

* probe between the loads' gate and the common-mode amplifier's diode
vprb cmfb cmld dc 0 ac 0
iprb 0 cmld dc 0 ac 0

.control
set worst = 360

* every gain code, boost off and on
* A reset drops the solver option and the save list, so both follow every reset.
* The common-mode amplifier changes its units with g1, so codes 10 and 01 are run as well.
foreach bits 11 10 01 00
  foreach mode 0 1
    if $bits = 11
      alterparam gaincode = 3
    end
    if $bits = 10
      alterparam gaincode = 2
    end
    if $bits = 01
      alterparam gaincode = 1
    end
    if $bits = 00
      alterparam gaincode = 0
    end
    alterparam boosted = $mode
    reset
    option klu
    save cmfb cmld vprb#branch
    echo "stab_servo: gain code $bits boost $mode"

    * voltage injection, then current injection
    alter vprb ac = 1
    ac dec 10 0.1 1meg
    let tv = -v(cmfb) / v(cmld)
    set vplot = $curplot
    alter vprb ac = 0
    alter iprb ac = 1
    ac dec 10 0.1 1meg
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
    echo "pm_{$bits}_boost{$mode}_deg = $&pm"
    echo "stab_servo: loop gain at 0.1 Hz $&t0, crossing at $&fc Hz"
    let before = $worst
    if pm < before
      set worst = "$&pm"
    end
  end
end
echo "pm_worst_deg = $worst"
.endc
.end
