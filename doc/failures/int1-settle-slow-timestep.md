# int1_settle stopped at the slow corner with order high

Cause: with a 10 ns step ceiling the slow run with the third-order load stopped in cycle 1, 190 ns after a falling edge, with "timestep too small" on node vrefp, the NaN of the kit's PSP model described in the whole-circuit timestep note (design review R20). No phase switches at that time. The run with order low and the other corners ran through.

Fix: the deck's step ceiling is 5 ns. Every corner in both orders then runs, on the joined extraction of ota1, sampler1 and nramp and on the drawn int1, and settle_ns moved by at most 7.3 ns against the 10 ns ceiling where both ran.
