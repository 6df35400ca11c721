# kaycolumn readout datasheet

kaycolumn readout is an analog macro on SKY130 that reads one pixel column of a passive W-band camera. You connect the pixel's envelope detector to its input, and it amplifies the Dicke-chopped detector voltage by 20, 40 or 60 dB, cancels its own offset with a slow servo, and holds each sample for the array's shared ADC at 20 MHz. The gains are set by resistor ratios, so they hold over process, supply and temperature. A 4-bit trim of the last cell and the Python procedure in readout/trim.py set the 60 dB gain to 1000.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.95 V |
| inp, inn | in | detector output, common mode vdd/2 within 0.1 V |
| outp, outn | out | held samples, 0.8 Vpp differential full scale |
| clk | in | 20 MHz sampling clock, the output tracks while clk is high |
| ibias | in | 10 uA into a diode-connected NMOS |
| gain0, gain1 | in | gain0 sets gain_cell to 20 dB, gain1 sets trim_cell to 20 dB |
| trim0 to trim3 | in | trim code, 0 is -4%, 15 is +4%, 8 is the untrimmed reference |
| boost | in | fast settling of the offset servo while high |

The gain codes are 00 for 20 dB, 01 and 10 for 40 dB, and 11 for 60 dB.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.6 to 1.95 V |
| Temperature | -20 to 85 C |
| Detector source | differential, 2 x 2.5 kOhm |
| Input common mode | vdd/2 - 0.1 V to vdd/2 + 0.1 V |
| Bias current | 10 uA |
| Sampling clock | 20 MHz, 25 ns high |
| Load | the macro's own 1 pF a side, which stands for the ADC's sampling capacitors (see Timing) |
| Chopping rate | 1 MHz square wave at the input |
| Detector differential DC offset | -16 to +16 mV |

## Timing

The output stage samples the follower while clk is high and holds while clk is low. Two kit inverters inside the output stage drive the sampling switches from clk, so clk may have any edge that a standard cell accepts. The hold instant follows clk's falling edge, and any jitter on that edge is sampling jitter.

| Quantity | Value | Source |
|---|---|---|
| clk high (track) | 25 ns at 20 MHz; the output first comes within 0.1 mV of the follower 0.21 ns after the rising edge at tt, and settles well within the track phase | output_block deck of the model bench, tt, CI run of bb8ff2d |
| clk low (hold) | 25 ns at 20 MHz | |
| outp, outn valid | 0.30 ns after clk falls through vdd/2, within 0.1 mV of the held value | output_block deck, tt, CI run of bb8ff2d |
| droop over the hold | under 1 uV in 21 ns | output_block deck, tt, CI run of bb8ff2d |
| pedestal | about -5 to -7 mV a side, common to both; its difference is +0.44% of the differential level, which the gain and the trim include | output_block deck, tt, CI run of bb8ff2d |

The two 1 pF hold capacitors stand for the ADC's sampling capacitors: in the array the ADC samples outp and outn at the end of the hold, and any capacitance it or its wiring adds sits in parallel with them. Read the ADC during the low phase, from 1 ns after the falling edge of clk to the next rising edge. The chain's held-step gain with capacitance added on outp and outn is listed below (`make datasheet` at tt on commit 286645b); the follower's 0.4 mA sink and the switch's on resistance set how much the track phase can charge.

| Added on outp and outn, a side | Held-step 60 dB gain at tt |
|---|---|
| none | 1000.00 |
| 1 pF | 997.91 |
| 2 pF | 997.26 |
| 4 pF | 996.46 |
| 8 pF | 996.07 |

The track phase settles with up to 8 pF added, and the gain falls by 0.2 to 0.4% because the switch's pedestal is shared with the added capacitance. Trim the part with its ADC connected, so that the trim includes this.

At 60 dB the last five held samples of each chop half period spread by at most 0.064% of the step at tt, ss_cold and ff_hot (row plateau, clean-clone CI run of 7a36ca9), and by at most 0.082% at the crossed corners (make crossed on commit 812bb5d).

The offset servo's high-pass corner is 0.54 to 0.87 kHz at every gain code (rows highpass and highpass_codes, clean-clone CI run of 7a36ca9), far below the 1 MHz chopping rate, so a chopped square passes with flat plateaus, and a detector DC offset within +/-16 mV is cancelled.

## Power-up and gain changes

The column controller rtl/readout_ctrl.sv drives gain0, gain1, trim0 to trim3 and boost from the array's digital side. It runs on the falling edge of clk, where the sampling switch opens, so a code changes just after a sample is held.

| Port | Direction | Function |
|---|---|---|
| clk | in | the macro's 20 MHz clock |
| rst_n | in | asynchronous reset, active low, released through two flops |
| gain_req[1:0] | in | requested gain code, asynchronous |
| trim_req[3:0] | in | requested trim code, asynchronous |
| gain0, gain1, trim0 to trim3, boost | out | to the macro's pins |

Each request bit passes two synchroniser flops, and a new code is taken only when it has been stable for two clk cycles. During and after reset the outputs are gain 00 (20 dB), trim code 8 and boost high. Boost stays high for BOOST_CYCLES (16384, 819.2 us) after reset is released and after every gain change, and a gain change during boost restarts the count. A trim change is taken without boost. Hold off reading the column until one chop period after boost falls, because the falling edge of boost disturbs the output for a few samples at 60 dB.

| Sequence | What the controller does |
|---|---|
| power-up | hold rst_n low until the supply and ibias are up, then release it; boost runs 16384 cycles at 20 dB |
| gain change | change gain_req; gain0 and gain1 move on the fourth falling edge of clk after the first edge that samples the request, once three samples agree, 200 to 250 ns after the request, and boost runs 16384 cycles |
| trim change | change trim_req; the code moves on the same fourth falling edge, with no boost |

The boost count comes from the gain change on the model, with readout_ctrl itself driving the model's pins (bench settle_model). With 4 mV of detector offset and a full-scale chopped step, a change from 00 to 11 drives the output beyond full scale until the servo has caught up, and the change back leaves about 0.2 V. The offset stays within 5 mV from 327 us after the change at tt, 478 us at ss_cold and 285 us at ff_hot (00 to 11, the slower change), so the 819 us boost has a margin of at least 1.71, and at its end the offset is at most 0.17 mV (rows settle_model and boost_margin, clean-clone CI run of 7a36ca9). The curve below shows both changes at tt.

The servo has no precharge pin. During the boost after reset, its common-mode slew aid lifts the integrator from a discharged start. After a supply ramp with 4 mV of detector offset, the integrator reaches its operating point within 12.3 mV by the end of the controller's 16384-cycle boost, and the output offset is at most 0.82 mV 1 ms after the ramp. Both hold at tt, ss_cold and ff_hot (rows startup_servo and startup_offset, clean-clone CI run of 7a36ca9).

## Setting the trim

The trim search runs once at test, at 1.8 V and 27 C. You supply a function that sets the trim pins to a code, records a chopped step at 60 dB and returns the gain from the two chopped levels, and the procedure searches the four bits from the top down:

```python
from readout import trim

code, gain, measured = trim.search(measure)
```

`measure(code)` must return the settled 60 dB gain at that code and raise on a bad record. readout/measure.py gives `record_gain(time, value, first_edge, step)`, which reads held samples and refuses a record that is missing, not finite, short of samples, in the wrong phase, or whose samples within a level spread by more than 2% of the step. The search raises `trim.TrimError` at once when `measure` returns a gain that is not a finite number within 850 to 1150, or a gain that does not rise with the code against every code measured before it (a trim wired backwards), so your measurement must resolve one step. It keeps the code whose gain is nearest 1000 and raises `trim.TrimError` when that gain is more than one step (0.53%) from 1000. A part whose trim is refused keeps readout_ctrl's reset code 8. In the clean-clone CI run of 7a36ca9, the search on the transistor chain lands on code 8 at tt, ss_cold and ff_hot, and the trimmed gain then stays within 997.5 to 1000.3 at those corners. On the model with a planted gain error of +3% or -3% it lands within 0.27% of 1000 at every corner (rows trim_plus and trim_minus), and within 0.31% at tt when the input carries the chain's noise from .noise and the source's own, with 3000 chop periods a trial (rows trim_noise_plus and trim_noise_minus). With that noise a single chop period reads the gain to about 8%, so your `measure` should average at least 3000 periods when it trims a real part. Noise can still read two adjacent codes out of order, and the search then raises `trim.TrimError`, so repeat the search before you reject the part.

## Results

The table is written by tools/results.py from the last `signoff run signoff/readout.toml`. Its last column says what each row simulates. Only gain_cell is drawn, so every transistor row whose bench contains gain_cell simulates its extracted netlist (C only) with the other cells' schematics, except headroom_gain and ron_taps, which read gain_cell's devices by name on its schematic. The model rows simulate the Verilog-A model with its parameters from the blocks' own benches at the corner, and the flow rows give the flow's own Liberty corners.

<!-- results: generated by tools/results.py, do not edit by hand -->
From `signoff run signoff/readout.toml` of 2026-12-22 14:45 on commit 7a36ca9 (verdict PASS). The last column says what each row simulates: the model, the transistors with gain_cell's extracted netlist and the other cells' schematics, or the schematic alone. Rows printed as missed are on signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated on |
|---|---|---|---|---|---|---|---|---|
| 60 dB settled step gain at mid trim, whole chain on transistors | at least 961.6, at most 1041.6 | 999.87 |  | tt | 999.87 | 999.87 | met | transistors, gain_cell extracted, other cells schematic |
| 60 dB settled step gain at mid trim, whole chain on transistors, every corner | at least 961.6, at most 1041.6 | 997.51 |  | ss_cold | 997.51 | 1000.3 | met | transistors, gain_cell extracted, other cells schematic |
| trimmed 60 dB gain, transistors | at least 990, at most 1010 | 999.87 |  | tt | 999.87 | 999.87 | met | transistors, gain_cell extracted, other cells schematic |
| trimmed 60 dB gain, transistors with the second cell extracted once drawn | at least 970, at most 1030 | 997.51 |  | ss_cold | 997.51 | 1000.3 | met | transistors, gain_cell extracted, other cells schematic |
| -3 dB bandwidth at 60 dB | at least 3 | 6.3366 | MHz | ss_cold | 6.3366 | 8.4544 | met | transistors, gain_cell extracted, other cells schematic |
| high-pass corner of the offset loop at 60 dB | at most 5 | 0.86492 | kHz | ff_hot | 0.60655 | 0.86492 | met | transistors, gain_cell extracted, other cells schematic |
| peaking of the offset loop above the midband gain | at most 1 | 3.2896e-05 | dB | ss_cold | 1.323e-05 | 3.2896e-05 | met | transistors, gain_cell extracted, other cells schematic |
| phase margin of the input-cell OTAs, differential and common-mode loops | at least 55 | 58.995 | deg | ff_hot | 58.995 | 83.75 | met | transistors, input cell schematic |
| phase margin of the gain-cell OTAs, differential loop, both gain settings | at least 55 | 62.011 | deg | ff_hot | 62.011 | 85.951 | met | transistors, gain_cell extracted, other cells schematic |
| phase margin of the gain-cell common-mode feedback loops | at least 55 | 66.596 | deg | ff_hot | 66.596 | 82.401 | met | transistors, gain_cell extracted, other cells schematic |
| THD at 0.8 Vpp differential, 1 MHz, into the sampled load | at most -40 | -60.57 | dB | ss_cold | -60.57 | -60.57 | met | transistors, gain_cell extracted, other cells schematic |
| pre-trim midband gain at 60 dB inside the trim span, 30 mismatch samples | at least 961.6, at most 1041.6 | 990.09 |  | ss_cold sample 16 | 990.09 | 997.45 | met | transistors, gain_cell extracted, other cells schematic |
| pre-trim gain sigma over mean, printed | no limit | 0.0021798 |  | ss_cold, sigma/mean of 30 samples | 0.0021798 | 0.0021798 | measured (stretch) | transistors, gain_cell extracted, other cells schematic |
| magnitude of the differential output offset after cancellation, 30 mismatch samples | at most 20 | 2.6239 | mV | ss_cold sample 9 | 0.039577 | 2.6239 | met | transistors, gain_cell extracted, other cells schematic |
| input-referred noise at 1 MHz and 60 dB, source resistors noiseless, schematic .noise | at most 20 | 14.752 | nV/rtHz | ff_hot | 12.712 | 14.752 | met | transistors, gain_cell extracted, other cells schematic |
| supply power in every gain setting, transistors | at most 12 | 6.0036 | mW | tt gain_code=0 | 5.9949 | 6.0036 | met | transistors, gain_cell extracted, other cells schematic |
| trimmed gain error on the model with a planted +3% gain error | at most 1 | 0.1532 | % | ss_cold | 0.1059 | 0.1532 | met | model, parameters from block benches with gain_cell extracted |
| trimmed gain error on the model with a planted -3% gain error | at most 1 | 0.2692 | % | ss_cold | 0.2487 | 0.2692 | met | model, parameters from block benches with gain_cell extracted |
| model against transistors on the 60 dB gain at the same corner | at most 2 | 0.3013 | % | ss_cold | 0.0546 | 0.3013 | met | model against transistors, gain_cell extracted |
| 10 ms model record: noise after subtracting adjacent phases with 1/f input noise of 1 MHz corner, over the white-only case | at least 0.8, at most 1.2 | 1.4569 |  | tt | 1.4569 | 1.4569 | missed (stretch) | model, parameters from block benches with gain_cell extracted |
| self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| setup slack at the slow corner | at least 0 | 22.355 | ns | ss_100C_1v60 | 22.355 | 22.355 | met | routed readout_ctrl, sky130_fd_sc_hd |
| hold slack at the slow corner | at least 0 | 1.6714 | ns | ss_100C_1v60 | 1.6714 | 1.6714 | met | routed readout_ctrl, sky130_fd_sc_hd |
| setup slack at the fast corner | at least 0 | 23.937 | ns | ff_n40C_1v95 | 23.937 | 23.937 | met | routed readout_ctrl, sky130_fd_sc_hd |
| hold slack at the fast corner | at least 0 | 0.3933 | ns | ff_n40C_1v95 | 0.3933 | 0.3933 | met | routed readout_ctrl, sky130_fd_sc_hd |
| routing and DRC violations of the routed logic | at most 0 | 0 |  | ss_100C_1v60 and ff_n40C_1v95 | 0 | 0 | met | routed readout_ctrl, sky130_fd_sc_hd |
| least Vds - Vdsat in the input cell, input common mode vdd/2 - 0.1 V and + 0.1 V | at least 50 | 66.907 | mV | ff_hot | 66.907 | 70.775 | met | transistors, gain_cell extracted, other cells schematic |
| least Vds - Vdsat of both gain cells in the whole chain, detector common mode vdd/2 - 0.1 V and + 0.1 V, every gain code, gain_cell on its schematic | at least 50 | 59.066 | mV | ss_cold | 59.066 | 63.157 | met | transistors, gain_cell schematic in the whole chain |
| follower gain at the -0.2 V peak of full scale over its gain at rest, so the sink stays saturated | at least 0.95 | 0.98766 |  | ff_hot | 0.98766 | 0.98964 | met | transistors, output stage and bias schematic |
| largest on resistance of a tap, trim or feedback-capacitor switch, gain_cell on its schematic | at most 1000 | 879.78 | Ohm | ss_cold | 104.18 | 879.78 | met | transistors, gain_cell schematic in the whole chain |
| output offset with +16 mV and -16 mV of differential offset at the input | at most 20 | 3.4446 | mV | ff_hot | 2.91 | 3.4446 | met | transistors, gain_cell extracted, other cells schematic |
| gm1's mean current with the full-scale chopped step through the whole chain and 10 mV of offset at the follower outputs, over the offset alone | at least 0.9, at most 1.1 | 0.98821 |  | ff_hot | 0.98821 | 0.99175 | met | transistors, gain_cell extracted, other cells schematic |
| high-pass corner at gain codes 00, 01 and 10 | at most 5 | 0.87087 | kHz | ff_hot | 0.54453 | 0.87087 | met | transistors, gain_cell extracted, other cells schematic |
| output common mode of both gain cells 1 ms after a supply ramp from discharged nodes at codes 00 and 11, against the operating point | at most 50 | 0.013904 | mV | ss_cold | 0.00020722 | 0.013904 | met | transistors, gain_cell extracted, other cells schematic |
| servo integrator common mode at the end of a 16384-cycle boost after a supply ramp from discharged nodes, codes 00 and 11, against the operating point | at most 50 | 12.292 | mV | ff_hot | 0.5795 | 12.292 | met | transistors, gain_cell extracted, other cells schematic |
| differential output offset 1 ms after a supply ramp from discharged nodes with 4 mV of input offset, codes 00 and 11 | at most 20 | 0.82459 | mV | ss_cold | 0.12627 | 0.82459 | met | transistors, gain_cell extracted, other cells schematic |
| phase margin of the servo integrator's common-mode loop in the whole chain, every gain code, boost off and on | at least 55 | 90.629 | deg | ss_cold | 90.629 | 102.79 | met | transistors, gain_cell extracted, other cells schematic |
| least ratio of a servo node's current to the off-state leakage of the devices on it, whole chain at code 11 in normal mode | at least 10 | 20.076 |  | ff_hot | 20.076 | 55.413 | met | transistors, gain_cell extracted, other cells schematic |
| differential output swing of the thd bench, peak to peak | at least 0.8 | 0.8143 | V | ss_cold | 0.8143 | 0.8143 | met | transistors, gain_cell extracted, other cells schematic |
| least loop gain at 10 kHz of the four loops of gain_cell and trim_cell | at least 300 | 539.8 |  | ff_hot | 539.8 | 900.16 | met | transistors, gain_cell extracted, other cells schematic |
| differential loop gain of the input cell at 10 kHz | at least 300 | 420.65 |  | ff_hot | 420.65 | 541.15 | met | transistors, input cell schematic |
| input cell output common mode 30 us after a supply ramp, and after the supply steps up on discharged nodes, against the operating point | at most 10 | 0.0018099 | mV | ss_cold | 0.00025115 | 0.0018099 | met | transistors, input cell schematic |
| spread of the last five held samples of each half period, in percent of the step | at most 0.1 | 0.0642 | % | ss_cold | 0.0489 | 0.0642 | met | transistors, gain_cell extracted, other cells schematic |
| output offset with boost held at code 11, where the servo's common-mode slew aid may stay on, 30 mismatch samples | at most 20 | 2.7036 | mV | ss_cold sample 9 | 0.1176 | 2.7036 | met | transistors, gain_cell extracted, other cells schematic |
| model: trimmed gain error with a planted +3% gain error and the input noise of .noise plus the source's, seeded | at most 1 | 0.1059 | % | tt | 0.1059 | 0.1059 | met | model, parameters from block benches with gain_cell extracted |
| model: trimmed gain error with a planted -3% gain error and the input noise of .noise plus the source's, seeded | at most 1 | 0.3014 | % | tt | 0.3014 | 0.3014 | met | model, parameters from block benches with gain_cell extracted |
| model: output offset over the last 1 ms of a 10 ms record with a full-scale chopped step and gm1's loads 5% apart | at most 20 | 1.7999 | mV | tt | 1.7999 | 1.7999 | met | model, parameters from block benches with gain_cell extracted |
| model under readout_ctrl (d_cosim): output offset at the end of boost after gain changes 00 to 11 and 11 to 00, 4 mV of input offset and a full-scale chopped step | at most 20 | 0.1683 | mV | ss_cold | 0.0183 | 0.1683 | met | model, parameters from block benches with gain_cell extracted, under readout_ctrl's RTL |
| model under readout_ctrl: boost length over the slowest time from a gain change until the output offset stays within 5 mV | at least 1.25 | 1.7137 |  | ss_cold | 1.7137 | 2.8792 | met | model, parameters from block benches with gain_cell extracted, under readout_ctrl's RTL |
| model against transistors on the 40 dB held-step gain, codes 01 and 10, the chain bench on both views | at most 2 | 0.1081 | % | tt | 0.0563 | 0.1081 | met | model against transistors, gain_cell extracted |
| model against transistors on the 20 dB held-step gain, the chain bench on both views | at most 2 | 0.1368 | % | tt | 0.0385 | 0.1368 | met | model against transistors, gain_cell extracted |
| model against transistors on the -3 dB bandwidth at 60 dB, the ac bench on both views | at most 10 | 3.321 | % | tt | 2.9053 | 3.321 | met | model against transistors, gain_cell extracted |
| model against transistors on the high-pass corner at 60 dB, the ac bench on both views | at most 10 | 5.1309 | % | ss_cold | 0.7456 | 5.1309 | met | model against transistors, gain_cell extracted |
| model against transistors on the high-pass corner at gain codes 00, 01 and 10, worst code, the ac bench on both views | at most 10 | 5.0102 | % | ss_cold | 0.637 | 5.0102 | met | model against transistors, gain_cell extracted |
<!-- end of results -->

## Curves

`make datasheet` writes these curves with tools/datasheet.py from the benches in tools/curves.toml and from the chain and thd benches, with gain_cell extracted. Each curve names the commit that made it.

![Gain against frequency](datasheet/gain_ac.png)

![Held step response](datasheet/step.png)

![Noise spectrum](datasheet/noise.png)

The noise spectrum is from `.noise` of the whole chain with gain_cell extracted and the sampling switch held closed. ngspice has no periodic noise analysis, so the held samples' noise is an estimate: sampling folds the whole output spectrum into the 10 MHz Nyquist band, so its integral is the held samples' rms noise, 41.6 mV rms differential at 60 dB and tt (`make datasheet` on commit 286645b), 41.6 uV rms referred to the input. The hold capacitors' kT/C is part of it, about 91 uV rms differential at 27 C (28.8 nV/rtHz at the output over the Nyquist band), which is negligible beside the chain's own noise.

![Spectrum of the held samples](datasheet/thd.png)

![Gain against trim code](datasheet/trim.png)

The trim curve is the held-step gain that the procedure reads, from a chain record at each code at tt.

![Offset after a gain change](datasheet/settle.png)

The settling curve is the model's, with readout_ctrl driving its pins, at tt. The offset is the mean of two chop periods of the follower output. On transistors at tt with gain_cell extracted (`make settle`, run once outside CI on commit 5567b18), the change from 00 to 11 stays within 5 mV from 340 us after the change and leaves 0.46 mV at the end of boost.

![gain_cell layout](gain_cell_layout.png)

gain_cell as drawn by layout/gain_cell.tcl to the floorplan in the design notes, 79,559 um2 (`signoff run signoff/gain_cell.toml` on commit a0709ef). The OTA's rows are mirrored about the vertical axis above the capacitors, the tap switches and the two interleaved feedback strings.
