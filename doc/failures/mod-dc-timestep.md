# Whole-circuit transient stopped with a timestep too small

Cause: the first whole-circuit runs stopped with "timestep too small" a few ns after a clock edge (when p1 falls or p2 rises) or during the supply ramp at about 1.57 us, after anything from one to thirty cycles. The node named in the message was always one of the first free nodes of the netlist (vrefp, vrefn, vcm, or clkb when the instances were reordered), so it named no culprit. The failure did not go away with a 5 or 10 ns step ceiling, a 10 ps print step, trapezoidal or backward-Euler integration, looser or tighter tolerances (reltol, vntol, abstol, trtol, itl4), KLU, pivrel, rshunt down to 100 MOhm, or larger wire loads on the comparator and level-shifter latches. Removing single blocks only moved it. Since it stayed at steps of 1e-20 s, Newton had no solution near the last point, which points at nodes that have no capacitance of their own (internal nodes of the device models).

Fix: the whole-circuit decks (mod_dc, cal_polarity, int1_settle) set `cshunt=1e-14`, which puts 10 fF from every node to ground, as an estimate of the wiring of a drawn net. With it every 10-cycle test passed where 1e-16 and 1e-15 still failed. The decks keep gear integration at reltol 1e-4 with a 10 ns step ceiling. A 10-cycle run at tt costs about 19,500 time points and 173 CPU seconds, so a 160-cycle run takes about 45 CPU minutes against the 10-minute target of the plan.

Still open: in the whole sign-off run the slow-corner run at xin = -0.3 stopped the same way at 47 us with cshunt 1e-14, and a run of the same deck with cshunt 3e-14 stopped at 250 us. The other five mod_dc runs finished. The cause inside the device models has not been found yet.
