# The model's SNDR misses the 84 dB stretch row

The sndr bench gives 83.43, 84.32 and 83.29 dB at tt, slow and fast against 85.81 dB for the ideal loop on the same record (2^17 samples, 250 Hz at -3 dBFS, seed 1), so the stretch row is missed at tt and fast. `signoff sim signoff/plasd2.toml sndr --corner C` with ota1, sampler1 and nramp from their joined extraction and the other blocks from their schematics gave the same three figures as the CI run of commit 6fedd2f. In error terms the tt record holds 33.7 uV against 25.6 uV for the ideal loop, which reads as 22 uV of impairments where the noise bench gives the model only 14.4 uV. That reading does not hold, because the bench's record is the ideal loop's best case.

## Budget

scripts/sndr_budget.py runs the model on the ideal loop with one impairment of the saved parameters at a time. Each row is run on the bench's own record and on 32 records whose tone starts later by 0 to 496 samples in steps of 16 (half a period of the tone), with seeds 1 to 32, and the mean error power of those records is given as an SNDR. The last column adds the model's noise to each row and compares it with the noise alone. The dither row is the ideal loop with 1 uV per cycle (0.09 uV in band), far below the noise, and shows how much a change of trajectory alone moves the figures. The gain row takes both amplifiers' gain against output and int1's summing-node parasitic, which acts only through the gain. The sndr bench runs at midscale with no input offset, so the input-offset row equals the ideal loop.

The table below comes from `python3 scripts/sndr_budget.py RUN/tt RUN/slow RUN/fast -j 2` on the parameters.json of the three sndr runs above (model, parameters from the block decks). It took 386 CPU seconds. Every figure is in dB.

| impairment | tt record | slow record | fast record | tt mean | slow mean | fast mean | tt with noise | slow with noise | fast with noise |
|---|---|---|---|---|---|---|---|---|---|
| ideal loop | 85.81 | 85.81 | 85.81 | 84.06 | 84.06 | 84.06 | 83.50 | 83.56 | 83.32 |
| dither | 85.96 | 85.96 | 85.96 | 84.02 | 84.02 | 84.02 | 83.50 | 83.56 | 83.32 |
| noise | 82.93 | 82.73 | 82.96 | 83.50 | 83.56 | 83.32 | 83.50 | 83.56 | 83.32 |
| gain against output | 84.78 | 85.01 | 85.81 | 84.28 | 84.00 | 84.03 | 83.44 | 83.55 | 83.29 |
| settling | 85.81 | 85.81 | 85.81 | 84.06 | 84.06 | 84.06 | 83.50 | 83.56 | 83.32 |
| capacitor ratios | 84.10 | 83.22 | 84.34 | 84.31 | 84.07 | 84.55 | 83.50 | 83.50 | 83.20 |
| comparator offset | 85.82 | 85.82 | 85.82 | 84.05 | 84.05 | 84.05 | 83.50 | 83.55 | 83.32 |
| input offset | 85.81 | 85.81 | 85.81 | 84.06 | 84.06 | 84.06 | 83.50 | 83.56 | 83.32 |
| all but noise | 85.22 | 82.94 | 83.62 | 84.00 | 84.24 | 84.47 | 83.46 | 83.43 | 83.42 |
| model | 83.43 | 84.32 | 83.29 | 83.46 | 83.43 | 83.42 | 83.46 | 83.43 | 83.42 |

## Cause

Over the 32 start phases the ideal loop gives 82.22 to 85.81 dB, 84.06 dB in the mean (31.4 uV), and the bench's record is the highest of them. Over the same 32 records the model itself ranges from 82.56 to 84.56 dB at tt, 82.36 to 84.43 dB at slow and 82.33 to 84.44 dB at fast, so whether one record reaches 84 dB depends on its start phase and seed. A single-bit second-order loop with a -3 dBFS tone settles into patterns whose in-band error moves with the start phase, and any change of the trajectory reshuffles them. Short model runs outside the script showed the size of this. Over 16 start phases the ideal loop held a third harmonic of -88 to -94 dBc and a fourth of up to -85 dBc at the band edge. 1 uV of dither with seeds 1 to 8 moved the bench's record of the ideal loop by up to 1.8 dB, and the model at tt gave 82.75, 84.27 and 84.23 dB on the bench's record with seeds 2, 3 and 4. The deltas of the single record (0 to -3.1 dB for the gain, the ratios and the noise) are therefore mostly this scatter, and no impairment beyond the noise has a lasting cost.

In the mean the noise takes 0.50 to 0.73 dB from the ideal loop, and every other impairment together moves the mean with noise by -0.13 to +0.09 dB, within the resolution of about ±0.1 dB of 32 records. The loop's equations show why these terms are small.

| impairment | value at tt, slow and fast | effect in the loop |
|---|---|---|
| ota1 gain at rest | 54,800, 55,000 and 54,400 | int1 leaks (1 + r + rp)/A = 2.3e-5 per cycle, against \|1 - z^-1\| = 0.0245 at 1 kHz |
| ota2 gain at rest | 17,400, 18,100 and 16,700 | int2 leaks 7e-5 per cycle, divided by int1's gain at the input |
| gain curve | int1 table at most 0.9 uV off its straight line up to ±1.2 V | below 5 uV at the input at full swing, acting on int1's shaped state |
| settling | 7e-29, 8e-28 and 3e-30 of the step left | exponential, so it only scales both ratios |
| int1 ratios, input and DAC | 0.2505/0.2494, 0.2492/0.2500 and 0.2523/0.2491 | signal gain +0.04, -0.03 and +0.11 dB |
| loop factor a1 a2 / b2 | 0.4997, 0.5003 and 0.4992 against 0.5 | moves the noise transfer function by less than 0.2 % |
| comparator offset | -9.2 uV | against ±0.18 V of int2 swing, shaped twice by the loop |

The stretch row is therefore held by the loop's own quantization error at -3 dBFS together with the 12.6 to 15.7 uV of in-band noise. With every block ideal and no noise the mean is 84.06 dB, so no block parameter can give the row a margin, and the 84.32 dB of the slow record is a favourable start phase and seed. A lower quantization error needs a change of the loop, such as the third-order loop that the specification names as later work.

No circuit change was made for this row. The row stays listed with the figures above as its analysis.
