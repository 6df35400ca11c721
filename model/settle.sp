model gain change under readout_ctrl
.param vdd=1.8
.param step=0.8m
.param offset=4m
.param tup=20u
.param tdown=1439.2u
.include model_params.spice
.include model/readout_view.spice

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcmi cmi 0 {vdd/2}

* requests: reset, trim code 8, gain 00 to 11 at tup (inside the reset boost) and back at tdown
vrst rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
vgr0 gr0 0 pwl(0 0 {tup} 0 {tup+2n} {vdd} {tdown} {vdd} {tdown+2n} 0)
vgr1 gr1 0 pwl(0 0 {tup} 0 {tup+2n} {vdd} {tdown} {vdd} {tdown+2n} 0)
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 {vdd}

* readout_ctrl in Icarus, between bridges
* One threshold, because a bridge with two passes each slow edge through X, which Verilog
* counts as a second edge. The controller makes its own clock.
.model todigital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
ain [rst_n gr0 gr1 tr0 tr1 tr2 tr3] [drst dgr0 dgr1 dtr0 dtr1 dtr2 dtr3] todigital
actrl [drst dgr0 dgr1 dtr0 dtr1 dtr2 dtr3] [dg0 dg1 dt0 dt1 dt2 dt3 dbst] ctrl
aout [dg0 dg1 dt0 dt1 dt2 dt3 dbst] [gain0 gain1 trim0 trim1 trim2 trim3 boost] toanalog

* macro's view, its sampler held in track, because a clock edge from ngspice at every sample
* would cost ten times the record
xdut vdd 0 inp inn outp outn vdd ibias gain0 gain1 trim0 trim1 trim2 trim3 boost readout

* detector: input offset and a full-scale 1 MHz chopped step from 1 us
vsp sp cmi pwl(0 {offset/2} 0.999u {offset/2} 1.001u {offset/2+step/4} 1.499u {offset/2+step/4} 1.501u {offset/2-step/4} 1.999u {offset/2-step/4} 2.001u {offset/2+step/4}) r=1.001u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
pre_osdi readout.osdi
option interp
save outp outn boost gain0 gain1
tran 50n 2858.4u
let vout = v(outp)-v(outn)
wrdata settle.txt vout v(boost) v(gain0) v(gain1)
.endc
.end
