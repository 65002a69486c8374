# Whole-circuit transient stopped at the reference nodes

Cause: with a 50 ns step ceiling (and also at 20 ns, or with the loosened tolerances reltol 1e-3 or trtol 20) the whole-circuit transient stopped with "timestep too small, trouble with node vrefp" (or vrefn, vcm), always within a few ns of a delayed clock edge, when the large step before the edge left Newton too far from the solution. The same deck ran when the DAC switches of sampler2 were fed from ideal sources, so the event is the DAC top plates switching onto the reference nodes, which see only 50 Ohm and junction capacitance.

Fix: the whole-circuit decks (mod_dc, cal_polarity) run with a 10 ns step ceiling and gear integration at reltol 1e-4. That passed 10 cycles at tt where 20 ns had failed. It costs about 1,560 time points, roughly 15 CPU seconds, per clock cycle, so a 160-cycle run takes about 40 CPU minutes against the 10-minute target of the plan.
