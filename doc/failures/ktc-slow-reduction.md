# Noise reduction stays below 2 dB at the slow corner

With the cascoded nramp (loop gain 42 to 44 dB at 1 kHz, crossover 0.55 to 0.62 MHz at every corner) ktc gave a sampling-phase reduction of 3.36 dB at tt and 4.88 dB at fast, but 0.85 dB at slow, up from -0.2 dB with the uncascoded nramp. The sampled noise with noise reduction was 57, 56 and 62 uV at tt, fast and slow while plain sampling gave 84, 98 and 68 uV, so the residual did not fall with temperature as plain sampling does. Those figures are recorded as schematic figures. The schematic netlists of today stop at the first time step at tt and slow (failure note on ktc's first time step), so they could not be reproduced.

Ruled out before the budget: the loop gain and bandwidth, which are alike at all three corners, and the injected densities, which are equal or lower at slow.

## Budget per source

Each injected source was run alone in a 28-cycle copy of the deck (24 samples), at tt, on the joined extraction of nramp and sampler1 with cshunt 10 fF (the only netlist that runs, see the failure note on ktc's first time step). Each run took 260 to 285 CPU seconds. The figures are differential rms values. With 24 samples a figure is good to about 15 % if the samples are Gaussian; for the plain copy that proved optimistic (attempt 3).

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

After attempt 2 the residual with noise reduction is 38 to 40 uV at every corner, while plain sampling still scales with temperature. By the tt budget above, the input leg (28.9 uV, against 32.6 uV plain from the same sources) now sets it, ahead of nramp (15.6 uV), pz (13.0 uV) and ps (9.7 uV). The input-leg term is hardly reduced. Attempt 3 below takes it up.

## Attempt 3: the input-leg term

Copies of the attempt-2 decks (extraction, cshunt 10 fF, ps on its own grid) were run with one change each, 28 cycles (24 samples) or 64 cycles (60 samples), one ngspice thread each, 5 to 16 CPU minutes per run. The figures are differential rms values of the bench's reading (plate voltage across Cs1 between the p1i fall and the p2 rise).

| run | change | tt plain / nr (uV) | slow plain / nr (uV) |
|---|---|---|---|
| 3a | input leg and bottom-plate switch alone, the bench's grid | 32.6 / 28.9 | 31.6 / 31.1 |
| 3b | as 3a, the 30 ps grid carried on to 9 ns after the falling clock edge (pz falls in its first 2 ns), through the input switch's opening | 51.8 / 31.2 | 46.5 / 30.3 |
| 3c | as 3b, the source live only from 2 to 9 ns after the falling clock edge | 32.1 / 28.6 | |
| 3d | as 3b, the source silent from 2 to 9 ns after the falling clock edge | 47.7 / 25.2 | |
| 3e | as 3a, 64 cycles, p1b falling in 0.5, 2 and 4 ns | 51.7, 51.9, 43.9 / 27.7, 27.7, 27.6 | |
| 3f | all sources, 64 cycles | 51.9 / 35.3 (3.35 dB) | |
| 3g | reading the charge of the floating bottom-plate net instead of the plate voltage | not usable, see below | |

What the runs show:

- 3b to 3d: input-leg noise while the input switch opens moves the plate reading by about 30 uV in both copies, because the floating bottom plate follows the top plate through its parasitic capacitance. The integrator never receives that charge: the bottom-plate net is isolated from the ps and pz fall on, and in phi2 the top plate is driven to a reference. The bench's grid keeps the input leg quiet from 2 ns after the falling clock edge for that reason, and it stays as it is.
- 3g: the charge of the floating net was to be read as the plate voltage less a capacitance ratio times the bottom-plate voltage, with the ratio fitted from the change between 3 and 8.5 ns after the falling clock edge. The fitted ratios came out between -0.46 and 0.57 and differ between the two sides, so the change is not set by the top plate alone: in the extraction the switch lines couple straight into the bottom-plate nets. The reading was dropped.
- 3a, 3e: with noise reduction the input-leg and bottom-plate term is 27.7 uV at tt over 60 samples (28.9 over 24) and 31.1 uV at slow over 24 samples, and the p1b edge does not move it. The plan gives this term as the input switch's noise reaching Cs1 through the Cs1-to-Cc divider, kT Cc / Cs1^2: 31.5 uV at 27 C and 27.8 uV at -40 C for the drawn Cc (differential), or 36.2 and 31.9 uV with the extracted coupling from each bottom plate to its own cx node (36.5 fF on the positive side, 40.8 fF on the negative) added to Cc. The measured term lies within about 25 % of that formula, so it is the technique's own residual at this Cc rather than a bench or numerical effect (the bottom-plate switch's share is returned by the loop, as the unchanged figure over three p1b edges shows).
- 3e, 3f: plain figures over 20 to 24 samples scatter far more than a Gaussian 15 % (the three thirds of run 3f give 64.8, 37.7 and 39.8 uV plain), so the plain figures of the 28-cycle budgets are not reliable, and the reductions are taken from the 128-sample runs of attempt 2.

The only lever on the dominant term is Cc. Halving it would take about 3 dB off the input-leg term by the same formula, and less off nramp's term, which scales with the feedback factor; on the attempt-2 figures that would give about 3 dB at slow (estimate, not run). Its cost is the swing that the 9 pF nodes need to return a given charge through Cc, which grows about as 1/Cc. A copy of sampler1 with Cc as four units in series (62.5 fF) was run in nr_excursion at fast on the schematic, the only netlist without a redraw (`signoff sim signoff/plasd2.toml nr_excursion --corner fast --schematic --samples 20 -j 1`, about 1 CPU minute per sample):

| Cc | nominal (mV) | worst of 20 samples (mV) |
|---|---|---|
| 0.125 pF, as drawn | 55.2 | 92.1 (sample 18) |
| 62.5 fF, copy | 88.9 | 151.8 (sample 10) |

Both are well inside the 400 mV of the row on the schematic. The extraction of the drawn core, however, reads 308.9 mV at fast in CI, 3.4 times the schematic's worst case, for reasons not traced; scaled by the schematic's 1.65, a halved Cc on the drawn core would come to about 510 mV (estimate; attempt 4 below redrew it and measured 580.9 mV). ktc does not run on the schematic (failure note on ktc's first time step), so its gain needs the redraw too. Taking the extracted bottom-plate-to-cx coupling out by spacing those channel tracks would take about 1.1 dB off the input-leg term, which gives about 1.6 dB at slow (estimate, not run), still short of 2 dB.

## Attempt 4: Cc halved and redrawn

Cc became four units in series on each side (62.5 fF) in sampler1's netlist and in its drawing (the Cc row of the first integrator's layout script with eight units, mirrored about the axis), in a scratch copy of the project. int1 passed DRC and LVS and its two rows (`signoff run signoff/int1.toml`). On the joined extraction:

| bench | command | result |
|---|---|---|
| ktc | `signoff sim signoff/plasd2.toml ktc --corner tt,slow,fast -j 3` | tt 4.46 dB (plain 54.3, nr 32.5 uV; total 1.68 dB); slow and fast stopped at their first time step (1.3e-14 s and 4.5e-13 s, node vcm), no value |
| nr_excursion | `signoff sim signoff/plasd2.toml nr_excursion --corner slow,fast -j 3`, 20 mismatch samples each | missed: 351.9 to 497.1 mV at slow, 442.7 to 580.9 mV at fast, 31 of 40 samples above 400 mV |
| nr_loop | `signoff sim signoff/plasd2.toml nr_loop --corner tt,slow,fast -j 2` | nr_stability 96.3 deg, nr_cm_stability 69.5 deg, both met |

At tt the residual fell from 38.3 to 32.5 uV, as the divider term predicts (32.7 uV with the input-leg term 3 dB lower), and the reduction rose from 3.12 to 4.46 dB. The 9 pF nodes' excursion rose by 1.9 times on the extraction, from 308.9 mV to 580.9 mV at fast, past the 400 mV linear range of nramp's output. The change was therefore not kept: the drawn Cc stays at 0.125 pF. Three units in series (83 fF) would by the same 1/Cc scaling give about 450 mV of excursion, still above 400 mV, for about 1.8 dB less on the input-leg term (estimate, not run). With the excursion limit set by nramp's linear range and Cs1 fixed at 1 pF by the specification, the slow-corner reduction is out of reach with this nramp; the lever left is a redesign of nramp for a wider linear output range, which was not tried.

## Status

After four recorded attempts the slow corner misses 2 dB with 1.08 dB as the best figure (attempt 2, 128 samples), and the row stays in signoff/pending with that figure. tt (3.12 dB) and fast (4.26 dB) meet it. nr_stability and nr_cm_stability are unchanged, since the one attempt that changed the circuit (attempt 4) was not kept.

