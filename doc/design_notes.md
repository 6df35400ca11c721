# Design notes

Each entry is a design failure met while the chain was brought up, with its cause and fix. Each figure in an entry comes from a `signoff sim` run, at the corner it names, of the bench of that block (stab_input and input_op for the input cell, stab_gain, stab_cmfb, gain_op and startup for the gain cells, servo_block and servo_signal for the servo, out_op for the output stage, chain and ac for the whole chain), on the tree of that step. The figures of the present design are in the README's results table.

## Chain

**Servo loop latched at a rail.** The first joined chain put 1.09 V of output offset on 29 of 30 mismatch samples and on the servo-range bench, while the nominal operating point sat on the loop's unstable balance. Cause: the string of each side runs from that side's input to the opposite output, so a cell inverts per side but not differentially, and (outp - outn) follows (inp - inn). Current into a p-side tap lowers outn and therefore raises the chain's differential output, so the servo, which pushes current into its srvp output when senp is high, gave positive feedback. Fix: the servo's outputs are crossed to the opposite taps in the top level (cells/readout.spice).

**Chain gain read as 2013.** Cause: the bench's detector drove each side with half the step, which is a differential step of twice the 0.4 mV that the gain is referred to. Fix: each side carries a quarter of the step.

**Start-up looked like a 60 mV latch at ss_cold.** The first whole-chain start-up bench compared each cell's output common mode with its reference 30 us after the ramp, and gain_cell sat 60 mV low at ss_cold. It was not a second state of the cell: the servo's integrator starts discharged, and until its common mode rises on nA currents, gm2 pushes common-mode current into the taps. gain_cell reaches its operating point within about 200 us, and the bench now compares every cell with the operating point after 1 ms. The integrator itself is still short of its operating point then, which is listed as open.

**Follower gain is 0.979, not 0.95.** The follower with its body tied to its source loses only its output conductance, so A_sf is 0.979 at tt, ss_cold and ff_hot (out_op bench). trim_cell's ratios are sized for 1/0.979.

## Input cell

**ota_se's bias mirrors mixed finger widths.** The reference diode xmd was one 16 um finger against 10 um fingers in the tail and sink, so each ratio was a ratio of unlike fingers. Every NMOS copy of ibn is now a count of one 8/1 finger (2 in xmd, 20 in the tail, 80 in the sink, 1 in each cascode-bias leg). The ratios hardly moved: the tail carried 8.93 times the reference at ss_cold before and 9.00 after, against 10, because at ss_cold the tail sits at a much lower Vds than the diode (a probe deck from input_op at ss_cold and ff_hot). pm_input, loop_gain_input, headroom_input, startup_input, noise, power and chain were run again and moved by less than 1% (signoff sim at tt, ss_cold and ff_hot on commit 2567a9d).

**Open-loop gain of the plain two-stage OTA was far below 75 dB.** The LVT pair's output conductance (about 11 uS at 50 uA, L = 1 um) limits the first stage to about 37 dB, and the second stage into 5 kOhm gives 16 to 18 dB. Cascodes on the pair, biased from the tail node, lift the first stage to about 51 dB.

**Bias mirrors at L = 0.5 um drew 412 uA.** Their output conductance let the second-stage sink draw 294 uA instead of 240 uA. The mirrors moved to L = 1 um with a sink ratio of 23.

**Unity-gain margin was 28 to 31 deg with a 0.6 kOhm nulling resistor.** The zero sat too far out, and the load mirror's pole (about 48 MHz with 120 um2 devices) added lag. The load mirror was cut to 51 um2 and the resistor raised to 2.8 kOhm.

**Common-mode margin was 49 deg at tt with C2 = 0.6 pF.** A 150 um2 pair and a 150/1 second stage gave too much input and first-stage capacitance. The pair went to 100 um2, the second stage to 100/0.7, the Miller capacitor to 1.2 pF. A larger C2 (1.25 pF) also fixes the margin, but it cuts the bandwidth to 6.4 MHz, so it was not used.

**Common-mode margin was 45 deg at ff_hot, and no C2 met both it and the bandwidth at ss_cold.** The 30/1.7 mirror's pole (about 70 MHz) sat at the common-mode crossover, and C2 across R2 puts a pole in the differential gain near 24 MHz at ss_cold, where R2 and C2 are both high. The mirror went to 20/1.2, and each inverting input now also has a capacitor Cx equal to C2 from the opposite output. In common mode the two add up across R2, and in differential mode they cancel, so the lead acts on the common-mode loop alone (61 deg at ff_hot, 8.9 MHz at ss_cold).

**Ahuja compensation into the cascode source peaked.** The common-mode margin fell to 15 to 29 deg at ss_cold and ff_hot, because the non-dominant poles peaked against the second stage's large gate load. Miller compensation with a nulling resistor was kept.

**A larger nulling resistor moved the zero down at ss_cold.** With the resistor high and 1/gm6 low, the common-mode loop gain stayed near 0 dB out to about 200 MHz (13 to 35 deg). The resistor stays at 2.2 kOhm.

**The tail had 13 mV of headroom at ss_cold with the input at vdd/2 - 0.1 V.** A shorter pair gained only 22 mV, because the LVT device's reverse short-channel effect raises its threshold at L = 0.5 um. The pair's body is tied to the tail (it needs its own p-well on deep n-well in layout), and the tail is four times wider: 106 mV.

**A sink at L = 0.5 um made the mirror ratio depend on the corner.** Supply current ranged from 544 to 748 uA over corners. The sink keeps its diode's L = 1 um.

**The input cell's loop gain was 35.6 dB at ff_hot.** The first stage's simple PMOS mirror set its output resistance (about 18 kOhm of ro at L = 0.5 and 45 uA), so the OTA gave 61 dB into its load at ff_hot (se_ol scratch bench, at ff_hot). A low-voltage cascode on the mirror, fed from a fixed bias leg, and a 400 uA second stage give 71 to 80 dB, and the differential loop gain at 10 kHz is 304 at its worst crossing (fs, 1.6 V, 85 C) and 421 at ff_hot (stab_input).

**The first load cascode had no Vds at ff_hot.** With the mirror at W/L = 120 its Vsg was only 0.33 V at ff_hot, and the diode-side cascode, whose Vsd is the mirror's Vsg less the mirror's Vsd, sat 108 mV below Vdsat (input_op, ff_hot). A self-cascode mirror with no bias lost gain instead (30 dB first stage at ff_hot). The mirror is now W/L = 30 at L = 1, in moderate inversion, and the bias diode was sized on the input_op bench so that the least margin of the four load devices is 58 mV (ss_cold).

**The cascode bias diode's mismatch landed on the load mirror.** A single 0.78/1 diode set the mirror's Vsd one for one, with a threshold sigma of 12 mV against 7 mV of headroom margin (independent reading of the change). A single long diode of larger area (4/4) tracked the L = 1 cascodes poorly over corners (50 mV at ff_hot, 53 mV at ss_cold). The diode is now a stack of four 4/1 units, 16 um2 of gate, whose least margin is 58 mV at ss_cold and 62 mV at ff_hot (input_op).

**Wide load cascodes cut the common-mode margin.** Cascodes of 160/1 put a pole near 57 MHz at the mirror sources, against a common-mode crossover of 127 MHz at ss_cold, and the margin fell to 55 deg. They are 120/1 now, and a 2 pF Miller capacitor in two MIM units lowers the crossover: 59 deg at ss_cold, 70 deg at ff_hot (stab_input).

**The cascode bias had a zero-current state.** xmpb copied the load current into the cascode-bias diode, so with the pair off the bias stayed off. The startup_input bench, run on that circuit at ss_cold, left the outputs 87 mV from their operating point with the cascode gate at 0.26 V after 30 us. Both cascode gates now hang on fixed legs from the reference, and the same bench leaves under 0.01 mV at tt, ss_cold and ff_hot.

**The cascode-bias source left saturation at 1.6 V and 85 C.** At the high input common mode the cascode gate sits near 1.24 V, and xmpb (2/1.2 at 5 uA, Vdsat 0.39 V at fs) kept -23.9 mV at fs, 1.6 V, 85 C and -6.6 mV at ff, 1.6 V, 85 C (input_op at the crossed corners). xmpb and its reference are now 16/1, and xmpb keeps 223 mV at fs, 1.6 V, 85 C (input_op).

**The diode-side load cascode had no Vsd at fs and 85 C.** In the low-voltage cascode mirror the two devices share the mirror's Vsg, and at fs and 85 C the LVT PMOS threshold is near 0.2 V, so that Vsg (0.49 V) fell short of both Vdsat and both margins, and xm4a kept -8.5 mV at fs, 1.95 V, 85 C (input_op). A new split of the stacked diode alone cannot help, because the sum is fixed. The cascodes are now 400/0.7 (Vdsat 0.09 V against 0.16 V), the mirror 30/1.2, and the stacked diode four 4.25/0.7 units that share the cascodes' L. Both keep about 58 mV at the fs corners (input_op). Longer cascodes (460/0.8) with a larger Miller capacitor gave more loop gain but slowed the chain's plateau, so they were not used.

**The pair cascode ran out of Vds at sf and 1.6 V.** The first-stage output sits one second-stage Vsg below the supply, and with xm6 at 100/0.7 that Vsg exceeded the mirror's, so db sat 55 mV under da and xm2b kept 25.5 mV at sf, 1.6 V, 85 C (input_op). xm6 is now 155/0.85, whose Vsg tracks the mirror's, and xmcb 1.2/1.5. xm2b keeps 65 mV there. A wider xm6 at L = 0.7 raised db until the load stack left saturation at fs and cut the loop gain at 10 kHz to 168 (stab_input), so xm6 took the longer L. The least input-cell margin over the three locked and ten crossed corners is 58.2 mV, the least phase margin 59.1 deg (ff_hot) and the least loop gain at 10 kHz 322 (fs, 1.6 V, 85 C).

## Output stage

**The follower's sink left saturation at ss with low resistors.** The follower level is I R of the replica's resistor, so with low poly resistance at ss and 1.6 V it rested at 0.33 V, and the follower gain at the -0.2 V peak fell to 0.915 of its rest value (out_op at the crossed corner ss, 1.6 V, -20 C, low resistors and capacitors). The sinks are twice as wide (320/1), which gives 0.952 there. The level still followed the absolute resistance, which the next entry mends.

**The follower's rest level followed I R.** vcmt came from the replica follower's 20 uA across 22 kOhm of res_high_po, so each follower rested at the replica's current times a poly resistance. At ss, 1.6 V, -20 C with low resistors and capacitors the follower rested at 0.335 V and its gain at the -0.2 V peak was 0.952 of its rest value, and with the reference at 9 uA it rested at 0.306 V and read 0.910 (out_op at those crossings, before the change). The level now comes from a replica of the sink at the peak. xmsrep, 3/32 of a sink on ibn, has the sink's Vdsat, and xmhold holds its drain at the Vgs difference from the 1/1 diode xmlev, 0.10 to 0.12 V above that Vdsat at every corner. The replica follower sits 0.2 V above that drain across rrep, so only the 0.2 V of the peak is still I R. The ratio is now 0.975 at the low-resistor crossing, 0.965 with 9 uA and 0.980 with 11 uA, and 0.988 to 0.990 at tt, ss_cold and ff_hot. vcmt fell 26 mV at ss_cold and rose 27 mV at ff_hot, and trim_cell keeps 69.5 mV of headroom at ss_cold and 104.2 mV at ff_hot (gain_op). The chain reads 999.99 at tt (out_op, gain_op and chain on commit c06a623; the crossings are in "Crossed corners").

**The clock driver shares the analog supply.** xbuf1 and xbuf2 switch at the sampling edge from vdd. When the output stage is drawn, the driver takes its supply and ground from straps of its own, run straight to the vdd and vss pins, so its switching current never flows in the straps of the followers, the sinks or the hold capacitors; the two strap trees meet only at the pins.

## Gain cells

**Standard-Vt PMOS in the CM error amplifier was in triode.** pfet_01v8's threshold is near 1 V, and it needed 1.57 V of Vsg at 20 uA. Every PMOS in ota_fd is LVT.

**The 20 dB loops had 28 to 37 deg of margin.** The distributed capacitance of the 100 kOhm feedback string puts a pole near 13 MHz. Units at w = 2 um and a 40 fF lead capacitor switched in with t1 give 81 deg.

**The CM loop margin was negative.** The CMFB diode drove 4.6 pF of L = 3 um load gates, a pole near 4 MHz. Loads at L = 1 um and 20 kOhm of degeneration in the error pair give 58 to 65 deg.

**Outputs latched low at power-up at ss_cold.** With 70 uA of fixed load current and only 10 uA from the CMFB, a small pull-down could not lift the outputs, and the CM error reached -749 mV. All load current now comes from the CMFB, so the loads are off while the outputs are low.

**NMOS tap switches were nearly off at ss_cold.** At trim_cell's summing node near 0.83 V an LVT NMOS has about 0.6 V of Vgs with body effect, so R_on reached 48 kOhm, and the C_f switch in series took trim_cell's 0 dB margin to 19.5 deg. Every tap, trim and C_f switch is a transmission gate (643 Ohm at worst at ss_cold), and the trim decoder gives each select line its complement. The larger summing node needs a lead capacitor of about 89 fF, up from 40 fF.

**The common-mode loops could not be probed.** The CMFB sensed the OTA outputs inside ota_fd, so there was no element in the loop for Tian's probe. ota_fd senses pins of its own, which each cell ties to the far ends of its strings, and each cell has separate pins for the OTA outputs and the string ends. A probe pair between them breaks the differential and the common-mode loop together, on the schematic and on a future extracted netlist.

**Loads split into fixed current and CMFB current latched.** With 60 uA fixed and 20 uA from the CMFB, the outputs sat at 0.59 V at trim 0 dB with a starved tail. The load current is set by the CMFB alone.

**Wider loads slowed the CM loop's gate node.** With the loads at w = 160 um for headroom at ff_hot, the CM crossover reached 21 MHz at 32 to 47 deg. The error pair's degeneration went from 20 to 60 kOhm (59 to 79 deg).

**A 1:3.8 sense-diode ratio left 75 mV of static CM error.** The 2 uA offset it makes in the CM amplifier is turned into voltage by the 60 kOhm degeneration. The ratio is back at 1:4 (under 14 mV at every corner).

**A negative-length resistor in the trim string.** Sizing for A_sf = 0.979 left a remainder of 88 Ohm over whole 5 kOhm units. The remainder piece keeps at least 2 kOhm.

**The first loop-gain formula returned -(T + 2).** The double-injection form T = (Tv Ti - 1)/(Tv + Ti + 2) was checked on a two-pole loop with a known answer (52.55 deg against 52.56 deg).

**Uncascoded first-stage loads held the OTA gain near 51 dB.** At ff_low_hot the loads' gds (2.3e-5 S) set the first stage to a gain of 51, and the second stage gave 7 into about 7 kOhm (an operating-point dump at ff_low_hot on the landed netlist, and stab_gain at ff_hot: 20 dB loop gain 31.7). PMOS cascodes (xm3c, xm4c) biased by a strongly inverted replica diode (xmb3, xmpq), a second stage at L = 1 um in moderate inversion and 120 kOhm of CM sense raise the smallest 10 kHz loop gain to 682 at ff_hot and 506 at fs_low_hot (stab_gain at ff_hot and fs_low_hot).

**With cascoded loads the outputs latched high at ss_cold.** The CMFB diode xmps saw Vds = Vsg (0.7 V) while the cascoded loads saw 0.19 V, so the 1:2 mirror gave only 1.7 and the degenerated error pair could not make up the difference; the outputs sat at 1.56 V and every loop gain read 0.002 (stab_gain and an operating-point dump at ss_cold). The diode now sits under a cascode of the loads' own size and gate bias (xmpsc, xmprc), which restores the ratio (xm3 69.55 uA against xmps 34.71 uA at ss_cold).

**The CMFB diode cascodes were in triode at ff_hot.** xmpsc and xmprc sat 16 to 18 mV below Vdsat at ff_hot in both cells and at every detector common mode, so gain_op had left them out of its headroom list. The diode's Vsg must hold its own Vds, which matches the loads', and the cascode's. At W/L = 160 it was 351 mV, against 263 mV for the two Vdsat, so no pcas bias could give each device 50 mV and resizing xmpq alone could not help. The diodes xmps and xmpr went to 60/1 um and the loads xm3 and xm4 to 120/1 um, which keeps the 1:2 ratio and raises the diode's Vsg to 444 mV at ff_hot. xmpq went from 3 to 2.8 um, so that the loads and the cascodes keep about the same margin. gain_op now checks every ratio device.

| Figure, least of both cells | Run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Vds - Vdsat of xmpsc and xmprc before (mV) | operating-point dump of gain_op's chain, ca5e9b2 | 212.5 | 423.7 | -18.5 |
| Vds - Vdsat of xmpsc and xmprc after (mV) | the same dump, 0d7dfdd | 282.7 | 483.5 | 59.9 |
| Vds - Vdsat of xm3 and xm4 before (mV) | the same dump, ca5e9b2 | 107.7 | 97.5 | 118.0 |
| Vds - Vdsat of xm3 and xm4 after (mV) | the same dump, 0d7dfdd | 64.4 | 61.6 | 65.9 |
| headroom_min_mv after (mV) | gain_op, 0d7dfdd | 63.2 | 59.1 | 59.9 |
| 10 kHz loop gain before and after | stab_gain, schematic, ca5e9b2 and 0d7dfdd | 958 and 875 | 973 and 916 | 664 and 542 |
| CM phase margin before and after (deg) | stab_cmfb, schematic, ca5e9b2 and 0d7dfdd | 67.6 and 72.2 | 73.2 and 76.2 | 59.0 and 66.4 |

The loop gain falls because the loads now sit nearer their Vdsat. The smaller load gates raise the common-mode margin. Noise stays at 13.57 nV/rtHz at tt (noise on 0d7dfdd). gain_cell's layout drew the new sizes from commit a0709ef.

**Error-amplifier tails at a different L from the reference starved the loads.** Tails at L = 4 um mirrored from an L = 2 um reference carried less than the pair needed, and both cells latched low at ss_cold and fs_low_hot (gain_op at ss_cold and fs_low_hot). Every matched NMOS mirror (xmb0, xmb1, xmb3, xmt1, xme0, xme1, xm7, xm8) now shares L = 2 um.

**The common-mode loop balances two mirrors that see different Vds.** The output CM error is the error tails' current mismatch over the degenerated pair's 1/64 kOhm, and in trim_cell the error tails sit at 0.39 V of Vds against 0.19 V for the main tail, so DIBL gives 4 to 5% more current. trim_cell's output CM read 1.046 V against vcmt = 1.170 V at ss_cold and 0.969 V against 1.148 V at fs_low_hot (operating points at ss_cold and fs_low_hot). A common L of 2 um did not help, because the difference is DIBL. The degeneration went from 60 to 26 kOhm, which the slower loop of the larger C_c allows (CM margin 59.5 deg at ff_hot, stab_cmfb), and the error tails were sized 1.7% under the pair's share: with the final sizes trim_cell's output CM error is -20 to +4 mV at ss_cold and -39 to -16 mV at fs_low_hot, gain_cell's +21 to +25 mV and +2 mV (gain_op).

**The gain_cell tail left its margin in the chain at low common mode.** With the detector common mode at vdd/2 - 0.1 V (0.7 V at ss_cold) and gain_cell at 20 dB, xmt1 kept only 32 mV of Vds - Vdsat (gain_op at ss_cold), because the 80 um input pair needed 0.61 V of Vgs. The pair went to 200 um, deeper in weak inversion, and the least margin of both cells in the chain is now 66 mV, again in xmt1 (gain_op at ss_cold).

**The 20 dB loop margin fell to 43 deg at ff_hot.** The moderately inverted second stage has 1.24 mS instead of 2 mS, so its output pole came down (stab_gain at ff_hot). C_c went to 1.35 pF and the nulling resistor to 1.5 kOhm, a left-half-plane zero above the crossing (stab_gain at ff_hot). Each wider input pair then needed a larger lead capacitor: after the pair went to 200 um, trim20 read 55.1 deg at ff_hot (stab_gain), and lead capacitors of 91 fF in gain_cell and 115 fF in trim_cell give 62.7 deg at ff_hot, 68.5 deg at tt and 76.7 deg at ss_cold (stab_gain).

**The plateau creep at ff_hot came from the offset servo.** On the landed netlists the gain cell's output (node bp) settled with an 80 ns tail while its input (node ap) was flat within 0.02% after 100 ns (chain at ff_hot). With the servo outputs lifted off the taps onto 10 MOhm, the same chain held its plateau within 0.03% from the third sample (chain at ff_hot with the servo cut off), and gain_cell alone settled to 0.01% in 150 ns (a step bench of gain_cell alone at ff_hot).

**The plateau row reads the servo's high-pass droop.** With the new gain cells the held samples at ff_hot fall by a steady 0.10 mV (0.05%) a sample from the fifth sample on (chain at ff_hot), which is the first-order droop of a 1.6 kHz high-pass over 50 ns. Over the five-sample window that alone is 0.10% of the step, so the plateau row (0.102 to 0.127% at tt, ss_cold, ff_hot, fs_low_hot and sf_low_hot) cannot pass by settling alone while the servo corner sits near 1.2 to 1.6 kHz. The settling above the droop line is within 0.06% of the step by the fifth sample.

**gain_op in the whole chain took 30 s an operating point.** With the cells alone and the whole chain in one deck every op needed gmin stepping on both. The bench now drives the chain alone and reads every figure after an ac run, which solves the operating point once.

**The cascode-bias source of trim_cell's OTA left saturation at 1.6 V and 85 C.** xmcb feeds the cascode replica xmcd, whose gate rides on the tail, so in trim_cell, whose inputs sit near 1.05 V, it keeps only vdd less the common mode and the replica's Vgs. At 8/2 its Vdsat took the margin to -28.0 mV at fs, -1.3 mV at ff and 44.1 mV at sf, each at 1.6 V and 85 C (gain_op at the crossed corners). xmcb and its reference xmb2 are now 16/1, and the least margin of both cells in the chain is 80.9, 99.3 and 86.7 mV at those corners (gain_op, gain_cell on its schematic).

**A switched-out feedback capacitor floats.** At 20 dB the 0 dB capacitor's plate cfp is cut from the summing node by both halves of its transmission gate, and at 0 dB the lead capacitor's plate cgp is, so each plate follows the output through its capacitor and drifts only by leakage. With the full-scale chopped step at 60 dB, cfp stood 24 mV from the summing node when the gain changed to 00, and cgp 21 mV when it changed back (`make plate` at tt, gain_cell on its schematic, on commit 7177db3, before the servo's multiplied devices were split). That puts 9.6 fC and 1.9 fC on the summing node, a step of about 24 mV at gain_cell's output that decays with R_f C_f, some 22 ns, and whose area, 0.5 nV s, is about 26 uV when the servo's 20 us averager spreads it. The gain change itself moves the output by the input offset times the change in gain, volts with 4 mV at the input, so the charge is left in place: the 819 us boost settles to within 5 mV by 285 to 477 us on the model (settle_model in the CI run of bb8ff2d), and the transistor record of the change 00 to 11 (`make settle`), whose lead capacitor plate dumps its charge in the same way, leaves 0.46 mV at the end of boost.

## Offset servo

**The high-pass response peaked by 1.1 dB.** With the averager's pole at 8.6 kHz and the loop crossing near 1.5 kHz, the closed loop is second order, and the ac bench showed 1.08 to 1.14 dB of peaking near 5 kHz at every corner. A resistor in series with each C_int puts a zero on the averager's pole. It is drawn from the averager's own resistor type and the same MIM, so R_z C_int tracks 2 R_arm C_av over corners. The peaking fell to under 0.001 dB, and f_hp is 1.35 to 1.81 kHz. With R_z in place the midband response showed a bump of about +1.2% near 100 kHz, whose cause is the next entry.

**The 1% midband bump came from gm1's drain-gate transcapacitance.** A stand-in loop of the servo alone shows gm1's drain current with an imaginary part of 10 fF times the gate signal at code 11, and R_z turns that into loop gain at -180 deg above the averager's pole, about K C_dg / C_int. A 15 fF capacitor from each averager output to the opposite integrator node removed the bump on the landed servo in the same stand-in, and a 10 fF MIM does it on the new one (ac at tt on the same tree: 1006.8 at 100 kHz without it and 996.1 with it). The earlier neutralisation attempt did not work, probably because it was wired to the node that the device drives itself.

**The kit's model stopped on one PMOS geometry.** pfet_01v8 at w = 4, nf = 2, l = 2 fails parameter checking (negative Vsat in that bin). Every PMOS mirror of the servo uses one unit device (w = 2, l = 2).

**Mirror ratios drawn with nf were 1.75 times off.** The current per finger depends on nf and total width in the kit's models, so an nf = 10 diode against an nf = 1 leg is not a 10:1 mirror. The mirrors use identical unit devices.

**K gm1 fell about 30% from code 11 to code 00.** pfet_01v8's gm/I drops from 26 to 18 per volt between 0.4 and 27 nA. A wider pair (60/1.7) and the code legs at 12 and 21/11 restore it.

**The integrator's CM loop latched at ss_cold.** The regular PMOS diode in the CM amplifier needs 0.87 V at -20 C and left the NMOS pair no Vds. It is an LVT diode.

**Boost could not move C_int fast enough.** With the averaged input clipped, scaling gm1's tail alone gives 0.13 V/ms, about 1.5 ms for 200 mV. A slew aid in boost mode adds up to 70 nA a side beyond about 40 mV of averaged input and no gm near balance, for 4.6 V/ms at tt.

**Servo range collapsed at the hot skewed corners.** With +/-16 mV of input offset the servo_range bench gave 112 mV at fs_low_hot and 935 mV at sf_low_hot on the landed servo (servo_range on the landed servo). The common-mode amplifier's LVT mirror (w/l = 2/10) leaks 0.5 nA with no gate drive at 85 C, fast PMOS (fs in this kit), against 0.375 nA in each gm1 device, so the loads could not be turned off. The code legs now sum into an NMOS diode at ten times the gm1 tail, the common-mode amplifier runs at ten gm1 tails into a 10:1 diode, and its mirror is LVT at w/l = 1/20: servo_block now prints at least 16 times the off-state leakage on every servo node at fs_low_hot.

**A regular-Vt mirror in the common-mode amplifier latched the integrator at ss_cold.** With a regular PMOS diode (w/l = 4/4) the integrator sat at 1.57 V at 1.6 V, slow, -20 C (an operating point at ss_cold), because the diode needs about 0.9 V and the NMOS pair had no Vds left. The mirror went back to LVT, made long and narrow so that its leakage stays a quarter of the old device's.

**Reach was limited by the integrator swing, not by gm2's current.** Raising gm2's tails to 6 uA with the 2 x 79 kOhm degeneration still gave 53 mV at ff_hot and 161 mV at fs_low_hot with 16 mV of input offset (servo_range), with one integrator node at 10 mV. The degeneration is now 2 x 45 kOhm, so 11 uA needs about 0.6 V across the integrator. C_int went from 20 to 30 pF a side to keep K gm1 and the gm1 currents, and R_z fell by the same ratio.

**A common-mode slew aid with its threshold from two mirror types stopped 20 to 57 mV short.** The first aid (an NMOS pair from ibias against a threshold of PMOS units from pref, startup bench) switched off 13 to 23 mV below the operating point at tt, ff_hot and fs_low_hot and 57 mV below at ss_cold, code 11, where its regular PMOS diode also left the pair no Vds. The aid now shifts cmsense and repsrc down through NMOS followers into an LVT PMOS pair whose threshold is a 10:12 mirror of like NMOS devices, and feeds the plates through a regular-Vt mirror (startup: 9.5 to 17.4 mV at the end of boost at tt, ss_cold, ff_hot and fs_low_hot).

**A probe node referenced by the wrong path stopped servo_block.** After the servo was split into offset_servo and servo_core, the bench's copy of the cmfb voltage named xdut.xcore.cmfb, which does not exist, so ngspice made a floating node and the operating point failed (servo_block). The node belongs to the wrapper (xdut.cmfb).

**The integrator's common-mode loop railed in boost at code 00 at sf, 1.6 V, -20 C.** stab_servo found no crossing there because its operating point had both integrator plates at 1.533 V, gm2 cut off and cmsense at the supply (an operating point of the stab_servo deck at sf, 1.6 V, -20 C). The common-mode amplifier runs at ten gm1 tails, and at code 00 in boost half of that (243 nA) needs about 1.08 V of Vsg in the w/l = 1/20 LVT diode xmpa at slow PMOS and -20 C. That leaves xmaa in triode at 160 nA, so the loads sink only 35 nA against the 48 nA tail. Holding boost from the normal operating point moved the integrator common mode from 0.47 V to 0.71 V in 1 ms and to 1.53 V in 6 ms (scratch transient of the same deck), and the start-up bench missed this only because its 205 us boost ends first. The tails at g1 low are 12 to 22 times those at g1 high, so eight of the ten tail units (xmkx) and eight of the ten diode units (xmldx) are switched out at g1 low. The amplifier then runs at two gm1 tails into a 2:1 diode, which leaves its loop gain as it was and cuts xmpa's current fivefold. g1 high, where servo_leakage is read, is unchanged. At sf, 1.6 V, -20 C, code 00 in boost, the integrator now rests at 0.468 V with 93 mV of Vds on xmaa (45 mV Vdsat) and holds it for 6 ms of boost, and stab_servo reads 98.9 deg there.

**Source switches on the switched units stalled the start-up transient.** The first version put NMOS switches in the sources of the eight tail and eight diode units, and at g1 low their sources floated. The start-up bench at fs, 1.95 V, 85 C (code 00) was still in its transient after 27 minutes of CPU, where the unchanged servo finishes the whole bench in about 5 minutes, and a 250 us cut of the same deck had not finished in 6.5 minutes against 2 minutes unchanged (scratch copies of the startup deck at fs, 1.95 V, 85 C). The switches now act on the units' gates, a long pass device from nsum or cmfb and a pull-down from g1b, so no node floats, and the 250 us cut runs in 2 minutes with 422 time points against 425.

**The plateau row read the servo's high-pass droop.** With f_hp at 1.2 to 1.7 kHz each held sample falls by about 0.05% of the step, and the last five samples of a half period spread by 0.1007 to 0.1352% (row plateau, clean-clone CI run of 35331c4). gm1 runs near ten times the off-state leakage at 85 C and cannot fall, and a smaller gm2 would need more integrator swing for the same reach, so C_int was doubled to 60 pF a side (36 units) and R_z halved. f_hp is now 0.54 to 0.87 kHz over codes and corners (ac at tt, ss_cold and ff_hot) and the spread 0.048 to 0.063% (chain at the same corners). With the larger C_int alone the integrator's common mode was 59 mV from its operating point at the end of boost at ss_cold (startup, against 50 mV), so the slew aid's output mirror went from 2:1 to 1:1 in two units a side (17.6 mV there). A single unit of twice the width gave 35 mV, because the wider device sits in another model bin than its diode, so the units stay the diode's size.

**The servo's rows were decided on a stand-in chain.** servo_signal, pm_servo and servo_leakage were read with B and E sources standing in for gain_cell, trim_cell and the output stage, and with an ideal chopped square added after a limiter. Each now runs on the whole chain with the 20 MHz clock. servo_signal holds the integrator plates at their zero-input voltages with .ic, scales the input offset to put 10 mV at the follower outputs, and compares gm1's mean current over two whole chop periods with and without the full-scale chopped step: 0.991, 0.993 and 0.988 at tt, ss_cold and ff_hot. Most of the 0.9% comes from the chain's square not averaging to exactly zero at the follower. stab_servo puts Tian's probe between the common-mode amplifier and the loads' gate of the real servo in the whole chain, through a bench-only top level that brings cmfb and cmld out (90.6 deg worst at every code and mode), and servo_leak reads the servo's node voltages in the whole chain's operating point (least ratio 20.1 at ff_hot). servo_block keeps its design figures on the stand-in and decides no row (signoff sim of each bench at the three corners on the servo's branch, 794b38a to afbc4fb).

**Copies made with m shared one mismatch draw.** ngspice gives all copies of an m= instance one draw, so the servo's ratio mirrors, tails and common-mode amplifier units were matched too well under mismatch. Each is now separate instances (38 groups of 1 to 29 units). yield_offset reads 2.89 mV and yield_offset_boost 3.01 mV worst over the 30 seeds at ss_cold (mismatch_op), and the pre-trim gain 990.1 to 996.6 (mismatch_ac).

## Gain cell floorplan

gain_cell is drawn mirrored about its vertical axis. Every net of the p side (ap, c1n, x1n, l1n, outp, zp, t1p, t2p, cfp, cgp, srvp, fbn) runs on the left and its twin on the right, and every common-mode net has a column on each side. The sketch gives the rows from the top, with x = 0 at the bar. Capital letters are the units of a matched pair, D a dummy.

```
           vdd vss   columns    |                                      |   columns   vss vdd
  p0  (332)  frame   (metal3)   |              xmsu                    |   (metal3)  frame
  p3  (310)                D q c b  B A A B   |   A B B A  b c q D       xm6 B, xm5 A, xmb2 b, xmcb c, xmpq q
  p1  (284)          D s r  B A A B           |           A B B A  r s D   xm4 B, xm3 A, xmps s, xmpr r
  p2  (259)          D s r  B A A B           |           A B B A  r s D   xm4c B, xm3c A, xmpsc s, xmprc r
  n4  (248)                  D d  B A A B     |     A B B A  d D         xmc2 B, xmc1 A, xmcd d
  n5  (229)                    D  B A A B     |     A B B A  D           xm2 B, xm1 A
  n8  (219)                   D k  A B B A    |    A B B A  k D          xmes A, xmer B, xmsd k
  n6  (198)   D T E T F T T F T E T T T       R       T T T E T F T T F T E T D
                                                          xmt1 T, xme0 E, xme1 F, xmb0 R
  n7  (169)          D k b c  B A A B         |         A B B A  c b k D   xm8 B, xm7 A, xmb3 b, xmb1 c, xmsp/xmsn k
      (131 to 162)   xccp   rzp        sense resistors, n | p         rzn   xccn
      (99 to 126)    xcgp over xcfp   xcsn   rd   degeneration   rd   xcsp   xcfn under xcgn
  ps  (84)                     PMOS tap switches, p side | n side
  ns  (70)                     NMOS tap switches, p side | n side
      (4 to 62)      D D p n p n p n ... p n p n D D   feedback strings, links above and below
```

The heights are the rows' channel bottoms in um. The sense capacitors sit at 105 um and the feedback and lead capacitors at 105 and 120 um, on both sides.

Matched groups

| Group | Row | Arrangement | Centroid |
|---|---|---|---|
| input pair xm1/xm2 | n5 | B A A B / A B B A, 4 units of 4 x 12.5 um, dummies at both ends inside the ring | both on the axis |
| cascodes xmc1/xmc2, loads xm3/xm4, load cascodes xm3c/xm4c, second stage xm5/xm6, sinks xm7/xm8 | n4, p1, p2, p3, n7 | as the pair | both on the axis |
| loads and CMFB diodes xmps/xmpr, cascodes xmpsc/xmprc | p1, p2 | the diodes at both ends of the load rows | all on the axis |
| tail xmt1 (16 units), error tails xme0/xme1 (4 units each), bias reference xmb0 | n6 | one row about xmb0, one ring, one ground strap | all on the axis |
| error pair xmes/xmer | n8 | A B B A / A B B A | both on the axis |
| feedback strings, 3 sections each | array | p and n units alternate, 2 dummies at each end; the input section holds slots 10 and 13 of 22, the middle section 2, 4, 6, 8, 11, 15, 17, 19 and 21, the feedback section the rest | 0.8 um apart at most |

A differential pair runs B A A B on the left half and A B B A on the right, so the mirror image of each A unit is a B unit and both centroids sit on the axis. Each paired strap is drawn by one call: the p net runs at one height on the left and at the next on the right, its twin the other way round, and the two cross at the axis, the p net on metal3. Every pair row leaves 3 um at the axis for that crossing. The common-mode groups use A B B A on each side, so each of their nets is symmetric by itself.

Each string section's centroid lies at the array's centre. With 22 slots a string, a 9-unit and an 11-unit section cannot both be centred exactly, so the middle section sits at slot 11.44, the input section at 11.5 and the feedback section at 11.55 (slots from the left, 7.96 um apart). A string's links run on metal2 tracks above and below the array, one track per section and string, in an order mirrored about the middle of each group of tracks, so that a link and its twin have the same neighbours.

Supplies

Every row sits in its own guard ring, substrate taps for NMOS and an n-well with its taps for PMOS. The ring's bottom side is strapped along the whole row on metal1 to metal4 through continuous via arrays, and the metal4 strap (2 um) runs to the metal3 frames at both edges (vss at +-110 um, vdd at +-114 um, 3 um wide). Sources on the supply drop straight onto that strap. The largest current on one strap is n7's 380 uA (xm7, xm8, xmb1, xmb3): 150 um of 2 um metal4 is 3.5 Ohm, and fed from both ends with the current spread along it the drop across the row stays under 0.2 mV. The tail, error tails and bias reference share n6's strap, so the ground difference that moved the output common mode in the first drawing cannot arise.

Ports are on metal at the cell's edges: vdd and vss on the frames at the top, outp, outn, ibn and vcm on their columns at the top, hi, hib, srvp and srvn on columns outside the frames at the bottom, and the strings' ends inp, inn, fbp and fbn at the bottom.

## Gain cell layout

The first drawing of gain_cell used a row packer and a track allocator. Its faults, and those of the mirrored redraw, are below.

**Guard rings of unequal devices overlapped.** Abutting the 16 um tap switch against the 4 um servo switch gave Magic's "This layer can't abut or partially overlap between subcells" (4 errors, the first build with the switch rows). The kit generators put each device's ring on its fixed box, so only devices of equal height can share a ring edge. Devices of unequal height now sit 1 um apart with a strip of local interconnect bridging the rings, and each PMOS row lies in one drawn n-well.

**Lead-capacitor stack too close to the MIM.** The via stack that takes each top plate down to its track sat 0.75 um from the capacitor, and Magic flagged capm.11 (34 errors): metal3 of another net must stay 1.34 um from a MIM. The stack is now 1.8 um from the bottom plate, and the next capacitor keeps 2 um from it.

**Lead capacitor left floating.** LVS showed both 4.3 um capacitors' top plates alone on their own nets, because the metal4 stub ran at the track's height, 2.8 um above the row's centre and outside the 4.3 um plate. The stub now leaves the plate at its centre and turns to the track on metal4.

**String ends wired to the wrong side's capacitors.** The first bus took fbn to the n-side capacitors (LVS: "port fbn lacks 1 cap_mim_m3_1 bottom plate"). In the schematic each side's C_f and lead capacitor return to that side's own string end (cfp to fbn), so the bus now serves its own side, and its track spans both capacitors.

**Gate strap too close to the drain strips.** A 0.29 um metal1 strap drawn centred on the gate contact reached 0.13 um from the strips above it in a test cell (met1.2, 8 errors). The strap now stops at the contact's top edge.

**Odd finger counts left drains open.** With 9, 17 or 27 fingers the last strip is a drain, but the drain bar stopped one strip short, and LVS found five nfet_01v8 with one floating source or drain. The source and drain bars now end on the last strip of their own parity.

**The schematic's estimated wire loads stopped LVS.** cells/gain_cell.spice held eight cwire_* capacitors, and signoff's LVS refuses ideal elements ("the schematic holds ideal elements, which can't be drawn", first `signoff run signoff/gain_cell.toml`). With them gone, the same layout and configuration pass DRC, LVS, extraction, stab_cell and the fault (run on a copy of the schematic without them). The lines were deleted from the schematic, since the cell is drawn.

**gain_op cannot run on the extracted cell.** With the layout key in a scratch copy of signoff/readout.toml, gain_op at tt stopped on 720 errors such as "no such device or model name m.xdut.xgain.xst2pn...", because the extracted netlist renumbers the devices whose Vds, Vdsat and gds the bench reads. The headroom and tap-resistance rows of gain_cell need the schematic (or probes on nets), so that bench keeps gain_cell's schematic while the chain rows run on the layout.

**Every drawn finger is a transistor of its own in the chain.** Magic extracts each finger as a separate device, so the cell came out as 566 MOS against about 60 in the schematic, and the chain with both gain cells extracted took twice the time of the schematic chain (chain at tt: 162 s against 77 s). The large OTA devices are now drawn with 20 to 30 um fingers (the pair 20 x 10 um, still ABBA with dummies), and the cell extracts to 281 MOS. That saved about 20% of the chain's time (145 s against 186 s side by side at tt) and half of stab_cell's, with the chain gain moved by 0.011% (chain at tt, extracted). The rest of the chain holds about 620 MOS, 264 of them in trim_cell's decoder, so the chain now spends more time there than in gain_cell.

**A 30 um finger in the long tail broke the latch-up tap distance.** With the tail drawn as 17 fingers of 30 um, signoff's DRC failed LU.2 (n-diffusion more than 15 um from a substrate tap) at four strips in the middle of the device. The script's own check had passed, because Magic's default DRC style skips the latch-up rules. The tail is 20 fingers of 25.5 um, and the script now checks with the full style.

**The full DRC style before the GDS write broke the resistors.** With `drc style drc(full)` selected ahead of `gds write`, the GDS held 72 instead of 151 resistor-marker shapes, the extracted gain_cell had generic poly resistors, and the chain read 985.87 at tt. The script writes the GDS first and checks afterwards, and the written layers are the same as without the check.

**Supplies on thin tracks (first drawing).** The OTA's 0.63 mA came through one 0.4 x 190 um metal2 strap, about 60 Ohm and 38 mV, and 360 uA of sink current ran on the ground track between the CMFB's error tails xme0 and xme1 at the two ends of a row. On an RC extraction of that drawing the output common-mode error went from +17.7 to -127.7 mV and the tail node from 0.364 to 0.247 V (stab_cell's operating point at tt). The redraw straps every ring on metal1 to metal4 along its row and feeds it from frames at both edges, and puts the tail, error tails and bias reference in one row on one strap (see the floorplan). On the redraw the error moves by 3.8 to 4.6 mV over the three corners, and the least margin of the OTA's devices falls from 56 to 60 mV to 51 to 53 mV, on the loads (cell_op in `signoff run signoff/gain_cell_rc.toml` on commit a0709ef).

**Differential nets routed unalike (first drawing).** A track allocator chose each net's neighbours, so x1n had 190.7 fF against x1p's 175.1 fF and 7.95 fF to outn against x1p's 0.12 fF to outp. In the redraw each paired strap is one call that draws both halves as mirror images crossing at the axis. The largest difference of a listed pair is 1.23% (t1p against t1n), and x1's is 0.27% (pair_balance in `signoff run signoff/gain_cell.toml` on commit a0709ef).

**String sections in sequence (first drawing).** Each string's sections lay one after the other, so the input and feedback sections' centroids were 87.6 um apart and a 1%/mm gradient gave 0.09% of gain error. The sections now hold slots about the array's centre, 0.8 um apart at most (centroid in the same run).

**Strips beside the axis left open.** In the first mirrored rows the metal3 crossing of a pair strap sat 1 um from the axis, over the first strips of the two middle units, and Magic reported met2.2 where their vias met the crossing's pads. Every pair row now leaves 3 um at the axis.

**Sources left floating.** LVS found 254 nets against 45, most of them single strips at the rows' bottom edges: the list of terminals tied to the ring was searched for "tag role" as one element in a flat list, so no source reached its ring. The list is now read in pairs.

**A tap column shorted vdd to vss.** The middle tap t1p left the array at slot 10, inside the tap switches' rings, and its metal3 column crossed the metal3 of both rings' supply straps (LVS: "the ports vdd and vss are shorted"). The tap now steps out on metal3 below the switch rows and rises at x = -25 um, outside them.

**The Miller resistor's ground strap crossed its capacitor.** The metal4 strap of rzp's ring ran to the frame at 139 um, across xccp's top plate and bottom-plate contact, shorting zp and outp to vss. The ring is now strapped at the sense resistors' strap height, below the capacitor.

**Two resistor taps at one height.** dr and tail left the replica's resistor on metal2 at the same height, and both run to both sides, so they shorted (LVS: an unmatched net with xmcd's source and both resistor ends). The tail tap is 0.8 um higher.

**fbn crossed ap.** The bottom plates of C_f and the lead capacitor reach fbn's column on metal3, across ap's column (LVS: fbn with an extra gate and switch terminals). ap's column moved outside fbn's.

**Staggered gate contacts.** Below 0.26 um of length the kit's generator alternates the gate contacts of a multi-finger device between top and bottom, so the gate bar over the top missed half the fingers. The 0.15 um switches are drawn one finger a unit.

**String links unbalanced.** With the link tracks in the order of the sections, each n link lay one track beyond its p twin and had other neighbours, and the links differed by 8 to 13% (pair_balance). Mirroring the track order about the middle of each group balanced t1 and t2 (1.2% and 0.5%), but a link and its twin still differ in stub length, and the 5 to 8 fF links differ by up to 30%. They are left out of the pair list, which says why.

**Loop margin lost to the drawn sense node.** With the redraw the common-mode loop at 0 dB read 56.5 deg at ff_hot against 57.75 deg on the first drawing (stab_cell). The sense node cms carries 112 fF of wiring against 63 fF before, which took the sense capacitors' divider from 0.64 to 0.50 at high frequency. The sense capacitors went from 55 to 98 fF (7 x 7 um), and the margin to 60.3 deg (stab_cell at ff_hot with only the sense capacitors changed).

**C_f sized on an estimate.** C_f was 400 fF from R_f C_f = R_in C_sum with a 10 fF estimate of the summing node's wiring. The drawn summing node carries 117 fF, beside the pair's 423 fF of gate and about 100 fF of switch drains at tt (operating point of stab_cell's deck on the schematic), so C_f is now 660 fF (18 x 18 um) and the 0 dB divider is compensated. The lead capacitor, 91 fF, stays above R_in C_sum / R_f = 64 fF as the string's distributed capacitance asks. pm_gain_cell read 59.1 deg at ff_hot, 67.7 at tt and 72.3 at ss_cold (stab_cell on commit c7d7c86), and with the resized CMFB diodes and loads 62.8, 71.6 and 74.6 deg (`signoff run signoff/gain_cell.toml` on commit a0709ef).

**The model's fit refused the compensated cell.** With C_f at 660 fF, gain_cell at 0 dB became a single pole at 1/(2 pi R_f C_f), 4.37 MHz at tt, with its 0.9 point at 2.117 MHz, 2.0652 times lower, a hair beyond a single pole's 2.0647. No second-order low pass passes through both points, so every model row of the first clean-clone run after the change had no value. The model bench now takes a cell within 2% beyond a single pole as poles at its -3 dB frequency and 100 times higher, and the model rows read 0.10 to 3.3% at tt (`signoff sim signoff/readout.toml model --corner tt` on commit e985cfa with that change).

**The RC operating point took four minutes.** Magic's RC extraction splits the redrawn cell into 71,920 wire pieces, 60,858 of them on vss, and ngspice reached the operating point only after its dynamic gmin stepping failed and true gmin stepping ran, in four minutes (cell_op at tt on commit cef1423). The wire-resistance run now starts from the shorted run's node voltages (.nodeset) and converges in 19 s to the same solution.

## Crossed corners

Each block's shortest benches were run once, outside CI, at the crossings that the specification's ranges allow (`make crossed JOBS=7` on commit 35331c4, gain_cell extracted, 20 minutes on 8 cores). The table gives the worst figure of each row at each crossing; bold marks a miss.

| Row (limit) | ff 1.6 V 85 C | ss 1.95 V -20 C | sf 1.6 V -20 C | sf 1.95 V 85 C | sf 1.6 V 85 C | fs 1.6 V -20 C | fs 1.95 V 85 C | fs 1.6 V 85 C | ss 1.6 V -20 C, R and C low | ff 1.95 V 85 C, R and C high |
|---|---|---|---|---|---|---|---|---|---|---|
| pm_input (at least 55) | 76.5 | 68.0 | 75.3 | 77.6 | 79.6 | 68.5 | 72.0 | 73.0 | 72.0 | 68.6 |
| pm_gain (at least 55) | 67.3 | 69.0 | 71.6 | 69.1 | 68.3 | 67.3 | 65.3 | 64.6 | 63.0 | 73.4 |
| pm_cmfb (at least 55) | 63.2 | 68.9 | 69.0 | 66.6 | 66.1 | 65.3 | 60.3 | 58.7 | 62.6 | 68.7 |
| headroom_input (at least 50) | **-6.62** | 64.2 | **31.6** | 63.7 | **25.5** | 59.3 | **-8.47** | **-23.9** | 57.7 | 60.7 |
| headroom_gain (at least 50) | **-1.26** | 102.2 | 68.0 | 113.6 | **44.1** | 56.2 | 84.9 | **-28.0** | 65.1 | 103.8 |
| headroom_output (at least 0.95) | 0.988 | 0.992 | 0.985 | 0.992 | 0.987 | 0.985 | 0.992 | 0.986 | 0.952 | 0.996 |
| ron_taps (at most 1000) | 241.1 | 191.6 | 496.0 | 126.4 | 339.2 | 504.3 | 148.4 | 305.5 | 759.4 | 111.8 |
| servo_range (at most 20) | 3.68 | 2.91 | 3.12 | 2.95 | 3.24 | 3.2 | 2.99 | 3.76 | 3.4 | 2.96 |
| startup (at most 50) | 0.00516 | 0.00375 | 0.0151 | 0.00354 | 0.00796 | 0.00565 | 0.00324 | 0.00585 | 0.00763 | 0.00463 |
| startup_servo (at most 50) | 17.6 | 11.7 | 13.2 | 19.3 | 19.3 | 11.4 | 17.3 | 15.5 | 10.7 | 20.7 |
| startup_offset (at most 20) | 0.579 | 0.643 | 0.733 | 0.606 | 0.662 | 0.724 | 0.492 | 0.428 | 0.726 | 0.54 |
| pm_servo (at least 55) | 90.7 | 90.5 | **no crossing** | 90.7 | 90.7 | 90.5 | 90.7 | 90.7 | 90.5 | 90.7 |
| servo_leakage (at least 10) | 21.1 | 57.5 | 63.7 | 21.1 | 19.6 | 67.4 | 19.1 | 17.0 | 65.7 | 22.6 |
| loop_gain (at least 300) | 671.0 | 1098 | 870.5 | 908.6 | 763.4 | 965.2 | 529.9 | 495.8 | 885.8 | 769.4 |
| loop_gain_input (at least 300) | 397.9 | 658.9 | 510.2 | 519.0 | 420.1 | 593.1 | 313.7 | 305.2 | 593.1 | 423.1 |
| startup_input (at most 10) | 0.000834 | 0.00428 | 0.00333 | 0.00172 | 0.00105 | 0.000499 | 0.000267 | 0.000271 | 0.00105 | 0.00368 |

The input cell lost headroom at 1.6 V and 85 C in its fixed cascode-bias leg (xmpb) and in the diode-side load cascode, and at sf and 1.6 V in its pair cascodes. The gain cells lost it at fs and ff, 1.6 V and 85 C, in trim_cell's cascode-bias source. The servo's common-mode loop showed no crossing at sf, 1.6 V, -20 C, because it railed in boost at code 00. Each is mended at its cause (the input cell's, gain cells' and offset servo's entries above).

The same benches, with the chain added, were run again on the mended design (`make crossed JOBS=7` on commit 812bb5d, gain_cell extracted, 16 minutes on 8 cores). Every row is met at every crossing. The table gives the worst figure of each row at each crossing. The least margins are the output stage's follower gain at ss with low resistors and capacitors (0.952 against 0.95, as the output stage's entry explains), the input cell's loop gain at fs, 1.6 V, 85 C (324 against 300) and the CMFB margin at the same corner (59.3 deg).

| Row (limit) | ff 1.6 V 85 C | ss 1.95 V -20 C | sf 1.6 V -20 C | sf 1.95 V 85 C | sf 1.6 V 85 C | fs 1.6 V -20 C | fs 1.95 V 85 C | fs 1.6 V 85 C | ss 1.6 V -20 C, R and C low | ff 1.95 V 85 C, R and C high |
|---|---|---|---|---|---|---|---|---|---|---|
| chain (between 961.6 and 1041.6) | 997.5 | 1001.2 | 998.5 | 1001.2 | 998.3 | 998.2 | 997.9 | 994.6 | 997.5 | 1000.0 |
| plateau (at most 0.1) | 0.0584 | 0.0511 | 0.0412 | 0.0577 | 0.0582 | 0.0406 | 0.0594 | 0.0671 | 0.045 | 0.0816 |
| pm_input (at least 55) | 66.25 | 62.04 | 67.69 | 68.06 | 69.03 | 61.95 | 62.85 | 63.3 | 61.03 | 66.31 |
| pm_gain (at least 55) | 67.49 | 69.29 | 71.78 | 69.25 | 68.47 | 67.5 | 65.47 | 64.72 | 63.11 | 73.67 |
| pm_cmfb (at least 55) | 63.7 | 69.77 | 69.71 | 67.29 | 66.64 | 66.11 | 61.08 | 59.34 | 63.54 | 68.83 |
| headroom_input (at least 50) | 62.47 | 75.08 | 63.85 | 76.06 | 65.14 | 61.61 | 58.24 | 58.43 | 69.54 | 66.52 |
| headroom_gain (at least 50) | 98.48 | 101.5 | 69.99 | 113 | 83.2 | 59.59 | 83.81 | 80.05 | 68.32 | 102.8 |
| headroom_output (at least 0.95) | 0.9877 | 0.9918 | 0.9849 | 0.9923 | 0.987 | 0.985 | 0.9917 | 0.9861 | 0.9521 | 0.996 |
| ron_taps (at most 1000) | 239.9 | 190.8 | 496.1 | 125.9 | 338.5 | 498.3 | 146.6 | 294.7 | 756.2 | 110.8 |
| servo_range (at most 20) | 3.775 | 2.976 | 3.201 | 3.056 | 3.367 | 3.279 | 3.079 | 3.845 | 3.487 | 3.061 |
| startup (at most 50) | 0.007091 | 0.005632 | 0.02469 | 0.005059 | 0.009748 | 0.007303 | 0.003933 | 0.006532 | 0.009628 | 0.005737 |
| startup_servo (at most 50) | 20.57 | 12.72 | 13.85 | 22.5 | 23.12 | 11.78 | 19.62 | 17.14 | 11.03 | 23.46 |
| startup_offset (at most 20) | 2.665 | 1.175 | 4.071 | 1.297 | 2.963 | 2.663 | 1.114 | 2.219 | 2.512 | 2.083 |
| pm_servo (at least 55) | 90.77 | 90.61 | 90.62 | 90.76 | 90.74 | 90.62 | 90.76 | 90.75 | 90.57 | 90.82 |
| servo_leakage (at least 10) | 19.02 | 53.5 | 55.82 | 18.8 | 17.75 | 57.91 | 19.35 | 17.19 | 56.44 | 20.04 |
| loop_gain (at least 300) | 652.6 | 1084 | 828.7 | 882.2 | 726.5 | 948.5 | 534 | 497.6 | 851.6 | 755.6 |
| loop_gain_input (at least 300) | 395.9 | 616.6 | 507.3 | 496 | 426.8 | 539.4 | 338.1 | 323.9 | 551.1 | 422.1 |
| startup_input (at most 10) | 0.0004373 | 0.0003007 | 0.0001322 | 0.0002563 | 0.0006696 | 0.0003381 | 0.0005051 | 0.0003002 | 0.0002106 | 0.0002399 |

The follower's rest level was then made to track its sink (the output stage's entries), and out_op was run alone at the crossings that bear on it, before and after the change, with the reference current at 9 and 11 uA as well (signoff sim of out_op at each corner of corners/crossed.toml, on commit 2758545 before and c06a623 after; the ibias crossings are `make crossed`'s second run). The least ratio is now 0.965, at the low-resistor crossing with 9 uA.

| Crossing | follower gain at the peak over rest, before | after | follower rest level after (V) |
|---|---|---|---|
| tt | 0.9903 | 0.9896 | 0.436 |
| ss_cold | 0.9923 | 0.9890 | 0.412 |
| ff_hot | 0.9818 | 0.9877 | 0.444 |
| ss 1.6 V -20 C, R and C low | 0.9521 | 0.9747 | 0.364 |
| same, ibias 9 uA | **0.9097** | 0.9654 | 0.344 |
| same, ibias 11 uA | 0.9715 | 0.9805 | 0.383 |
| tt, ibias 9 uA | 0.9845 | 0.9864 | 0.410 |
| tt, ibias 11 uA | 0.9934 | 0.9918 | 0.461 |
| fs 1.6 V 85 C | 0.9861 | 0.9887 | 0.450 |

## Behavioural model

**The first cells deck printed a gain with no value.** `let value = r3[0]` indexed a scalar after a one-point `ac lin 1`, and the bench's figure reader refused the blank value, so the bench exited 1. The deck reads the scalar itself.

**The model reads 0.4% below the transistor chain.** The model gave 995.88 against 1000.07 at tt and 994.24 against 998.29 at ss_cold (model bench). The transistor chain's own AC midband at 100 kHz was 996.19, so the gap lay between the AC gain and the held samples of the transistor chain. The cause is the sampling switch's pedestal, which the model's ideal switch lacked: the held sample carries -5.33 mV at a follower level of 0.636 V and -7.07 mV at 0.245 V (output_block at tt), a slope of +0.44%, so holding raises the differential gain by that much. The view now carries the pedestal (next entries).

**The stretch row model_flicker reads 1.46.** The 10 ms record at tt gives 26.50 mV with white noise alone and 38.58 mV with 1/f noise of 1 MHz corner (model_record in the CI run of bb8ff2d; 1.47 with the earlier first-order model). Subtracting adjacent 500 ns phases passes the band near 1 MHz and its odd harmonics, where a 1 MHz corner puts as much 1/f noise as white noise, so only the flicker well below the chop rate cancels. The figure is set by the demodulator's averaging window (five samples of each phase, and one phase less the next), not by the chain.

**The model had no slew aid, and then kept its current off R_z.** Without the aid the model's servo slewed at the gm1 tail alone, 1.1 mV/us at the output, and 3 V of output offset after a gain change took milliseconds (a model record under readout_ctrl at tt). The servo deck now measures the integrator's slope in boost with no feedback at four averaged inputs (0.08 to 0.3 V), and model_bench fits the aid's law to it: about 97 nA in the model's differential current beyond a 71 mV threshold at tt. The aid drives intp and intn, which sit above R_z, so its current also drops across R_z. With that drop left out the model gave about 8 mV at the end of a 4096-cycle boost after the gain change 00 to 11 at tt, and with it 23.7 mV, because the drop reverses when the aid turns off near its threshold (model records of settle.sp at tt, parameters from the blocks of the CI run on 4c3b77f).

**A 4096-cycle boost was short after a gain change.** With C_int doubled for the plateau, the boost loop crosses near 2 kHz (a 77 us time constant at tt), and the aid stops near 71 mV of averaged offset. A 4096-cycle boost then left 23.7 mV at tt (00 to 11), 12.3 mV at ff_hot and 35.9 mV at ss_cold (11 to 00), and at ss_cold the offset was still above 5 mV 919 us after the change 00 to 11 (model records of settle.sp under readout_ctrl at the three corners, parameters from the CI run on 4c3b77f). Held in boost, the offset stays within 5 mV after 327 and 268 us at tt, 528 and 414 us at ss_cold and 260 and 212 us at ff_hot (00 to 11 and 11 to 00, the same records with a 16384-cycle boost). BOOST_CYCLES is now 16384 (819 us). Under it the settle_model bench reads 327, 529 and 260 us for the change 00 to 11 at tt, ss_cold and ff_hot, a margin of at least 1.55, and at most 0.36 mV at the end of boost. Raising gm1's boost tail so that the loop crosses near 5 kHz again was the other fix, and it would have meant the whole servo's benches again at every corner and crossing, while the longer count costs only gain-change time, which no row limits.

**d_cosim counted two clock edges a cycle.** An adc_bridge with in_low below in_high passes each slow edge through X, and Verilog counts both 1 to X and X to 0 as a falling edge, so the 4096-cycle boost lasted 2048 cycles (103.4 us, the first record under readout_ctrl). The bridges use one threshold at vdd/2.

**A clock from ngspice cost ten times the record.** With the clock as a pulse source through a bridge, 1 ms of the gain-change record took 46 s; without the controller, the clock's edges alone took 13 s and no clock 1.35 s (scratch copies of settle.sp at tt). The wrapper runs the 20 MHz clock inside Icarus, 4.4 s a ms, and the record has no sampler, so its offset is read on the follower outputs every 50 ns.

**Icarus runs ahead of a rejected time step.** d_cosim cannot take back a step, so when ngspice rejects one after Icarus has advanced, the shim prints a time reversal. In the gain-change record this happens once, 22 ns after a gain change. The requests change only at the two gain changes, so the controller's state stays valid, and the bench accepts such gaps shorter than a clock period and prints how many it saw.

**The clocked gain-change transient did not finish in two hours.** The settle bench with the sampler clocked and 1 ns steps had not finished its 220 us record of a 4096-cycle boost when the bench's 120-minute time-out stopped it (make settle on 4c3b77f at tt, whose cells are the present ones). With the sampler held closed and 5 ns steps, 20 us took 2 minutes, and the 830 us record under the 16384-cycle boost took 51 minutes (make settle on 5567b18, gain_cell extracted). The transistors follow the model: 26.3 mV 204.8 us after the change, where the model gave 23.7 mV at the end of a 4096-cycle boost, within 5 mV from 340 us (327 us on the model), and 0.46 mV at the end of the 16384-cycle boost (0.03 mV on the model).

**The per-period gain of a noisy record spreads more than S1 estimated.** S1 put a chop period's gain error near 5% with 30 mV on a sample, which needs about 1100 periods for 0.15%. On the model at tt with 16.35 nV/rtHz a period reads 7.9 to 8.5%, because held samples 50 ns apart are correlated (0.46 one sample apart, 0.21 two apart) through the chain's 7 to 14 MHz poles. The noisy trim's trials run 3000 periods, for a standard error of about 0.14% (trim_noise at tt).

**Long clocked model records were too slow for CI.** The sampler's clock edges took three quarters of model/record.sp's time, 18 s a ms. Long records hold the sampler closed and print the follower where the switch would open, with steps of at most 5 ns, 4.2 s a ms (since the cells became second order, steps of at most 10 ns and about 14 s a ms, with a noisy 0.9 ms trial within 3e-4 of the clocked record in the unit test). A sample then differs from the clocked record's by about 0.5 mV rms, against some 40 mV of noise, and with 50 ns steps the difference was 1.6 mV rms with 17 mV outliers (the two decks on the same seeded noise at tt; trim_noise's unit test holds the gain of a 0.3 ms record to the clocked one within 3e-4). model_flicker read 1.4667 unclocked against 1.4666 clocked with the first-order model (model_record at tt).

**The model's parameters came from the whole chain and from the design.** Each cell's gain and pole were read at its ports inside one AC of the whole transistor chain, so their product was the chain's own 100 kHz gain, and the servo's tap transresistance (100 and 55 kOhm), R_z (the averager's time constant over C_int) and C_int (a copied array of units) were nominal. Every model bench also read these from a disk cache that an earlier bench of the run had written. Each model bench now simulates each block on its own bench at the corner, in its own folder: input_cell into gain_cell at 20 dB, gain_cell at both settings into trim_cell and the output stage, trim_cell at both settings and both ends of the trim into the output stage, the follower and sampler into 1 pF, and the servo. The tap transresistance is an AC current into the taps (99.83 and 54.94 kOhm at tt), C_int the servo's own plate units as the corner's netlist holds them, and R_z and gm1 the real and imaginary parts of the integrator's response at 500 Hz (334.4 kOhm at tt). The block decks and the servo take about 50 s at a corner, and 25 s more where the servo's slew aid is measured for the gain change (CI run of bb8ff2d).

**ngspice's switch element is open in AC.** The first AC of the chain bench on the model view read 8.85 at 60 dB against 996 on the transistors, while its transient gain was right. The view's sampler was an sw element, which AC analysis takes as open whatever its control, so only the pedestal source's coupling reached the hold capacitors. The switch is now a conductance that steps smoothly over 10 mV about vdd/2, in a second Verilog-A module (readout_sampler) with the pedestal's source, which costs a quarter less than the same law in B sources (a 1 ms record held in track, 14 s against 18.5 s).

**Single-pole cells gave the model two thirds of the bandwidth.** With each cell a single pole at its -3 dB frequency, the model's chain had 5.16 MHz against 8.03 MHz on the transistors at tt (model bench), because the cells peak slightly before they fall, which a single pole cannot follow. Each cell is now a second-order low pass whose natural frequency and quality factor are fitted at the frequencies where its block bench falls to 0.9 and to 0.707 of its midband gain (q from 0.40 to 0.85 at tt). The bandwidths then agree within 2.7% at ss_cold and 2.5% at ff_hot (6.41 against 6.59 MHz at ss_cold, model bench on commit 527dce0).

**The view's pedestal followed the clock's edge rate.** With the pedestal source scaled by clk itself, part of the coupling landed while the smooth switch was still closing, so the held gain read 1005.6 with the harness's kit-inverter clock and 1002.9 with the model deck's 2 ns edges, against 1001.1 from the blocks' product and the measured slope (model chain records at tt). The source now steps as clk crosses vdd/4, where the switch is already open, and the model reads 1001.1. model_gain then reads 0.11% at tt, 0.31% at ss_cold and 0.07% at ff_hot, and the 40 and 20 dB gains agree within 0.1% (model bench at the three corners on commit 527dce0).

**Long records held in track lost the pedestal.** The noisy trim trials hold the sampler closed, so they read the follower without the pedestal's +0.44%, and the plus search kept a code that read 999.77 with noise and 1004.29 on the clocked record without noise (model_record at tt). Records held in track now scale their samples by the pedestal's slope, and the unit test holds such a trial with a +0.5% pedestal to the clocked record within 3e-4.

**A ddt scaled by a varying term stopped the solver.** The first second-order cells wrote ddt(V(x)) divided by the cell's natural frequency, which follows the gain code, and the averager's ddt by a time constant that follows boost. OpenVAF turns each such product into an implicit equation, and the 10 ms record with gm1's loads 5% apart stopped at the first full-scale chop edge with a time step of 1e-21 s (model_record at tt). Every ddt now has a constant coefficient, and the varying rates multiply the other terms.

**The model's servo at codes 00, 01 and 10 was code 11 scaled by the design rule.** The model scaled gm1 and its tail at the other codes by the ratio of the servo's loop gains, 18.2 at code 00, where the transistors give 16.2 for gm1 and 22.8 for the tail (servo_block at ss_cold, an independent reading), so the model's high-pass corner at code 00 was about 18% above the transistors'. The servo's bench now measures the tail and gm1 at every code in both modes, and row model_highpass_codes holds the corner at codes 00, 01 and 10 within 10% (5.0% at ss_cold, model bench).

## Column controller

**The product bench ran a 24-cycle boost.** rtl/tb_readout_ctrl.sv declares BOOST_CYCLES = 24 for its short case, and rtl/run_logic.py passed no value to its product run, so the bench that was to hold the product's count ran at 24, and the reset test ran at its own default of 4096. run_logic.py now reads BOOST_CYCLES from rtl/readout_ctrl.sv, passes it to the product run, and fails when a bench reports another count; the reset test takes the design's own parameter (16384 cycles, 33178 checks, failures = 0 and unknown_outputs = 0, make logic).

**The bench's first reset check saw every output unknown at 7 ns.** rst_n was declared with an initial 0, which gives Icarus no falling edge, so the asynchronous reset acted only at the first clock edge. The bench and the reset test now start rst_n unknown and drive it low at 1 ns, as a power-up reset does.

**The first flow run used all eight cores.** ORFS passes NUM_CORES, which defaults to nproc, to openroad -threads, and the run took 7 minutes of user CPU. flow/config.mk sets NUM_CORES = 1 and turns off timing- and routability-driven global placement, which a block of about 250 instances does not need.

**The flow's metrics give only the worst slack over both corners.** This OpenROAD's report_worst_slack has no corner option, so a POST_FINAL_REPORT_TCL hook writes each corner's setup and hold slack with find_timing_paths on the final extracted design, and flow/run_flow.py reads that report.
