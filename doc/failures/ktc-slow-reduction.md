# Noise reduction stays below 2 dB at the slow corner

With the cascoded nramp (loop gain 42 to 44 dB at 1 kHz, crossover 0.55 to 0.62 MHz at every corner) ktc gave a sampling-phase reduction of 3.36 dB at tt and 4.88 dB at fast, but 0.85 dB at slow, up from -0.2 dB with the uncascoded nramp. The sampled noise with noise reduction was 57, 56 and 62 uV at tt, fast and slow while plain sampling gave 84, 98 and 68 uV, so the residual did not fall with temperature as plain sampling does. Those figures are recorded as schematic figures. The schematic netlists of today stop at the first time step at tt and slow (ktc-first-step.md), so they could not be reproduced.

Ruled out before the budget: the loop gain and bandwidth, which are alike at all three corners, and the injected densities, which are equal or lower at slow.

## Budget per source

Each injected source was run alone in a 28-cycle copy of the deck (24 samples), at tt, on the joined extraction of nramp and sampler1 with cshunt 10 fF (the only netlist that runs, see ktc-first-step.md). Each run took 260 to 285 CPU seconds. The figures are differential rms values. With 24 samples a figure is good to about 15 %.

| source alone | noise reduction (uV) | plain (uV) |
|---|---|---|
| none | 0.7 | 0.7 |
| input leg and bottom-plate switch | 28.9 | 32.6 |
| pz switch (on the input leg) | 13.0 | |
| nramp, 10 ns grid | 15.6 | |
| ps switch, 30 ps grid at the pz fall | 59.8 | |
| ps switch, uniform 10 ns grid | 9.7 | |
| all sources, 132 cycles | 68.2 | 54.8 |

The root sum of squares of the single sources (69 uV) matches the full run. A noiseless run leaves 0.7 uV, so neither a numerical floor nor a deterministic term that escapes the even and odd means contributes. The ps switch noise sets the residual.

## Cause

The ps noise source sits between the sampler's nrip port and the nramp input. Nothing resistive lies between it and the capacitance on either side: the nrip net (about 40 fF of coupling to the ps and p2 lines in the extraction, and 10 fF of cshunt) and the nramp input (gate and chopper). On the 30 ps grid its samples have a sigma of 1.3 mV, and each one reaches the amplifier input in full bandwidth. The thermal noise of the channel it stands for reaches those nodes only through the switch's own 6 kohm. The term is set by the density times the grid bandwidth, not by kT/C. The density barely changes between tt and slow, because the switch resistance rises as the temperature falls. The term is therefore about equal at every corner, and it dominates at slow, where plain sampling is lowest. It also explains why the extraction, which puts wiring capacitance on nrip, reads worse than the schematic.

This is a bench fault, not a circuit fault. The circuit is unchanged.

## Attempts

| attempt | change | tt | slow | fast | command |
|---|---|---|---|---|---|
| 1 | p1b and pz noise windows end where a replica switch opens at the corner | | 0.85 dB, no change (schematic) | | `signoff sim signoff/plasd2.toml ktc --corner slow`; withdrawn |
| before 2 | none, extraction (tt with cshunt) | -1.90 dB (plain 54.8, nr 68.2 uV) | -4.19 dB (plain 48.4, nr 78.4 uV, no cshunt) | not run | run folders ext_cshunt_tt and gen_ext_slow |
| 2 | ps noise on its own grid (10 ns, 1 ns over the last 45 ns before the pz fall, 50 ns through phi2), cshunt 10 fF | 3.12 dB (plain 54.9, nr 38.3 uV), total 1.29 dB | 1.08 dB (plain 45.8, nr 40.5 uV), total 0.51 dB | 4.26 dB (plain 62.8, nr 38.5 uV), total 1.63 dB | `signoff sim signoff/plasd2.toml ktc --corner tt,slow,fast -j 3`, extraction, about 34 CPU minutes per corner |

The 1 ns grid passes about 500 MHz, above the switch's own corner of about 250 MHz with 0.1 pF behind it, so the ps term is if anything still read high.

After attempt 2 the residual with noise reduction is 38 to 40 uV at every corner, while plain sampling still scales with temperature. By the tt budget above, the input leg (28.9 uV, against 32.6 uV plain from the same sources) now sets it, ahead of nramp (15.6 uV), pz (13.0 uV) and ps (9.7 uV). The input-leg term is hardly reduced. Its cause is open, and the slow corner still misses 2 dB with 1.08 dB as the best figure.
