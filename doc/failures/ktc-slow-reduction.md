# Noise reduction stays below 2 dB at the slow corner

With the cascoded nramp (loop gain 42 to 44 dB at 1 kHz, crossover 0.55 to 0.62 MHz at every corner) ktc gives a sampling-phase reduction of 3.36 dB at tt and 4.88 dB at fast, but 0.85 dB at slow, up from -0.2 dB with the uncascoded nramp. The sampled noise with noise reduction is 57, 56 and 62 uV at tt, fast and slow while plain sampling gives 84, 98 and 68 uV, so the residual does not fall with temperature as plain sampling does.

Ruled out so far: the loop gain and bandwidth, which are alike at all three corners; the injected densities, which are equal or lower at slow; and the end of the pz noise window. With each window ending where a replica switch opens at the corner (0.3 ns into the pz edge at slow, against 1 ns before), the slow-corner reduction stayed at 0.85 dB, so that change was withdrawn. The cause is open.
