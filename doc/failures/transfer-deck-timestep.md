# Amplifier step decks stop at their first time step

The first version of ota1_transfer and ota2_transfer took the model's gain table from operating points in ota1_loop's network, where 1e9 H inductors close the DC loop and hold the CMFB sense node, and then ran a step response in the same network. The transient stopped with a timestep too small on node vcm within the first nanoseconds, with gear, backward Euler and trap alike. Inductors cut to 10 MH before the transient, and 10 fF on every net (cshunt), let the typical, slow and fast corners run at nominal. In the first whole CI run of the model, though, 6 of the 60 calibration samples (five of them at fast) still stopped in these transients, at their first steps on node vcm or at the 2 ns DAC edge on ota2's folding nodes, and took the sample's transistor figures with them.

The step responses now come from switched decks without inductors, int1_step and int2_step. They run the integrators under their phases from a held operating point, as int1_settle and the calibration's charge-injection deck do, which had run every sample of every corner. They also take the capacitor ratios from sampler1 and sampler2 themselves. ota1_transfer and ota2_transfer keep only the operating points and the AC gain of the sweep. The calibration bench prints its transistor figures before the model's decks run, and a failed model deck now loses residual_mv alone.
