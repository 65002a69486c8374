# ota1_loop read a wrong loop gain below about 30 kHz

At tt on the extracted ota1 the Tian loop gain of ota1_loop was 73.3 dB at 10 Hz with a phase of -179.7 deg, 72.9 dB and -152.1 deg at 1 kHz, and 59.3 dB and -100.7 deg at 10 kHz, before the expected -91 deg plateau (plasd2 design review, finding R29). The same bench gives 94.8 dB of OTA gain at 10 Hz, and the capacitors give a feedback factor of 0.61, so the integrator's loop gain at 10 Hz is about 90.5 dB with a phase near zero. The crossover and the phase margin were not affected.

Cause: the bench's DC-setting network is not involved. With every 1e9 H inductor raised to 1e12 H (lfp, lfn, lavp, lavn, lcm) the reading moved by 0.6 dB at 10 Hz and by less than 0.01 dB from 100 Hz up, and the averaging resistors and iavg sit behind those inductors. The reading comes from ota1's own couplings from its outputs and folding nodes to its gates. The probe sits between the summing node and the gates. Where it opens the main loop, these couplings still close local loops from the outputs to the gates, whose gain is the OTA gain times a few femtofarads over the summing node's capacitance, a few units at low frequency against about 33,000 for the main loop. The probe reading is the main loop gain divided by one plus the local loop gain, while in the closed circuit the couplings only add a few femtofarads to the 4 pF of Ci1. Two couplings set it:

- The gate-drain capacitance of the input pair and 16.8 fF of wiring from each gate to its folding node, which follows the output through the cascode. This local loop is negative and lowers the reading at 10 Hz to 79.1 dB on the schematic of ota1.
- On the extraction, 2.99 fF from inn and 0.59 fF from inp to crnt, the top plate of a CMFB refresh capacitor, which p2 connects to outn. The net coupling is positive. Its local loop gain is about -8 at low frequency, which turns the reading negative and puts a right-half-plane pole near 2 kHz, where the OTA gain times the coupling falls through one.

Without these four crnt and crpt couplings in a copy of the extracted netlist the reading at 10 Hz was 80.5 dB at -0.6 deg, and without the gate-to-folding-node wiring as well it was 84.2 dB. Referred to the outputs the couplings are below 0.1 % of Ci1, since the folding nodes swing about 1/135 of the outputs. They change neither the integrator nor the crossover, where the local loop gain is below 0.001.

Fix: the couplings are part of ota1 and no probe outside it can cut them together with the main loop. A probe between ota1's outputs and Ci1, tried in a copy of the bench, read 72.7 dB and -152.9 deg at 1 kHz, because the couplings then form a second path from the outputs to the gates that does not pass the probe. The bench therefore states the band in which its reading holds. It divides the Tian loop gain by the OTA gain of the same sweep, which gives a constant feedback factor wherever the local loops do not matter, and prints loop_band_khz, the lowest frequency from which that ratio stays within 0.5 dB and 3 deg of its value at 1 MHz. loop_gain.txt now also holds the OTA gain and phase, and `scripts/plots.py loop` recomputes the band, refuses a run whose band differs from the bench's, and draws the curve from the band edge up. Below the band the loop gain is given as the OTA gain times the feedback factor of the capacitors.

The feedback factor per side is Ci1 / (Ci1 + Cs1 + wiring + gate), computed from the kit's cap_cmim value of 0.2501 pF for 12.86 um by 12.86 um. The gate capacitance is the imaginary part of the probe current over the gate voltage at 1 MHz, read from a copy of the bench at each corner.

| term | value (pF) |
|---|---|
| Ci1, 16 units | 4.002 |
| Cs1, 4 units | 1.000 |
| wiring at the summing node and the bottom plate | 0.12 |
| ota1 gate, extracted, at 1 MHz (tt, slow, fast) | 1.425, 1.430, 1.439 |
| feedback factor | 0.611 (-4.28 dB) |

Without the gate the network alone gives 0.781, and the summing-node response of the same copy reads 0.779. The runs below used `signoff sim signoff/plasd2.toml ota1_loop --corner CORNER --out /work/runs/loop/CORNER_after` with ota1 from its extraction and bias and trimdac as schematics, 5 to 8 s of CPU each. The estimate below the band takes a single pole through the Tian reading at 100 kHz.

| corner | band from (kHz) | loop gain at 10 Hz, estimate | 1 kHz, estimate | 10 kHz, estimate | unity gain (MHz) | phase margin (deg) | CM margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 31.6 | 90.5 dB, -2.0 deg | 79.2 dB, -74.3 deg | 59.5 dB, -88.4 deg | 9.44 | 80.67 | 87.68 |
| slow | 31.6 | 90.6 dB, -1.8 deg | 80.1 dB, -72.6 deg | 60.5 dB, -88.2 deg | 10.62 | 81.38 | 88.21 |
| fast | 28.2 | 90.5 dB, -2.2 deg | 78.5 dB, -75.3 deg | 58.8 dB, -88.5 deg | 8.71 | 80.36 | 87.43 |

The OTA gain of the same runs is 94.82, 94.84 and 94.76 dB, and the unity gain, both margins and the gain are the same as before the change. ota2_loop reads its loop gain on the schematic only, with at most 1.5 dB and 3 deg of the same local effect below 1 kHz and no sign change, and no plot draws it, so it is left as it is.
