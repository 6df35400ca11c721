* readout, behavioural view
.subckt readout vdd vss inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost

* cells, servo and followers
ncore vdd vss inp inn sfp sfn gain0 gain1 trim0 trim1 trim2 trim3 boost readout_params

* reference input, about a diode's 0.6 V at the bench's 10 uA
rbias ibias vss 60k

* sampling switches and 1 pF hold capacitors, closed while clk is high
* The switch's conductance is a smooth step of 10 mV width about vdd/2, because ngspice's sw
* element is open in AC analysis whatever its control.
bsp sfp outp i=v(sfp,outp)*(0.5/{sampler_ron}*(1+tanh((v(clk,vss)-{vdd/2})/0.01))+1e-12)
bsn sfn outn i=v(sfn,outn)*(0.5/{sampler_ron}*(1+tanh((v(clk,vss)-{vdd/2})/0.01))+1e-12)
chp outp vss 1p
chn outn vss 1p

* hold pedestal, a + b V of the held level as the transistor switch leaves it
* Each source steps by vdd/2 (pedestal_a + pedestal_b V) as clk crosses vdd/4, where the switch is
* already open, so the 1 fF passes the pedestal's charge whatever the clock's edge rate.
binjp injp vss v=0.5*(1+tanh((v(clk,vss)-{vdd/4})/0.02))*{vdd/2}*({pedestal_a}+{pedestal_b}*v(sfp,vss))
binjn injn vss v=0.5*(1+tanh((v(clk,vss)-{vdd/4})/0.02))*{vdd/2}*({pedestal_a}+{pedestal_b}*v(sfn,vss))
cinjp injp outp 1f
cinjn injn outn 1f
.ends readout
