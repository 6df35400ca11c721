# Plateau flatness

The row `plateau` holds the spread of the last five held samples of each half period to 0.1% of the step. Each attempt below names the chain runs that measured it.

| Attempt | Change | Spread of the last five samples | Run |
|---|---|---|---|
| 1 | none (the landed chain): the samples creep up by 0.75% from the third to the eighth sample at ff_hot, a tail of 80 to 100 ns | about 0.12% at ff_hot, with the creep partly cancelling the droop | chain at ff_hot on the landed netlists |
| 2 | the creep traced to the servo's current into the taps (flat within 0.03% from the third sample with the servo cut off); the servo reworked (neutralised gm1 feedthrough, new current levels) and the gain cells recompensated | 0.1007 to 0.1352% at tt, ss_cold and ff_hot with gain_cell extracted; 0.102 to 0.127% at tt, ss_cold, ff_hot, fs_low_hot and sf_low_hot with gain_cell on its schematic | row plateau in the clean-clone run of .ci/run on 35331c4; chain (`signoff sim signoff/readout.toml chain`) at the other corners |
| 3 | the servo corner halved: C_int doubled to 60 pF a side (36 MIM units), R_z halved to keep R_z C_int = 2 R_arm C_av, and the common-mode slew aid's output doubled (two mirror units a side) so the integrator's common mode still reaches its operating point within the boost | 0.048% at tt, 0.063% at ss_cold, 0.059% at ff_hot, with gain_cell extracted | chain at tt, ss_cold and ff_hot (`signoff sim signoff/readout.toml chain`) on a scratch copy of the servo; 0.048 to 0.0628% in the clean-clone CI run of 98a55e3 (row met), 0.041 to 0.082% at the ten crossed corners (`make crossed` on 812bb5d) |

After the second attempt what was left was the first-order droop of the offset loop's high-pass. At f_hp of 1.2 to 1.7 kHz the time constant is 100 to 130 us, so each 50 ns sample fell by about 0.05% of the step, and four intervals made about 0.1%. The settling above that droop was within 0.06% of the step by the fifth sample. The third attempt lowers the corner instead of reading around it. gm1's currents could not fall, because they already sit near ten times the off-state leakage at 85 C, and a smaller gm2 would need more integrator swing for the same reach, so the capacitor was doubled. The high-pass corner is now 0.6 to 0.9 kHz over codes and corners, within the specification's 5 kHz, and the start-up rows hold with the stronger slew aid (startup at tt, ss_cold and ff_hot). The boost crossover falls with the corner to about 2.5 kHz, so the boost count that readout_ctrl needs must be taken from the settling again. The row is met since this attempt.
