# Noise bench operating point pulled by junction leakage

Cause: the first noise bench set the integrator DC point with noiseless 1 Tohm resistors across Ci1 and from the outputs to the CMFB sense node, so that their pole sat near 0.04 Hz. At 85 C the kit's junction and resistor-body leakage is of the order of a picoampere, which across 1 Tohm moved the output common mode by up to 0.85 V and left 0.28 V between the outputs. The Newton and gmin-stepping operating points also failed, and the transient fallback stopped long before the second-scale time constants settled.

Fix: the DC paths are 1e15 H inductors, which carry no DC drop and resonate with Ci1 near 2.5 mHz, far below the band. The bench prints the gain at 1 Hz and 1 kHz (both -12.04 dB, which is Cs1/Ci1) to show that the band is flat.
