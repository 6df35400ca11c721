* gain cells with loop probes

* Each cell has its OTA outputs and its feedback-string ends on separate pins, and a probe pair
* between them breaks the differential and the common-mode loop together.
.include cells/trim_cell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias cell, and the output stage as trim_cell's load and vcmt source
iref vdd ibias 10u
xbias vdd 0 ibias vcm ib1 ib2 ibg ibt ib5 ib6 bias
vclkx clkx 0 0
xdclk clkx 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xout vdd 0 tp tn outp outn sfp sfn vcmt clk ib6 output_stage

* gain cell driven from vcm, trim cell as its load at code 8
xg vdd 0 vcm vcm gp gn gfp gfn vcm hig hibg srvp srvn ibg gain_cell
xt vdd 0 gp gn tp tn tfp tfn vcmt hit hibt vss vss vss vdd ibt trim_cell

* servo output impedance
rsrvp srvp vcm 10meg
rsrvn srvn vcm 10meg

* gain controls
vhig hig 0 {vdd}
vhibg hibg 0 0
vhit hit 0 {vdd}
vhibt hibt 0 0

* gain cell probe pair
vpgp gp gfp dc 0 ac 0
vpgn gn gfn dc 0 ac 0
ipgp 0 gfp dc 0 ac 0
ipgn 0 gfn dc 0 ac 0

* trim cell probe pair
vptp tp tfp dc 0 ac 0
vptn tn tfn dc 0 ac 0
iptp 0 tfp dc 0 ac 0
iptn 0 tfn dc 0 ac 0
