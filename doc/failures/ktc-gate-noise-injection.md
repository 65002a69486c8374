# Wide-band nramp noise at the gate coupled straight onto the bottom plate

The nramp input-referred noise was first injected at the nramp input on the dense 30 ps grid. A voltage source with that bandwidth pushes current through the input pair's gate capacitance and the ps switch onto the bottom plate, which no real channel noise does. Alone, it gave 92 uV of sampled noise (differential, 24 samples) against 51 uV for plain sampling.

The nramp noise now uses its own uniform 10 ns grid, which is still far above the 0.7 MHz loop crossover. The ps switch noise, which does act through the gate capacitance, keeps the dense grid in a separate source.

The dense grid of the ps switch noise proved to be the same fault (failure note on the slow-corner ktc reduction). The ps noise now has its own grid, 1 ns over the last 45 ns before the pz fall and 10 to 50 ns elsewhere.
