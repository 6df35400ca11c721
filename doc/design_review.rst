Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each
finding below was shown by hand calculation at its failing case and the plan was fixed. The last column
names the bench or row that covers the finding; where that part is not built yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS LVT input pair in ota_se at 1.6 V, slow, -20 C needs Vgs of 0.71 to 0.76 V, so with the
       input at 0.9 V its tail is in triode.
     - blocks
     - NMOS LVT input pair, about 0.18 V left for the tail.
     - input_op headroom table (row ``headroom_input``, ss_cold); chain at ss_cold.
   * - R2
     - Servo reach of +/-5 mV at the input against a 3-sigma input offset of 5.5 to 7 mV: 30 seeds miss
       with 50 to 60% probability.
     - misses yield_offset
     - ota_se offset sigma of 1.2 mV or less; injection of +/-8 uA a side (+/-16 mV at the input).
     - yield_offset at 30 seeds; servo_range with +/-12 mV at the input (row ``servo_range``).
   * - R3
     - gm1 (linear range +/-40 mV) saw the full chopped signal and integrated its sign, leaving 60 to
       260 mV of output offset.
     - blocks
     - RC averager ahead of gm1; the model's gm1 follows a tanh law.
     - servo_signal (row ``servo_signal``); a 10 ms model record with a full-scale chopped step and
       gm1's loads 5% apart (row ``servo_mismatch``, model_record).
   * - R4
     - K changes 18 times with the gain code, so a short boost leaves 22 to 106 mV at the reset gain.
     - blocks the reset and gain-change sequences
     - gm1's tail scaled with the gain code; boost count from the boost loop's settling (16384
       cycles, see I4).
     - ac prints the high-pass corner at all four codes (row ``highpass_codes``); the gain changes 00
       to 11 and 11 to 00 on the model under readout_ctrl (rows ``settle_model`` and
       ``boost_margin``).
   * - R5
     - At 0 dB the OTA input sees 27.5 kOhm and 50 to 100 fF, a pole near the loop crossover: 25 to
       39 deg of margin.
     - misses pm_gain
     - Feedback capacitor switched with t2, R_f C_f = R_in C_sum.
     - pm_gain at both settings of both cells, string in segments. Extracted gain_cell not drawn yet.
   * - R6
     - The input cell's common-mode loop is a follower through R2 into the OTA's input capacitance:
       30 to 34 deg.
     - misses pm_input
     - C2 of about 0.6 pF across each R2.
     - pm_input, which prints the differential and the common-mode loop.
   * - R7
     - Tap switches carried the servo current near threshold: 17 kOhm and 1.3 uA at most.
     - misses yield_offset
     - Servo current through its own switch in series with gm2; tap switches carry nothing.
     - gain_op prints the largest tap-switch R_on (row ``ron_taps``, ss_cold); servo_range.
   * - R8
     - The follower's output sat at 0.29 to 0.36 V at ss_cold, so a -0.2 V peak put its sink in
       triode.
     - misses thd
     - Follower with body tied to source; trim_cell's output CM from a replica follower.
     - thd at ss_cold; out_op prints the sink's headroom at the negative peak (row ``headroom_output``).
   * - R9
     - A 2 nA tail gave f_hp of 3.5 to 3.75 kHz, 25% from the limit before spread.
     - margin at risk
     - Tail of about 0.4 nA a side at 60 dB.
     - highpass at three corners; ``make crossed`` outside CI.
   * - R10
     - The trim procedure accepted garbled but finite records and ran to code 0 or 15 silently.
     - misses the trim requirement
     - Refuse swapped phases, spread over 2% of the step, gain outside 850 to 1150; raise when the final
       gain is more than one step from 1000.
     - tests/test_measure.py and tests/test_trim.py, each case of R10 and a clean record.
   * - R11
     - 1 kOhm units at w = 2 um give an input_cell gain sigma of 0.6%, 4.0% pre-trim at 3 sigma.
     - margin at risk
     - Units at w of 6 um or more.
     - yield_gain at 30 seeds with gain_sigma printed.
   * - R12
     - 60 MHz of ota_se GBW gave 6 MHz, not 8, and the cascade came to 3.6 MHz at ss_cold.
     - margin at risk
     - ota_se GBW of 80 to 100 MHz with C2; the cascade restated per stage.
     - bandwidth at three corners.

Second reading
--------------

A second reading of the plan raised three cases. Each was checked with the shortest simulation that
shows it, or is listed where its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - Failing case
     - Fix
     - Covered by
   * - S1
     - With 14 nV/rtHz over 5 MHz, each held sample carries about 30 mV rms on a 400 mV step, so a 2%
       spread test on raw samples refuses a healthy part, and five samples leave 5% rms of gain error.
     - The measurement averages each of the five sample positions over every chop period of the record
       and applies the spread test to those averages.
     - tests/test_measure.py (2000 noisy periods); the trim search on the model with the input noise
       of .noise and the source's own, 3000 periods a trial (rows ``trim_noise_plus`` and
       ``trim_noise_minus``, tt).
   * - S2
     - After a gain change from 00 to 11 with a 4 mV input offset, C_int must move about 190 mV, and at
       boost's current limit it moves 27 mV in 205 us.
     - In boost mode the servo adds a slew aid: a second pair on the averaged output passes up to 70 nA
       a side into C_int beyond about 40 mV of averaged offset, and adds no gm near balance. C_int
       moves 200 mV in 49 us at tt and 76 us at ss_cold (servo_block bench).
     - settle bench (``make settle``): gain 00 to 11 with 4 mV of input offset and a full-scale
       chopped step under the 16384-cycle boost, on transistors at tt with gain_cell extracted, run
       once outside CI on commit 5567b18: 0.46 mV of output offset at the end of boost and 0.90 mV 10 us
       later, against 20 mV. The model (rows ``settle_model`` and ``boost_margin``) gives 0.03 mV there.
   * - S3
     - Powered up at code 00 from discharged nodes at 1.6 V, slow, -20 C, the differential cells can
       latch with both outputs low.
     - Every first-stage load current of ota_fd comes from its CMFB, so the loads are off while the
       outputs are low and the input pair's tail pulls the first stage down, which turns the second
       stage on.
     - startup bench: the whole chain powered by a 10 us ramp from discharged nodes at code 00, its
       cells' output common modes compared after 1 ms with the operating point, at three corners (row
       ``startup``). The integrator's own start-up is case A3 of the third reading.

Third reading
-------------

A third reading looked at the landed chain's netlists and at runs beyond its three corners. Each case
was shown by a run or by the netlist's values, and each was mended at its cause. Cases I1 to I3 come
from an independent reading of the two changes that touched the plan (the servo's current levels and
start-up aid, and the input cell's cascoded load); it had no part in either change. Cases X1 to X3
are what the crossed corners found (doc/design_notes.md, "Crossed corners"). Cases I4 to I8 come from a
second independent reading, of the halved servo corner that the plateau row's third attempt brought
(doc/attempts/plateau.md); that reading ran no simulation, and its figures are estimates by hand.
Figures name the bench and corner that made them; the rows are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At ff_hot the 20 dB loop gain was 32 in gain_cell, 61 in trim_cell and 60 (35.6 dB) in the input
       cell, so the untrimmed chain read 953.4, and at fs, 1.6 V, 85 C ota_fd's loads kept 286 mV of Vds.
     - blocks ``chain``
     - Cascoded first-stage loads in ota_fd and ota_se, each with a fixed cascode bias; ota_fd's second
       stage at L = 1 um and a 120 kOhm CM sense; ota_se's second stage at 400 uA. Least 10 kHz loop
       gain: 506 in the gain cells (stab_gain, fs, 1.6 V, 85 C), 304 in the input cell (stab_input,
       same corner).
     - rows ``loop_gain`` and ``loop_gain_input``; ``chain`` at three corners.
   * - A2
     - Magic's res_high_po generators draw only the kit's widths, and the MIM generator stops at 30 x 30 um,
       while the cells used 1, 2 and 6 um resistors and larger capacitors.
     - blocks the layout
     - Every res_high_po at 0.35, 0.69, 1.41, 2.85 or 5.73 um, every MIM an array of units of at most
       30 x 30 um, in the schematics too.
     - LVS of the drawn gain_cell (signoff/gain_cell.toml); the other cells by their netlists.
   * - A3
     - The integrator's common mode was charged by the gm1 tail alone: about 24 ms from a discharged
       start at code 11, 7 ms in boost.
     - blocks power-up at 60 dB
     - A common-mode slew aid, on only in boost, charges both plates by up to 260 nA until the common
       mode is within a few mV of its operating point; no new pin.
     - rows ``startup_servo`` and ``startup_offset`` (startup bench, codes 00 and 11, 4 mV of input offset).
   * - A4
     - ota_se's cascode bias copied the load current, so it had a zero-current state: forced off with the
       supply up, it left the outputs 87 mV off after 30 us at ss_cold (13.6 ms to escape).
     - blocks start-up
     - Both cascode gates on fixed legs from the reference.
     - row ``startup_input`` (ramp and forced-off cases).
   * - A5
     - At ff_hot +14 mV at the input gave 49 mV at the output and +16 mV saturated the servo.
     - erodes ``yield_offset``
     - gm2's degeneration from 2 x 79 to 2 x 45 kOhm and its tails from 4 to 6 uA, C_int from 20 to
       30 pF a side to keep the corner.
     - row ``servo_range`` at +/-16 mV.
   * - A6
     - A +1.2% midband bump near 100 kHz, where mismatch_ac reads the gain.
     - margin at risk
     - Cause: gm1's drain-gate transcapacitance, which R_z turns into loop gain at -180 deg. A 10 fF
       MIM from each averager output to the far integrator node cancels it. The response is flat
       within 0.1% from 34 to 407 kHz at every corner that was run (ac), so the read at 100 kHz stays.
     - ac (``flat_lo_khz``, ``flat_hi_khz``); ``yield_gain``.
   * - A7
     - At 1.6 V, 85 C with fast PMOS an LVT mirror of the servo leaked 0.51 nA against 0.41 nA in each
       gm1 device, and servo_range gave 292 mV.
     - blocks the servo
     - Code legs summed into a diode at ten gm1 tails, a common-mode amplifier at ten tails, its mirror
       at w/l = 1/20. Least current over leakage 17 at fs, 1.6 V, 85 C (servo_block).
     - row ``servo_leakage``.
   * - A8
     - gain_cell's tail and CM error tail left saturation in the chain at 1.6 V, slow, -20 C with the
       input common mode 0.1 V low, while gain_op drove gain_cell alone.
     - misses ``headroom_gain``
     - gain_op reads both gain cells in the whole chain at vdd/2 +/- 0.1 V and every gain code; ota_fd's
       pair is wider (weak inversion) and its mirrors at L = 2 um.
     - row ``headroom_gain``; ``headroom_input`` reads the input cell in the whole chain too.
   * - A9
     - headroom_gain passed by 1.5 mV and thd drove 0.787 Vpp at ss_cold.
     - margin at risk
     - Wider CM error tails (least gain-cell margin 66 mV at ss_cold, gain_op); thd input raised by 2.5%.
     - ``headroom_gain``; the thd bench drives 2.5% more input, and row ``thd_swing`` holds its swing to 0.8 Vpp.
   * - A10
     - The held output crept by 0.75% from the third to the eighth sample at ff_hot.
     - margin at risk
     - Cause: the servo's current into the taps (flat within 0.03% with the servo cut off); gone with
       the reworked servo. The servo's own high-pass droop then still tilted the last five samples by
       about 0.1% of the step, until C_int was doubled to 60 pF a side (third attempt, cases I4 to I8).
     - row ``plateau``; doc/attempts/plateau.md.
   * - I1
     - The servo's common-mode slew aid turns off about 6 mV below balance, inside the common-mode
       loop's own mismatch (about 9 mV sigma), so in about one part in four it stays on through boost
       and its 12% mirror mismatch puts about 5 mV on the output at code 11.
     - margin at risk
     - None: with boost held at code 11 the 30 seeds at ss_cold give 0.06 to 2.97 mV of output offset,
       against 0.01 to 2.88 mV without boost in the same seeds (mismatch_op at boosted=1, signoff sim at
       ss_cold), so the aid's mirror adds at most about 0.1 mV.
     - row ``yield_offset_boost``.
   * - I2
     - ota_se's cascode-bias diode (0.78/1 um) set the load mirror's Vsd with 12 mV of threshold sigma
       against 7 mV of headroom margin.
     - margin at risk
     - A stack of four 4/1 um units, 16 um2 of gate; least margin 58 mV (input_op, ss_cold). Case X1
       later re-split the stack as four 4.25/0.7 units (11.9 um2, about 16% more Vsd spread).
     - ``headroom_input`` (corners, not mismatch).
   * - I3
     - Two instances of servo_core were both named xmrd.
     - margin at risk
     - The slew aid's diode renamed xmur.
     - the netlist.
   * - X1
     - The input cell left saturation at the crossed corners: the cascode-bias source at 1.6 V and 85 C
       (-23.9 mV at fs), the diode-side load cascode at fs and 85 C (-8.5 mV), the pair cascode at sf
       and 1.6 V (25.5 mV).
     - blocks the supply and temperature range
     - Cascode-bias leg at W/L = 16, load cascodes 400/0.7 with the stacked diode re-split, second stage
       155/0.85 so that its input tracks the mirror; least margin 58.2 mV over all thirteen corners.
     - ``headroom_input``; ``make crossed``.
   * - X2
     - trim_cell's cascode-bias source (8/2) left saturation at 1.6 V and 85 C: -28.0 mV at fs,
       -1.3 mV at ff, 44.1 mV at sf (gain_op).
     - blocks the supply and temperature range
     - xmcb and its reference at 16/1; 80.9, 99.3 and 86.7 mV there (gain_op).
     - ``headroom_gain``; ``make crossed``.
   * - X3
     - At sf, 1.6 V, -20 C the integrator's common-mode loop railed in boost at code 00: the common-mode
       amplifier's diode needed more Vsg than the supply leaves, and stab_servo found no crossing.
     - blocks boost at code 00
     - Eight of the amplifier's ten tail and diode units are switched out at g1 low.
     - ``pm_servo`` at every gain code; ``make crossed``.
   * - I4
     - With the corner halved, the boost crossover falls from about 5 to about 2.5 kHz, so the
       4096-cycle boost of the plan no longer has margin for the re-null after reset or a gain change
       (estimated 7 mV at tt and 20 mV at ss_cold at the end of boost).
     - blocks the gain-change sequence
     - Confirmed on the model: a 4096-cycle boost left 23.7 mV at tt and 35.9 mV at ss_cold. BOOST_CYCLES
       is 16384 (819 us), and the slowest settling to within 5 mV is 529 us at ss_cold (settle_model;
       doc/design_notes.md, "Behavioural model").
     - rows ``settle_model`` and ``boost_margin`` (model under readout_ctrl); ``make settle`` on
       transistors at tt.
   * - I5
     - The doubled slew-aid mirror raises the residual of case I1 (an aid left on through boost) to
       about 7 mV, which decays half as fast after boost.
     - margin at risk
     - None, as I1: the aid's state adds at most about 0.1 mV over the 30 seeds.
     - row ``yield_offset_boost``.
   * - I6
     - The second slew-aid unit adds off-state PMOS leakage to each integrator plate.
     - margin at risk
     - servo_block's leakage copies include it; the least ratio stays above 17 (fs, 1.6 V, 85 C).
     - ``servo_leakage``; ``make crossed``.
   * - I7
     - The plateau spread grows about 0.075% per kHz of corner, so the fast crossed corners come
       closest to the limit.
     - margin at risk
     - The chain now runs at every crossed corner.
     - ``plateau``; ``make crossed``.
   * - I8
     - 36 more MIM units (about 0.03 mm2), which matters at a column pitch; the plan's servo row still
       reads 2 x 20 pF, 1.5 kHz and a 5 kHz boost.
     - noted
     - None; no row holds the area.
     - this table.

Review of the signed-off chain
------------------------------

Four readings of the signed-off chain (its netlists, its benches against their rows, the drawn cell
with its extraction, and the model, logic and documents) found that some of the sign-off evidence was
weaker than its rows. Cases T6 to T8 concern gain_cell's layout, which was redrawn to a mirrored floorplan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The model benches shared block parameters through a disk cache that outlived the run, so the
       folder that decided model_gain held none of its own block simulations.
     - evidence
     - No cache. Every model bench simulates its blocks in its own run folder; the tt-only long
       records (trim with noise, flicker, load mismatch) share one bench, model_record.
     - The model benches' logs (block_input, block_gain, block_trim, block_output and block_servo in
       each run folder); unit test ``test_block_parameters_simulate_every_time``.
   * - T2
     - The stage gains were read inside one AC of the whole chain, whose product is the chain's own
       gain, and the tap transresistance, R_z and C_int were nominal, so model_gain could only see the
       AC-to-held-step gap.
     - evidence
     - Each block on its own bench at the corner, loaded by its next stage; the tap transresistance
       from an AC current into the taps, C_int from the servo's own plate units, R_z and gm1 from the
       integrator's response. Each cell a second-order low pass.
     - Rows ``model_gain``, ``model_gain40``, ``model_gain20``, ``model_bandwidth`` and
       ``model_highpass`` at three corners.
   * - T3
     - The model had no clk, ibias or sampled outputs, and each deck wrote an ideal 200 Ohm switch.
     - evidence
     - model/readout_view.spice: the macro's pins around the Verilog-A core and a sampler with the
       transistor switch's on resistance and pedestal; the chain harness takes it by one include.
     - The model bench runs the chain and ac benches on both views; unit tests of the swap and of the
       pedestal's gain.
   * - T4
     - B and E sources stood in for gain_cell, trim_cell and the output stage in the benches that
       decided servo_signal, pm_servo and servo_leakage, with an ideal chopped square.
     - evidence
     - Those rows run on the whole chain with the real clock and the detector's chopped step.
     - ``servo_signal``, ``pm_servo`` and ``servo_leakage`` at three corners.
   * - T5
     - The follower's rest level was I R of a poly resistor, so with low resistors at 1.6 V and
       -20 C the sink kept 20 to 40 mV at the -0.2 V peak (0.952 against 0.95, 0.910 with 9 uA).
     - margin at risk
     - vcmt from a replica of the sink at its peak plus 0.2 V.
     - ``headroom_output`` at three corners, and out_op at the low-resistor and reference-current
       crossings (doc/design_notes.md, "Crossed corners"). The row's bench still drives the output
       stage from ideal sources at vcmt, which signoff/pending lists.
   * - T6
     - gain_cell's supplies were 0.26 to 0.4 um tracks, the OTA's 0.63 mA through one 190 um metal2
       strap and 360 uA of sink current on the ground track between the CMFB's error tails. With wire
       resistance the output common-mode error went from +17.7 to -127.7 mV.
     - blocks on the drawn cell
     - Every row's guard ring is strapped along its whole length on metal1 to metal4 and fed from a
       metal3 frame at both ends; the tail, error tails and bias reference share one row and one strap.
     - ``rc_cm_shift_gain_cell`` and ``rc_headroom_gain_cell`` (signoff/gain_cell_rc.toml), three
       corners.
   * - T7
     - The differential nets of gain_cell were routed by a track allocator, not alike (x1n 190.7 fF
       against x1p 175.1 fF; x1n to outn 7.95 fF against 0.12 fF).
     - margin at risk
     - A floorplan mirrored about the cell's axis; each paired strap is drawn as one call that
       crosses its twin at the axis; no placer, router or netlist table.
     - ``pair_balance_gain_cell`` (signoff/gain_cell.toml); the fault ``pair_gates_swapped``.
   * - T8
     - Each string's sections lay in sequence, 87.6 um between the centroids of the input and
       feedback sections, so a 1%/mm gradient gave 0.09% of gain error.
     - margin at risk
     - p and n units alternate with end dummies, and each section holds slots about the array's
       centre (0.8 um between section centroids).
     - ``centroid_gain_cell`` (signoff/gain_cell.toml), with the fault ``pair_slot_slip``; the gain
       rows.
   * - T9
     - No document stated the held samples' noise (kT/C included) or the output load.
     - documents
     - The datasheet gives the held-sample noise estimate, the output load and the clock timing.
     - doc/datasheet.md, "Timing" and "Curves".
   * - T10
     - The results tables labelled model and extracted rows "schematic" and flow rows "tt"; the
       datasheet's gain-change timing disagreed with the RTL; trim.png plotted the AC gain.
     - documents
     - tools/results.py adds what each row simulates and the flow's corners; the timing is read
       from rtl/readout_ctrl.sv; trim.png plots held-step chain records.
     - README and datasheet tables; tests/test_results.py.
   * - T11
     - The datasheet gave input noise in nV for uV, a first arrival as settling, no detector offset
       range, reading from boost's fall, and no word on noisy trim refusals.
     - documents
     - Each statement corrected.
     - doc/datasheet.md.

An independent reading of the changes above (the follower level, the model's view and its block
benches, and the servo's benches on the whole chain), by a reader who had no part in them, found the
cases below. It ran one simulation (servo_block at ss_cold); the other figures are from reading and
hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss, 1.6 V, -20 C with low resistors and 9 uA the follower rests about 11 mV above the level
       where the peak ratio would reach 0.95, and out_op leaves out trim_cell's common-mode error
       (-20 to +4 mV at ss_cold) and the replica's mismatch (3 sigma of 20 to 31 mV).
     - margin at risk
     - Read headroom_output on the whole chain, with mismatch at the low-resistor crossings; or bring
       the followers into trim_cell's common-mode loop, or enlarge xmrep and xmlev.
     - Not yet: signoff/pending lists out_op's stand-in.
   * - V2
     - The model's servo took codes 00, 01 and 10 as code 11 scaled by the loop-gain ratio, so its
       high-pass corner at code 00 was about 18% above the transistors'.
     - margin at risk
     - The servo's bench measures tail and gm1 at every code and mode; the model takes them.
     - ``model_highpass_codes`` at three corners.
   * - V3
     - The servo's block bench loads gm2 with 10 kOhm to an ideal vdd/2, gain_block drives the taps
       from an ideal current, and the follower's output resistance stays at 150 Ohm.
     - noted
     - None yet; the comparison rows read 2.5 to 5.1% on bandwidth and high-pass corner.
     - ``model_bandwidth``, ``model_highpass``.
   * - V4
     - servo_leakage read a figure that servo_block no longer printed once its leakage moved to the
       whole chain.
     - blocks
     - The row reads servo_leak.leak_ratio_min; make crossed runs servo_leak.
     - ``servo_leakage``.
   * - V5
     - startup took its reference operating point with u(0) = 0.5 on the boost driver's input, at the
       kit inverter's threshold.
     - margin at risk
     - The reference operating point puts the boost step before time 0.
     - ``startup_servo``.
   * - V6
     - startup_servo's text still named a 4096-cycle boost, and startup_offset is read less than one
       high-pass time constant after boost ends.
     - noted
     - The text names 16384 cycles; the reading time is left as it is.
     - this table.
