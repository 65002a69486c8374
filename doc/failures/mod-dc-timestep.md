# Whole-circuit transient stopped with a timestep too small

Cause: the stop is a NaN in the solution, not slow Newton convergence. With `set ngdebug` the 10-cycle reproducer (mod_dc, 2 settling and 8 counted cycles, tt, reltol 1e-3) prints "non-convergence, node vrefp is nan" at the failing point, and after the stop every node and every device quantity reads NaN. The node that the message names is only the first free node of the netlist. itl4 of 4, 6, 10 and 50 stopped at the same time point with the same number of accepted points, so the NaN comes within the first iterations of the step that fails, and the rejected step never recovers because every retry starts from the poisoned state.

The NaN comes from the impact-ionization branch of the kit's sg13_hv_pmos model card. In a copy of the kit's model files outside the project, with SWIMPACT set to 0 on that card alone, the reproducer with vntol 1e-7 and abstol 1e-13 (which stops at 7.97 us otherwise) ran all 10 cycles clean in 112 CPU seconds. Switching it off on the hv NMOS card only, on the low-voltage cards only, or setting SWIGATE or SWGIDL to 0 did not help. Moving the hv PMOS of ota1 alone, of sampler1 alone or of level_up alone to the modified card did not help either, so the NaN is not tied to one device. The kit's files are not changed by the project.

Other findings of the same bisect: int1 with ideal phase sources (1 ns edges) runs 30 cycles clean at reltol 1e-3, and so does the whole circuit when only int1's phases come from ideal sources. With the real p1 and p1_b fed to int1 (the ota1 CMFB refresh switches) it stops at 27.5 us, and with the real p1i or p2 alone it runs clean. The rppd resistors are not involved (all of them as linear resistors still stop). The stop follows the step size: reltol 1e-3 stops within 3 to 9 cycles, reltol 1e-4 with trtol 70 stops as well, backward Euler (maxord 1) at reltol 1e-3 runs clean but takes 1,850 accepted points per cycle (300 CPU seconds for 10 cycles, slower than gear at reltol 1e-4), and backward Euler with trtol 30 or 100 stops again.

Fix: none inside the project yet. The whole-circuit decks keep gear integration at reltol 1e-4 with cshunt 1e-14 (10 fF on every net as a wiring estimate) and a 10 ns step ceiling, the setting with the fewest stops seen so far. The cpu_s figure of mod_dc and cal_polarity records the cost. A fix needs a model card whose impact-ionization term stays finite, or a limiting function in the model, which belongs to the kit.

The same stop met int1_settle at the slow corner once ota1, sampler1 and nramp were simulated from their extracted layouts (14.3 us into the run). That short bench now integrates with backward Euler (maxord=1), which ran at all three corners; the settling times moved by less than 2 % against gear at tt and fast.
