model chain at 60 dB, chopped step
.param vdd=1.8
.param gaincode=3
.param trimcode=8
.param boosted=0
.param step=0.4m
.include model_params.spice

* model, its digital pins at static levels
vdd vdd 0 {vdd}
vcmi cmi 0 {vdd/2}
vg0 gain0 0 {vdd*(gaincode-2*floor(gaincode/2))}
vg1 gain1 0 {vdd*floor(gaincode/2)}
vt0 trim0 0 {vdd*(trimcode-2*floor(trimcode/2))}
vt1 trim1 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
vt2 trim2 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
vt3 trim3 0 {vdd*floor(trimcode/8)}
vbst boost 0 {vdd*boosted}
nchain vdd 0 inp inn sfp sfn gain0 gain1 trim0 trim1 trim2 trim3 boost readout_params

* sampler outside the model: switch and 1 pF a side, track while clk is high
* clk has the timing of the chain bench's clock after its inverter
vclk clk 0 pulse(0 {vdd} 5n 2n 2n 23n 50n)
.model sampler sw vt={vdd/2} vh=0 ron=200 roff=1e12
ssp sfp outp clk 0 sampler
ssn sfn outn clk 0 sampler
chp outp 0 1p
chn outn 0 1p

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
