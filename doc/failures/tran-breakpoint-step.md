# Timestep too small at the p1b fall

With `tran 1n`, both benches stopped at the first p1b fall (50 ns) with "timestep too small" on node lo or vcm. The print step also sets ngspice's smallest breakpoint spacing, and the 2 ns phase edges meet the dense PWL noise grid there.

Both benches now run `tran 10p` with a 10 ns maximum step. The print step only affects the output interpolation, so the extra cost is small.
