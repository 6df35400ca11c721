model record at 60 dB, chopped step with input noise from a file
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

* clk as in the model's chain deck
vclk clk 0 pulse(0 {vdd} 5n 2n 2n 23n 50n)

* detector with the chopped step, and the input noise in series with its p side
vsp sp cmi pulse({step/4} {-step/4} 0.6u 2n 2n 498n 1u)
esn sn cmi sp cmi -1
anoise %vd([nx sp]) noise_file
.model noise_file filesource (file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
rsp nx inp 2.5k
rsn sn inn 2.5k

.control
pre_osdi readout.osdi
option interp
save outp outn
tran 50n 10m
let vout = v(outp)-v(outn)
wrdata record.txt vout
.endc
.end
