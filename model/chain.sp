model chain at 60 dB, chopped step
.param vdd=1.8
.param gaincode=3
.param trimcode=8
.param boosted=0
.param step=0.4m
.include model_params.spice
.include model/readout_view.spice

* macro's view, its digital pins at static levels
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcmi cmi 0 {vdd/2}
vg0 gain0 0 {vdd*(gaincode-2*floor(gaincode/2))}
vg1 gain1 0 {vdd*floor(gaincode/2)}
vt0 trim0 0 {vdd*(trimcode-2*floor(trimcode/2))}
vt1 trim1 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 trim2 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vt3 trim3 0 {vdd*floor(trimcode/8)}
vbst boost 0 {vdd*boosted}
xdut vdd 0 inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost readout

* clk with the timing of the chain bench's clock after its inverter, track while high
vclk clk 0 pulse(0 {vdd} 5n 2n 2n 23n 50n)

* detector, 2 x 2.5 kOhm, 1 MHz chopped step from 0.1 us, as in the chain bench
vsp sp cmi pwl(0 0 0.099u 0 0.101u {step/4} 0.599u {step/4} 0.601u {-step/4} 1.099u {-step/4} 1.101u {step/4}) r=0.101u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
pre_osdi readout.osdi
save outp outn
tran 2n 1.15u
let vout = v(outp)-v(outn)
wrdata chain.txt vout
.endc
.end
