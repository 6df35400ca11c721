* readout, behavioural view
.subckt readout vdd vss inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost

* cells, servo and followers
ncore vdd vss inp inn sfp sfn gain0 gain1 trim0 trim1 trim2 trim3 boost readout_params

* reference input, about a diode's 0.6 V at the bench's 10 uA
rbias ibias vss 60k

* sampling switches, closed while clk is high, with the transistor switch's pedestal, and the
* 1 pF hold capacitors
nsp clk vss sfp outp sampler_params
nsn clk vss sfn outn sampler_params
chp outp vss 1p
chn outn vss 1p
.ends readout
