# Whole-circuit transient stopped with a timestep too small

Cause: Newton iterates that nothing bounds. The kit's PSP 103.6 Verilog-A has no $limit, so ngspice limits no MOS terminal voltage between iterations, and `.options nodedamping` acts only at operating points. Every slow-corner stop seen with the decks' gear integration falls 38 ns after a falling clock edge, where p2 rises at that corner: 242.4 and 375.2 us in CI, 422.1 and 437.7 us with impact ionization off on every hv PMOS, 15.8 us with a debug build of the model (design review R20). At that edge the bs and cal latches open, the DAC phases and p2 switch, and the chopper flip-flop toggles pch through its level shifter. A debug build of the model, compiled outside the project with a print of terminal voltages beyond 20 V, shows no iterate beyond that band in the steps before the stop, then, within the failing step, nramp's chopper gates driven from level_up of pch near 800 V, int2 at 10^6 to 10^11 V on the next iterate, and a NaN from which no retry recovers. The circuit's state is right up to that step.

Impact ionization off on the hv PMOS card delays the stop but does not remove it, and backward Euler at reltol 1e-3, which cleared the ten-cycle reproducer at tt, stopped the slow run at xin = -0.3 at 94.0 us, 150 ns after a falling edge. No integration or tolerance setting is a stand-in, and no circuit is changed for the simulator's sake. The slow-corner density and agreement rows stand open with reasons that start with 'tool:'; `make slow_partial` (run by CI after the sign-off) reads the stopped runs' bit files and prints the density over the counted cycles that finished against the ideal loop's over the same cycles, and the model's over the same cycles. `make timestep_repro` keeps the ten-cycle reproducer at tt.

The sections below are the earlier bisect, when impact ionization was taken for the cause.

First reading: the stop is a NaN in the solution, not slow Newton convergence. With `set ngdebug` the 10-cycle reproducer (mod_dc, 2 settling and 8 counted cycles, tt, reltol 1e-3) prints "non-convergence, node vrefp is nan" at the failing point, and after the stop every node and every device quantity reads NaN. The node that the message names is only the first free node of the netlist. itl4 of 4, 6, 10 and 50 stopped at the same time point with the same number of accepted points, so the NaN comes within the first iterations of the step that fails, and the rejected step never recovers because every retry starts from the poisoned state.

The NaN was first put down to the impact-ionization branch of the kit's sg13_hv_pmos model card. In a copy of the kit's model files outside the project, with SWIMPACT set to 0 on that card alone, the reproducer with vntol 1e-7 and abstol 1e-13 (which stops at 7.97 us otherwise) ran all 10 cycles clean in 112 CPU seconds. Switching it off on the hv NMOS card only, on the low-voltage cards only, or setting SWIGATE or SWGIDL to 0 did not help. Moving the hv PMOS of ota1 alone, of sampler1 alone or of level_up alone to the modified card did not help either, so the NaN is not tied to one device. The kit's files are not changed by the project.

Other findings of the same bisect: int1 with ideal phase sources (1 ns edges) runs 30 cycles clean at reltol 1e-3, and so does the whole circuit when only int1's phases come from ideal sources. With the real p1 and p1_b fed to int1 (the ota1 CMFB refresh switches) it stops at 27.5 us, and with the real p1i or p2 alone it runs clean. The rppd resistors are not involved (all of them as linear resistors still stop). The stop follows the step size: reltol 1e-3 stops within 3 to 9 cycles, reltol 1e-4 with trtol 70 stops as well, backward Euler (maxord 1) at reltol 1e-3 runs clean but takes 1,850 accepted points per cycle (300 CPU seconds for 10 cycles, slower than gear at reltol 1e-4), and backward Euler with trtol 30 or 100 stops again.

A reading of ngspice's source (src/osdi/osdiload.c, not run under a debugger) suggests why a run never gets past a NaN: the OSDI load hands the model the previous Newton iterate (CKTrhsOld) as its terminal voltages, with no predicted starting point, so after a rejected step the retry starts from the iterate that held the NaN.

Fix: none inside the project yet. The whole-circuit decks keep gear integration at reltol 1e-4 with cshunt 1e-14 (10 fF on every net as a wiring estimate) and solve with KLU in place of ngspice's default Sparse 1.3. They keep a 10 ns step ceiling with the default trtol of 7, the setting under which no tt or fast whole-circuit run of CI has stopped; a larger ceiling or trtol saves Newton iterations but stopped the third-order run at tt (section on the step ceiling below). The cpu_s figure of mod_dc and cal_polarity records the cost.

The linear solver moves the stop but does not remove it. Ten-cycle runs at tt (xin = 0.3, gear, reltol 1e-4), `rusage all`:

| solver | accepted points | rejected points | iterations | CPU s | load | factor and solve |
|---|---|---|---|---|---|---|
| Sparse 1.3 | 14,532 | 4,731 | 63,228 | 217.7 | 175.7 | 33.7 |
| KLU | 14,536 | 4,746 | 63,362 | 195.6 | 167.8 | 17.9 |

Both gave the same eight bits, and a ten-cycle run at slow took 216.3 CPU s with KLU, 1.1 times tt. In whole runs with KLU (six mod_dc runs and cal_polarity side by side on 8 cores, outside CI) the tt and fast runs took 2,940 to 2,982 CPU s with the same densities, density errors and density_delta as the Sparse runs of CI, while the slow runs stopped later on the same NaN: at 375.2 us with xin = +0.3 (54.9 us with Sparse) and at 242.4 us with xin = -0.3 (133.0 us). The reproducer (tt, reltol 1e-3) stops at 1.72 us with KLU against 9.98 us with Sparse. A step ceiling of 2 ns or 5 ns in place of 10 ns, and gmin 1e-9, also stopped the reproducer (at 11.87 us, 11.87 us and 23.59 us), so the stop does not come from long steps over an edge. trtol 10 cut the points of the ten-cycle run by 8 %, and chgtol 1e-13 stopped at 19.7 us; neither is used.

Integration method, ten-cycle runs (2 settling and 8 counted cycles, xin = 0.3, drawn leaves, eight runs side by side on 8 cores as in CI, signoff sim on configuration copies outside the project):

| corner | gear, reltol 1e-4 | trapezoidal, reltol 1e-4 | backward Euler, reltol 1e-3 |
|---|---|---|---|
| tt | 14,299 points, 424 CPU s | 11,375 points, 349 CPU s | 18,351 points, 620 CPU s |
| slow | 14,581 points, 720 CPU s | 11,536 points, 447 CPU s | 18,777 points, 961 CPU s |
| fast | 14,161 points, 415 CPU s | 11,311 points, 279 CPU s | 18,235 points, 608 CPU s |

All nine ran the ten cycles with the same eight bits, and the trapezoidal rule took a fifth fewer points and 1.2 to 1.6 times less CPU than gear. It does not cure the stop, though. In whole runs (32 settling and 128 counted cycles) at reltol 1e-4 it stopped at tt with xin = 0.3 at 160.3 us and at the slow corner with xin = -0.3 at 37.3 us, and the runs at 0.9 of full scale (mod_fullscale, tt) stopped at 27.5 us (xin = -0.9) and 7.97 us (xin = 0.9), all with the same timestep too small at node vrefp. At reltol 1e-3 it stopped at 7.98 us (slow) and 21.6 us (fast), and the tt run that finished its ten cycles gave a density error of 0.245 where every reltol 1e-4 run gave 0.005, so the larger steps also lose accuracy. The whole-circuit decks keep gear at reltol 1e-4. A fix needs a limiting function ($limit) in the model, which belongs to the kit.

The same stop met int1_settle at the slow corner once ota1, sampler1 and nramp were simulated from their extracted layouts (14.3 us into the run). That short bench first integrated with backward Euler (maxord=1). With KLU in place of Sparse 1.3 it runs with gear again at all three corners, and so does int1_step: int1_settle took 22 s against 88 s at slow, and the settling time came out 17 ns shorter at each corner (slow 1014 ns against 1031 ns). The numerical damping of backward Euler is the likely reason, not traced further. The planted bias fault still fails the row (1927 ns at tt).

Cost of the drawn leaves: Magic writes one transistor per gate finger, so ota1, sampler1 and nramp came to 316 PSP instances against 99 in their schematics, and the whole circuit took about 1.32 times the CPU of the schematic run. The models configuration now simulates Magic's extraction with the fingers of each transistor joined into one multi-finger instance (scripts/join_fingers.py, run by make extracted), keeping the junction areas and perimeters and every wiring capacitor. Ten-cycle runs as above, six side by side: tt 185 CPU s joined against 271 s per finger, fast 184 against 265 s, slow 425 against 511 s, with the same eight bits; ota1_loop at tt gave 94.815 dB and 80.67 degrees joined against 94.815 dB and 80.48 degrees per finger. The reproducer (make timestep_repro) still stops on the joined netlists, at 9.98 us.

## Step ceiling and truncation tolerance

On a machine of the same kind that gave the sndr bench about 2.3 times the CPU time of the one where the budget was set, every whole-circuit run at tt and fast ran past its 115-minute time-out in the CI run of commit 4380691. Six-cycle runs of mod_dc (2 settling and 4 counted cycles, copies of the CI run's decks outside the project, `rusage all`, two to five runs side by side) show where the work goes: about 1,370 accepted points per cycle, of which about 1,000 fall within 100 ns after the two clock edges and 360 are 10 ns steps between them, 3.3 Newton iterations per point, and a quarter of the points rejected by the truncation-error test. itl4 of 20 gave the same points and iterations, so no point ran out of Newton iterations. A perf profile of a one-cycle run puts 57 % of the CPU time in the kit's PSP model and 14 % more in the maths library's pow, log and exp, and a build of the kit's PSP Verilog-A with openvaf for this machine's processor, outside the project, took the same points and 343 CPU s against 344 s for the kit's build in a run beside it. So the points are the lever:

| run | step ceiling, options | accepted | rejected | iterations | CPU s | bits, power |
|---|---|---|---|---|---|---|
| tt, xin = +0.3 | 10 ns, trtol 7 | 9,233 | 2,954 | 40,673 | 391 | 0 0 1 1, 619.698 uW |
| tt, xin = +0.3 | 40 ns, trtol 7 | 7,339 | 2,981 | 36,680 | 362 | the same |
| tt, xin = +0.3 | 40 ns, trtol 10 | 6,538 | 2,676 | 33,373 | 283 | the same |
| tt, xin = +0.3 | 100 ns, trtol 7 | stopped at 13.81 us, at a clock edge | | | | |
| tt, xin = +0.3 | 40 ns, trtol 20 | stopped at 1.70 us | | | | |
| tt, xin = +0.3 | 40 ns, trtol 10, abstol 1e-10 or vntol 1e-4 | stopped at 1.71 us | | | | |
| tt, xin = +0.3 | 40 ns, trtol 10, reltol 2e-4 | 5,230 | 2,081 | 28,117 | 279 | the same |
| fast, xin = -0.3 | 10 ns, trtol 7 | 9,126 | 2,960 | 40,125 | 335 | 0 0 0 1, 675.399 uW |
| fast, xin = -0.3 | 40 ns, trtol 10 | 6,429 | 2,674 | 32,979 | 283 | the same, 675.397 uW |
| fast, xin = -0.3 | 40 ns, trtol 10, vntol 1e-5 | stopped at 1.24 us | | | | |
| fast, xin = +0.3 | 40 ns, trtol 10, reltol 2e-4 | stopped at 1.20 us | | | | |

Over 2 settling and 12 counted cycles at tt with xin = -0.3, the 40 ns ceiling with trtol 10 took 73,618 iterations and 592 CPU s against 88,897 and 709 s, with the same twelve bits and 619.615 against 619.616 uW. It also ran six cycles of mod_dc at fast with xin = +0.3, of mod_dc3 at fast and nine of cal_polarity at tt. The third-order run at tt (mod_dc3, xin = 0.5, 2 settling and 4 counted cycles) decided the matter:

| step ceiling, options | result |
|---|---|
| 10 ns, trtol 7 | ran, 51,383 iterations, bits 1 0 1 1 |
| 40 ns, trtol 7 | ran, 47,564 iterations, the same bits |
| 20 ns, trtol 7 | stopped at 13.81 us, at a clock edge |
| 10 ns, trtol 10 | stopped at 11.87 us, 13 ns after a falling edge |
| 40 ns, trtol 10 | stopped at 11.87 us |

The trapezoidal rule, which took 1.2 to 1.6 times less CPU than gear in the ten-cycle runs above, was tried again with KLU on the same six-cycle mod_dc3 run at tt (10 ns ceiling, trtol 7, reltol 1e-4). It stopped at 7.97 us, in the first clock cycle after the supply ramp, with the timestep too small at vrefp.

In a three-cycle run at tt (mod_dc, xin = +0.3, 2 settling cycles and 1 counted, the 10 ns ceiling and trtol 7), the counted cycle took 1,397 accepted points. About 970 fall in eight groups of 60 to 214 points after the phase edges: clk rising with the fall of p2, the p1 group rising with the comparator's decision, p1b and pr falling, ps rising, clk falling with ps and pz, the p1 group falling, p2 rising with bs and pch, and the integrators' outputs slewing 20 to 50 ns after p2 rises. About 360 points are 10 ns steps between the groups. No group holds more than a sixth of the points, so removing or merging one edge would not change the run's cost much.

Every stop in this section is the NaN of this note, at an edge or in the supply ramp, and whether a run meets it does not follow the size of the steps: 40 ns ran where 20 ns stopped. A short run that passes therefore says little of a 160-cycle one. The decks keep 10 ns and trtol 7, the setting under which no tt or fast whole-circuit run of CI has stopped, and the time of CI stays open.

