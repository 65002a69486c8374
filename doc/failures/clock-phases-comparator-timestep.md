# clock_phases with the comparator stopped at the typical corner

Cause: with order high the deck runs the decision through the comparator and level_down. With Sparse 1.3 the typical corner stopped at 2.97 us, one gap after the first falling edge where pc resets the StrongARM latch, with "timestep too small" on node clk.

Fix: the deck solves with KLU, as the whole-circuit decks do. Both orders then run at every corner, and the gaps with order low are within 0.01 ns of those with Sparse 1.3 at the typical corner.
