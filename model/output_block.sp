model parameters: follower and sampler into the 1 pF hold capacitors
.param track=1

* supply, bias and clock
* The clock's dc value holds the switch closed in the operating point and in AC.
vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 ib5 ib6 bias
vclk clkx 0 dc 0 pulse({vdd} 0 5n 2n 2n 23n 50n)
xdclk clkx 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* other bias legs into diodes like their blocks'
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs at vcmt, standing in for trim_cell
einp inp vcmt sig 0 1
einn inn vcmt sig 0 -1
vsig sig 0 dc 0 ac 0.5
iout 0 outp dc 0 ac 0
xdut vdd 0 inp inn outp outn sfp sfn vcmt clk ib6 output_stage

.control
option klu
save inp inn sfp sfn outp outn clk vdd

* follower gain and the switch's on resistance, held in track
ac lin 1 100k 100k
let asf = abs(v(sfp)-v(sfn))/abs(v(inp)-v(inn))
echo "block_asf = $&asf"
alter vsig ac = 0
alter iout ac = 1
ac lin 1 100k 100k
let ron = abs(v(outp)-v(sfp))
echo "block_ron = $&ron"

* hold pedestal of each side at +/- 0.2 V: held sample less the follower just before the switch opens
* The switch opens at the clock pin's second falling edge near 81 ns and holds until 105 ns.
alter iout ac = 0
alter vsig dc = 0.2
tran 0.1n 110n
meas tran fp_open find v(sfp) at=79n
meas tran fn_open find v(sfn) at=79n
meas tran op_held find v(outp) at=100n
meas tran on_held find v(outn) at=100n
let ped_p = op_held - fp_open
let ped_n = on_held - fn_open
echo "block_sf_p = $&fp_open"
echo "block_sf_n = $&fn_open"
echo "block_ped_p = $&ped_p"
echo "block_ped_n = $&ped_n"

* datasheet timing: hold droop to the next track, time from clk's falling edge to a held sample
* within 0.1 mV of its final value, and from the rising edge to the output's first arrival within
* 0.1 mV of the follower (not a settling time)
meas tran op_early find v(outp) at=83n
meas tran op_late find v(outp) at=104n
let droop_uv = 1e6*abs(op_late - op_early)
echo "output_droop_uv = $&droop_uv"
let half = v(vdd)[0]/2
meas tran t_fall when v(clk)=half fall=2
let lo_held = op_held - 1e-4
let hi_held = op_held + 1e-4
meas tran t_in when v(outp)=hi_held fall=last from=75n to=100n
let valid_ns = 1e9*(t_in - t_fall)
echo "output_valid_ns = $&valid_ns"
meas tran t_rise when v(clk)=half rise=3
let track_lo = fp_open - 1e-4
meas tran t_track when v(outp)=track_lo rise=1 from=105n to=110n
let track_ns = 1e9*(t_track - t_rise)
echo "output_track_ns = $&track_ns"
.endc
.end
