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

## Timing

The output stage samples the follower while clk is high and holds while clk is low. Two kit inverters inside the output stage drive the sampling switches from clk, so clk may have any edge that a standard cell accepts. The hold instant follows clk's falling edge, and any jitter on that edge is sampling jitter.

| Quantity | Value | Source |
|---|---|---|
| clk high (track) | 25 ns at 20 MHz; the output settles to the follower within 0.1 mV 0.21 ns after the rising edge at tt | output_block deck of the model bench, tt |
| clk low (hold) | 25 ns at 20 MHz | |
| outp, outn valid | 0.30 ns after clk falls through vdd/2, within 0.1 mV of the held value | output_block deck, tt |
| droop over the hold | under 1 uV in 21 ns | output_block deck, tt |
| pedestal | about -5 to -7 mV a side, common to both; its difference is +0.44% of the differential level, which the gain and the trim include | output_block deck, tt |

The two 1 pF hold capacitors stand for the ADC's sampling capacitors: in the array the ADC samples outp and outn at the end of the hold, and any capacitance it or its wiring adds sits in parallel with them. Read the ADC during the low phase, from 1 ns after the falling edge of clk to the next rising edge. The chain's held-step gain with capacitance added on outp and outn is listed below (`make datasheet` at tt); the follower's 0.4 mA sink and the switch's on resistance set how much the track phase can charge.

| Added on outp and outn, a side | Held-step 60 dB gain at tt |
|---|---|
| none | 1000.00 |
| 1 pF | 997.91 |
| 2 pF | 997.26 |
| 4 pF | 996.46 |
| 8 pF | 996.07 |

The track phase settles with up to 8 pF added, and the gain falls by 0.2 to 0.4% because the switch's pedestal is shared with the added capacitance. Trim the part with its ADC connected, so that the trim includes this.

At 60 dB the last five held samples of each chop half period spread by at most 0.063% of the step at tt, ss_cold and ff_hot, and by at most 0.082% at the crossed corners (row plateau).

The offset servo's high-pass corner is 0.54 to 0.87 kHz at every gain code, far below the 1 MHz chopping rate, so a chopped square passes with flat plateaus and the detector's DC offset is cancelled.

## Power-up and gain changes

The column controller rtl/readout_ctrl.sv drives gain0, gain1, trim0 to trim3 and boost from the array's digital side. It runs on the falling edge of clk, where the sampling switch opens, so a code changes just after a sample is held.

| Port | Direction | Function |
|---|---|---|
| clk | in | the macro's 20 MHz clock |
| rst_n | in | asynchronous reset, active low, released through two flops |
| gain_req[1:0] | in | requested gain code, asynchronous |
| trim_req[3:0] | in | requested trim code, asynchronous |
| gain0, gain1, trim0 to trim3, boost | out | to the macro's pins |

Each request bit passes two synchroniser flops, and a new code is taken only when it has been stable for two clk cycles. During and after reset the outputs are gain 00 (20 dB), trim code 8 and boost high. Boost stays high for BOOST_CYCLES (16384, 819.2 us) after reset is released and after every gain change, and a gain change during boost restarts the count. A trim change is taken without boost. Hold off reading the column until boost falls.

| Sequence | What the controller does |
|---|---|
| power-up | hold rst_n low until the supply and ibias are up, then release it; boost runs 16384 cycles at 20 dB |
| gain change | change gain_req; gain0 and gain1 move on the fourth falling edge of clk after the first edge that samples the request, once three samples agree, 200 to 250 ns after the request, and boost runs 16384 cycles |
| trim change | change trim_req; the code moves on the same fourth falling edge, with no boost |

The boost count comes from the gain change on the model, with readout_ctrl itself driving the model's pins (bench settle_model). With 4 mV of detector offset and a full-scale chopped step, a change from 00 to 11 drives the output beyond full scale until the servo has caught up, and the change back leaves about 0.2 V. The offset stays within 5 mV from 327 us after the change at tt, 529 us at ss_cold and 260 us at ff_hot (00 to 11, the slower change), so the 819 us boost has a margin of at least 1.55, and at its end the offset is at most 0.36 mV (rows settle_model and boost_margin). The curve below shows both changes at tt.

The servo has no precharge pin. During the boost after reset, its common-mode slew aid lifts the integrator from a discharged start. After a supply ramp with 4 mV of detector offset, the integrator reaches its operating point within STARTUP_SERVO mV by the end of the controller's 16384-cycle boost, and the output offset is at most STARTUP_OFFSET mV 1 ms after the ramp. Both hold at tt, ss_cold and ff_hot (rows startup_servo and startup_offset).

## Setting the trim

The trim search runs once at test, at 1.8 V and 27 C. You supply a function that sets the trim pins to a code, records a chopped step at 60 dB and returns the gain from the two chopped levels, and the procedure searches the four bits from the top down:

```python
from readout import trim

code, gain, measured = trim.search(measure)
```

`measure(code)` must return the settled 60 dB gain at that code and raise on a bad record. readout/measure.py gives `record_gain(time, value, first_edge, step)`, which reads held samples and refuses a record that is missing, not finite, short of samples, in the wrong phase, or whose samples within a level spread by more than 2% of the step. The search keeps the code whose gain is nearest 1000 and raises `trim.TrimError` when that gain is more than one step (0.53%) from 1000. On the transistor chain the search lands on code 8 at tt, ss_cold and ff_hot, and the trimmed gain then stays within 998.3 to 1000.1 at those corners. On the model with a planted gain error of +3% or -3% it lands within 0.27% of 1000 at every corner (rows trim_plus and trim_minus), and within 0.36% at tt when the input carries the chain's noise from .noise and the source's own, with 3000 chop periods a trial (rows trim_noise_plus and trim_noise_minus). With that noise a single chop period reads the gain to about 8%, so your `measure` should average at least 3000 periods when it trims a real part.

## Results

The table is written by tools/results.py from the last `signoff run signoff/readout.toml`. Its last column says what each row simulates. Only gain_cell is drawn, so every transistor row whose bench contains gain_cell simulates its extracted netlist (C only) with the other cells' schematics, except headroom_gain and ron_taps, which read gain_cell's devices by name on its schematic. The model rows simulate the Verilog-A model with its parameters from the blocks' own benches at the corner, and the flow rows give the flow's own Liberty corners.

<!-- results: generated by tools/results.py, do not edit by hand -->
From `signoff run signoff/readout.toml` of 2026-12-21 11:18 on commit adc3696 (verdict PASS). Every row whose bench contains gain_cell simulates its extracted netlist, except headroom_gain and ron_taps, which read its devices on the schematic; the other cells are not drawn, so the status column says schematic. Rows printed as missed are on signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 60 dB settled step gain at mid trim, whole chain on transistors | at least 961.6, at most 1041.6 | 1000.1 |  | tt | 1000.1 | 1000.1 | met on the schematic |
| 60 dB settled step gain at mid trim, whole chain on transistors, every corner | at least 961.6, at most 1041.6 | 998.29 |  | ss_cold | 998.29 | 1000.1 | met on the schematic |
| trimmed 60 dB gain, transistors | at least 990, at most 1010 | 1000.1 |  | tt | 1000.1 | 1000.1 | met on the schematic |
| trimmed 60 dB gain, transistors with the second cell extracted once drawn | at least 970, at most 1030 | 998.29 |  | ss_cold | 998.29 | 1000.1 | met on the schematic |
| -3 dB bandwidth at 60 dB | at least 3 | 6.5611 | MHz | ss_cold | 6.5611 | 8.8218 | met on the schematic |
| high-pass corner of the offset loop at 60 dB | at most 5 | 0.86578 | kHz | ff_hot | 0.60696 | 0.86578 | met on the schematic |
| peaking of the offset loop above the midband gain | at most 1 | 2.5679e-05 | dB | tt | 2.074e-05 | 2.5679e-05 | met on the schematic |
| phase margin of the input-cell OTAs, differential and common-mode loops | at least 55 | 58.999 | deg | ff_hot | 58.999 | 83.749 | met on the schematic |
| phase margin of the gain-cell OTAs, differential loop, both gain settings | at least 55 | 62.213 | deg | ff_hot | 62.213 | 86.692 | met on the schematic |
| phase margin of the gain-cell common-mode feedback loops | at least 55 | 57.755 | deg | ff_hot | 57.755 | 77.445 | met on the schematic |
| THD at 0.8 Vpp differential, 1 MHz, into the sampled load | at most -40 | -59.03 | dB | ss_cold | -59.03 | -59.03 | met on the schematic |
| pre-trim midband gain at 60 dB inside the trim span, 30 mismatch samples | at least 961.6, at most 1041.6 | 989.89 |  | ss_cold sample 30 | 989.89 | 996.7 | met on the schematic |
| pre-trim gain sigma over mean, printed | no limit | 0.0015353 |  | ss_cold, sigma/mean of 30 samples | 0.0015353 | 0.0015353 | measured on the schematic (stretch) |
| magnitude of the differential output offset after cancellation, 30 mismatch samples | at most 20 | 2.8815 | mV | ss_cold sample 8 | 0.01461 | 2.8815 | met on the schematic |
| input-referred noise at 1 MHz and 60 dB, source resistors noiseless, schematic .noise | at most 20 | 14.767 | nV/rtHz | ff_hot | 12.736 | 14.767 | met on the schematic |
| supply power in every gain setting, transistors | at most 12 | 5.9535 | mW | tt gain_code=0 | 5.9448 | 5.9535 | met on the schematic |
| trimmed gain error on the model with a planted +3% gain error | at most 1 | 0.2603 | % | ss_cold | 0.0921 | 0.2603 | met on the schematic |
| trimmed gain error on the model with a planted -3% gain error | at most 1 | 0.2648 | % | ff_hot | 0.1951 | 0.2648 | met on the schematic |
| model against transistors on the 60 dB gain at the same corner | at most 2 | 0.4693 | % | ff_hot | 0.4061 | 0.4693 | met on the schematic |
| 10 ms model record: noise after subtracting adjacent phases with 1/f input noise of 1 MHz corner, over the white-only case | at least 0.8, at most 1.2 | 1.4667 |  | tt | 1.4667 | 1.4667 | missed on the schematic (stretch) |
| self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner | at least 0 | 22.39 | ns | tt | 22.39 | 22.39 | met |
| hold slack at the slow corner | at least 0 | 1.3046 | ns | tt | 1.3046 | 1.3046 | met |
| setup slack at the fast corner | at least 0 | 23.952 | ns | tt | 23.952 | 23.952 | met |
| hold slack at the fast corner | at least 0 | 0.2506 | ns | tt | 0.2506 | 0.2506 | met |
| routing and DRC violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| least Vds - Vdsat in the input cell, input common mode vdd/2 - 0.1 V and + 0.1 V | at least 50 | 66.518 | mV | ff_hot | 66.518 | 70.247 | met on the schematic |
| least Vds - Vdsat of both gain cells in the whole chain, detector common mode vdd/2 - 0.1 V and + 0.1 V, every gain code, gain_cell on its schematic | at least 50 | 69.507 | mV | ss_cold | 69.507 | 105.03 | met on the schematic |
| follower gain at the -0.2 V peak of full scale over its gain at rest, so the sink stays saturated | at least 0.95 | 0.98175 |  | ff_hot | 0.98175 | 0.9923 | met on the schematic |
| largest on resistance of a tap, trim or feedback-capacitor switch, gain_cell on its schematic | at most 1000 | 891.75 | Ohm | ss_cold | 104.07 | 891.75 | met on the schematic |
| output offset with +16 mV and -16 mV of differential offset at the input | at most 20 | 3.4534 | mV | ff_hot | 2.9093 | 3.4534 | met on the schematic |
| gm1's mean current with a full-scale chopped square and 10 mV of offset, over the offset alone | at least 0.9, at most 1.1 | 1.0002 |  | ff_hot | 1.0001 | 1.0002 | met on the schematic |
| high-pass corner at gain codes 00, 01 and 10 | at most 5 | 0.87078 | kHz | ff_hot | 0.54459 | 0.87078 | met on the schematic |
| output common mode of both gain cells 1 ms after a supply ramp from discharged nodes at codes 00 and 11, against the operating point | at most 50 | 0.03443 | mV | ss_cold | 0.00055086 | 0.03443 | met on the schematic |
| servo integrator common mode at the end of a 4096-cycle boost after a supply ramp from discharged nodes, codes 00 and 11, against the operating point | at most 50 | 19.522 | mV | ff_hot | 9.445 | 19.522 | met on the schematic |
| differential output offset 1 ms after a supply ramp from discharged nodes with 4 mV of input offset, codes 00 and 11 | at most 20 | 5.3397 | mV | ss_cold | 0.16384 | 5.3397 | met on the schematic |
| phase margin of the servo integrator's common-mode loop, every gain code, boost off and on | at least 55 | 90.626 | deg | ss_cold | 90.626 | 102.81 | met on the schematic |
| least ratio of a servo node's current to the off-state leakage of the devices on it | at least 10 | 20.036 |  | ff_hot | 20.036 | 56.438 | met on the schematic |
| differential output swing of the thd bench, peak to peak | at least 0.8 | 0.8151 | V | ss_cold | 0.8151 | 0.8151 | met on the schematic |
| least loop gain at 10 kHz of the four loops of gain_cell and trim_cell | at least 300 | 660.97 |  | ff_hot | 660.97 | 954.45 | met on the schematic |
| differential loop gain of the input cell at 10 kHz | at least 300 | 418.94 |  | ff_hot | 418.94 | 536.62 | met on the schematic |
| input cell output common mode 30 us after a supply ramp, and after the supply steps up on discharged nodes, against the operating point | at most 10 | 0.00094819 | mV | ss_cold | 0.00034753 | 0.00094819 | met on the schematic |
| spread of the last five held samples of each half period, in percent of the step | at most 0.1 | 0.0628 | % | ss_cold | 0.048 | 0.0628 | met on the schematic |
| output offset with boost held at code 11, where the servo's common-mode slew aid may stay on, 30 mismatch samples | at most 20 | 2.9729 | mV | ss_cold sample 8 | 0.064875 | 2.9729 | met on the schematic |
| model: trimmed gain error with a planted +3% gain error and the input noise of .noise plus the source's, seeded | at most 1 | 0.0921 | % | tt | 0.0921 | 0.0921 | met on the schematic |
| model: trimmed gain error with a planted -3% gain error and the input noise of .noise plus the source's, seeded | at most 1 | 0.3514 | % | tt | 0.3514 | 0.3514 | met on the schematic |
| model: output offset over the last 1 ms of a 10 ms record with a full-scale chopped step and gm1's loads 5% apart | at most 20 | 1.7719 | mV | tt | 1.7719 | 1.7719 | met on the schematic |
| model under readout_ctrl (d_cosim): output offset at the end of boost after gain changes 00 to 11 and 11 to 00, 4 mV of input offset and a full-scale chopped step | at most 20 | 0.3556 | mV | ss_cold | 0.0252 | 0.3556 | met on the schematic |
| model under readout_ctrl: boost length over the slowest time from a gain change until the output offset stays within 5 mV | at least 1.25 | 1.5481 |  | ss_cold | 1.5481 | 3.145 | met on the schematic |
<!-- end of results -->

## Curves

`make datasheet` writes these curves with tools/datasheet.py from the benches in tools/curves.toml and from the chain and thd benches, with gain_cell extracted. Each curve names the commit that made it.

![Gain against frequency](datasheet/gain_ac.png)

![Held step response](datasheet/step.png)

![Noise spectrum](datasheet/noise.png)

The noise spectrum is from `.noise` of the whole chain with gain_cell extracted and the sampling switch held closed. ngspice has no periodic noise analysis, so the held samples' noise is an estimate: sampling folds the whole output spectrum into the 10 MHz Nyquist band, so its integral is the held samples' rms noise, 41.6 mV rms differential at 60 dB and tt (`make datasheet` on commit 286645b), 41.6 nV rms referred to the input. The hold capacitors' kT/C is part of it, about 91 uV rms differential at 27 C (28.8 nV/rtHz at the output over the Nyquist band), which is negligible beside the chain's own noise.

![Spectrum of the held samples](datasheet/thd.png)

![Gain against trim code](datasheet/trim.png)

The trim curve is the held-step gain that the procedure reads, from a chain record at each code at tt.

![Offset after a gain change](datasheet/settle.png)

The settling curve is the model's, with readout_ctrl driving its pins, at tt. The offset is the mean of two chop periods of the follower output. On transistors at tt with gain_cell extracted (`make settle`, run once outside CI on commit 5567b18), the change from 00 to 11 stays within 5 mV from 340 us after the change and leaves 0.46 mV at the end of boost.

![gain_cell layout](gain_cell_layout.png)
