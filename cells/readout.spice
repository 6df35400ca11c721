* readout top level
.subckt readout vdd vss inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost

* bias and references
xbias vdd vss ibias vcm ib1 ib2 ib3 ib4 ib5 ib6 bias

* gain bit drivers, both polarities for the tap switches
xg0n gain0 vss vss vdd vdd g0b sky130_fd_sc_hd__inv_2
xg0p g0b vss vss vdd vdd g0 sky130_fd_sc_hd__inv_2
xg1n gain1 vss vss vdd vdd g1b sky130_fd_sc_hd__inv_2
xg1p g1b vss vss vdd vdd g1 sky130_fd_sc_hd__inv_2

* signal chain
xin vdd vss inp inn ap an ib1 ib2 input_cell
xgain vdd vss ap an bp bn bp bn vcm g0 g0b srvp srvn ib3 gain_cell
xtrim vdd vss bp bn cp cn cp cn vcmt g1 g1b trim0 trim1 trim2 trim3 ib4 trim_cell
xout vdd vss cp cn outp outn sfp sfn vcmt clk ib6 output_stage

* offset loop
* Outputs cross to the opposite taps: current into a p-side tap lowers outn, so it raises the
* cells' (outp - outn), which neither cell inverts.
xservo vdd vss sfp sfn srvn srvp boost g0 g1 ib5 offset_servo
.ends readout
