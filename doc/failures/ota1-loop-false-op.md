# ota1_loop converged to a nonphysical operating point

Cause: the bench held the CMFB sense node through a large inductor at the level its switched capacitors settle to, and the summing nodes through large inductors from the outputs. At the fast corner the operating point converged with both outputs at vdda and the ota1 ib node at 4.7 V, above the supply, so the loop-gain measures found no crossover.

Fix: a .nodeset of the outputs and the summing nodes at 1.5 V in ota1_loop, ota2_loop and trim_sweep. The same symptom appeared as a 0.75 LSB step at code 32 in trim_sweep at the fast corner, which the nodeset also removed.
