# Design notes

Each entry is a design failure met while the chain was brought up, with its cause and fix.

## Chain

**Servo loop latched at a rail.** The first joined chain put 1.09 V of output offset on 29 of 30 mismatch samples and on the servo-range bench, while the nominal operating point sat on the loop's unstable balance. Cause: the string of each side runs from that side's input to the opposite output, so a cell inverts per side but not differentially, and (outp - outn) follows (inp - inn). Current into a p-side tap lowers outn and therefore raises the chain's differential output, so the servo, which pushes current into its srvp output when senp is high, gave positive feedback. Fix: the servo's outputs are crossed to the opposite taps in the top level (cells/readout.spice).

**Chain gain read as 2013.** Cause: the bench's detector drove each side with half the step, which is a differential step of twice the 0.4 mV that the gain is referred to. Fix: each side carries a quarter of the step.

**Follower gain is 0.979, not 0.95.** The follower with its body tied to its source loses only its output conductance, so A_sf is 0.979 at tt, ss_cold and ff_hot (out_op bench). trim_cell's ratios are sized for 1/0.979.

## Input cell

**Open-loop gain of the plain two-stage OTA was far below 75 dB.** The LVT pair's output conductance (about 11 uS at 50 uA, L = 1 um) limits the first stage to about 37 dB, and the second stage into 5 kOhm gives 16 to 18 dB. Cascodes on the pair, biased from the tail node, lift the first stage to about 51 dB.

**Bias mirrors at L = 0.5 um drew 412 uA.** Their output conductance let the second-stage sink draw 294 uA instead of 240 uA. The mirrors moved to L = 1 um with a sink ratio of 23.

**Unity-gain margin was 28 to 31 deg with a 0.6 kOhm nulling resistor.** The zero sat too far out, and the load mirror's pole (about 48 MHz with 120 um2 devices) added lag. The load mirror was cut to 51 um2 and the resistor raised to 2.8 kOhm.

**Common-mode margin was 49 deg at tt with C2 = 0.6 pF.** A 150 um2 pair and a 150/1 second stage gave too much input and first-stage capacitance. The pair went to 100 um2, the second stage to 100/0.7, the Miller capacitor to 1.2 pF. A larger C2 (1.25 pF) also fixes the margin, but it cuts the bandwidth to 6.4 MHz, so it was not used.

## Gain cells

**Standard-Vt PMOS in the CM error amplifier was in triode.** pfet_01v8's threshold is near 1 V, and it needed 1.57 V of Vsg at 20 uA. Every PMOS in ota_fd is LVT.

**The 20 dB loops had 28 to 37 deg of margin.** The distributed capacitance of the 100 kOhm feedback string puts a pole near 13 MHz. Units at w = 2 um and a 40 fF lead capacitor switched in with t1 give 81 deg.

**The CM loop margin was negative.** The CMFB diode drove 4.6 pF of L = 3 um load gates, a pole near 4 MHz. Loads at L = 1 um and 20 kOhm of degeneration in the error pair give 58 to 65 deg.

**Outputs latched low at power-up at ss_cold.** With 70 uA of fixed load current and only 10 uA from the CMFB, a small pull-down could not lift the outputs, and the CM error reached -749 mV. All load current now comes from the CMFB, so the loads are off while the outputs are low.

**The first loop-gain formula returned -(T + 2).** The double-injection form T = (Tv Ti - 1)/(Tv + Ti + 2) was checked on a two-pole loop with a known answer (52.55 deg against 52.56 deg).

## Offset servo

**The kit's model stopped on one PMOS geometry.** pfet_01v8 at w = 4, nf = 2, l = 2 fails parameter checking (negative Vsat in that bin). Every PMOS mirror of the servo uses one unit device (w = 2, l = 2).

**Mirror ratios drawn with nf were 1.75 times off.** The current per finger depends on nf and total width in the kit's models, so an nf = 10 diode against an nf = 1 leg is not a 10:1 mirror. The mirrors use identical unit devices.

**K gm1 fell about 30% from code 11 to code 00.** pfet_01v8's gm/I drops from 26 to 18 per volt between 0.4 and 27 nA. A wider pair (60/1.7) and the code legs at 12 and 21/11 restore it.

**The integrator's CM loop latched at ss_cold.** The regular PMOS diode in the CM amplifier needs 0.87 V at -20 C and left the NMOS pair no Vds. It is an LVT diode.

**Boost could not move C_int fast enough.** With the averaged input clipped, scaling gm1's tail alone gives 0.13 V/ms, about 1.5 ms for 200 mV. A slew aid in boost mode adds up to 70 nA a side beyond about 40 mV of averaged input and no gm near balance, for 4.6 V/ms at tt.
