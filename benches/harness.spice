* chain harness
* The view of the macro: model/readout_view.spice in place of this include runs the harness on the model.
.include benches/macro.spice

* supply, bias, detector common mode
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcmi cmi 0 {vdd/2}

* pin drivers: kit inverters, fed with the complement from pins.spice or the bench
xdg0 g0x 0 0 vdd vdd gain0 sky130_fd_sc_hd__inv_2
xdg1 g1x 0 0 vdd vdd gain1 sky130_fd_sc_hd__inv_2
xdt0 t0x 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
xdt1 t1x 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
xdt2 t2x 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
xdt3 t3x 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_2
xdbst bstx 0 0 vdd vdd boost sky130_fd_sc_hd__inv_2
xdclk clkx 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xdut vdd 0 inp inn outp outn clk ibias gain0 gain1 trim0 trim1 trim2 trim3 boost readout
