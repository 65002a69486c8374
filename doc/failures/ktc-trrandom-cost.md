# ktc bench too slow with trrandom noise sources

The first ktc deck used trrandom sources with a 0.1 ns step. ngspice places a breakpoint at every draw, so the run took two time points per step over the whole 0.5 ms. That is about ten million points with four sampler copies, or hours per run. The step cannot be made coarser, because the noise-reduction loop leaves a 0.2 ns time constant on the input leg at the pz fall.

The noise is now built in .control as PWL sources from seeded sgauss draws. The grid is 0.1 ns across the p1b fall, 30 ps across the pz fall and 10 to 50 ns elsewhere, and each segment uses sigma = sqrt(S / (2 dt)), so the low-frequency density stays the same throughout. A 132-cycle run takes about 25 minutes at tt on one thread.
