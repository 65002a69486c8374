# Amplifier step decks stop at their first time step

ota1_transfer and ota2_transfer take the model's gain table from operating points in ota1_loop's network, where 1e9 H inductors close the DC loop and hold the CMFB sense node. The step response that follows in the same deck stopped with a timestep too small on node vcm within the first nanoseconds, with gear, backward Euler and trap alike. An inductance of 1e9 H puts terms near 1e21 into the matrix at picosecond steps.

Before the transient the deck now sets the five inductors to 10 MH. Over the 4 us run their currents move the summing-node charge by less than 1e-6 of a step (the settling error read at 1.9 us stayed below 3e-7 of the step at tt, against 1.5e-5 at 100 kH). rshunt = 1e13 also let ota1's deck run, but not ota2's.

At the slow corner ota2's deck then stopped at the end of the 2 ns DAC edge, again on node vcm, at nominal and in mismatch sample 1. Giving every net 10 fF (cshunt = 1e-14, as mod_dc does) let both run with the 2 ns edges; 20 ns edges also ran, and trap, backward Euler, smaller inductors and a 1 ns step limit did not.
