# ktc stopped at its first time step on the joined extraction

Seen: in the CI sign-off run after nramp, sampler1 and ota1 were simulated from Magic's extraction with each transistor's fingers joined (scripts/join_fingers.py), the ktc bench at tt stopped with "timestep too small" at 0.9 fs, node vcm, so the stretch row ktc_reduction had no value. With `set ngdebug` the first Newton iterations of the first time step print "non-convergence, node vcm is nan"; as in the whole-circuit stop (failure note on the whole-circuit timestep stop), the node named is only the first free node of the netlist. The operating point before it converges.

Runs made, each from a copy of the failing run folder outside the project, 100 CPU seconds each:

| change | result |
|---|---|
| nramp from the per-finger extraction, sampler1 joined | no stop in 100 s (a full run went 15 CPU minutes without a stop until a time-out ended it) |
| sampler1 per finger, nramp joined | stops |
| nramp joined except one group of fingers (X1 or X10 alone joined) | no stop in 100 s |
| the same with X5, X13 or X30 alone joined | stops at 0.1 to 0.5 ps |
| nramp's shorted ground dummy removed | no stop in 100 s |
| the dummy kept as Magic wrote it, the rest joined | stops at 0.11 ps |
| backward Euler (maxord 1) | stops at 0.2 ps |
| tran step 1 ns in place of 10 ps | stops at 38 ns |
| gmin 1e-11 | stops |
| cshunt 10 fF | no stop in 100 s on the joined netlist; stops with X5 or X13 alone joined |
| abstol 1e-10 | no stop in 100 s |
| hv cards with SWIMPACT, SWIGATE, SWGIDL or SWJUNCAP at 0 (kit copy outside the project) | stops at the same 0.9 fs |

Cause: not found. The stop is not tied to one device or one option: small changes to the netlist move it or remove it, and switching off impact ionization, gate current, GIDL or the junctions of the hv cards leaves it at exactly the same time point, so it is not the impact-ionization NaN of the whole circuit.

The schematic netlists stop in the same way. With the deck unchanged, `signoff sim signoff/plasd2.toml ktc --corner C --schematic` stopped at 3.8e-19 s (node vss) at tt and at 1.9e-14 s (node hi) at slow. With cshunt 10 fF the schematic run at tt stopped at the initial time point (vrep_in#branch, the replica's input source). The extraction at slow, without cshunt, ran to its end. So the stop is not tied to the extraction or to the join.

Fix: `.options cshunt=1e-14`, as in the whole-circuit decks, puts 10 fF on every net. The extraction then runs to its end at tt (1497 CPU seconds for the unchanged deck). Against the sampling network this adds 1 % to each plate of Cs1 (1 pF), 10 fF on the middle node of each Cc pair (two 0.25 pF units, so Cc falls by 2 %), and 0.1 % to Cnr (9 pF). It also adds 10 fF to the nrip net and to the nramp input, which made the ps noise fault of the failure note on the slow-corner ktc reduction worse. Its effect on the reduction figure could not be isolated, because no netlist runs at tt without it and the schematic does not run with it. The schematic stop with cshunt is still open.
