# A 0.1 ns print step made clock_phases take six minutes

Cause: ngspice takes the smaller of the print step and a fiftieth of the run as its maximum time step. With `tran 0.1n 15u` the clock_phases deck was forced through 150,000 points and took 6.5 CPU minutes for four clock cycles.

Fix: the deck uses `tran 1n 16u`, which takes about 55 CPU seconds. The edges still get fine steps from the truncation-error control, and the gaps moved by less than 0.05 ns. With a 100 ns print step the same clockgen and twelve level_up cells still cost about 4.7 CPU seconds per clock cycle at reltol=1e-4 (clockgen alone about 1.6 s), so the whole-circuit transient must budget for it.
