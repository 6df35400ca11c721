# Plateau flatness

The row `plateau` holds the spread of the last five held samples of each half period to 0.1% of the step. Each attempt below names the chain runs that measured it.

| Attempt | Change | Spread of the last five samples | Run |
|---|---|---|---|
| 1 | none (the landed chain): the samples creep up by 0.75% from the third to the eighth sample at ff_hot, a tail of 80 to 100 ns | about 0.12% at ff_hot, with the creep partly cancelling the droop | chain at ff_hot on the landed netlists |
| 2 | the creep traced to the servo's current into the taps (flat within 0.03% from the third sample with the servo cut off); the servo reworked (neutralised gm1 feedthrough, new current levels) and the gain cells recompensated | 0.1007 to 0.1352% at tt, ss_cold and ff_hot with gain_cell extracted; 0.102 to 0.127% at tt, ss_cold, ff_hot, fs_low_hot and sf_low_hot with gain_cell on its schematic | row plateau in the clean-clone run of .ci/run on 35331c4; chain (`signoff sim signoff/readout.toml chain`) at the other corners |

What is left is the first-order droop of the offset loop's high-pass. At f_hp of 1.2 to 1.6 kHz the time constant is 100 to 130 us, so each 50 ns sample falls by about 0.05% of the step, and four intervals make about 0.1%. The settling above that droop is within 0.06% of the step by the fifth sample at tt, ss_cold and ff_hot. Two ways remain and neither has been tried: a lower servo corner (about 0.7 kHz for a 0.05% droop over the window, which needs a larger C_int or smaller gm1 currents against the leakage rule), or a reading that takes the droop line out of the spread. Only two attempts are recorded, so the row is not claimed out of reach.
