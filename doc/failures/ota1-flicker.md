# ota1 flicker dominated by its input pair and sinks

Cause: in the first cut the PMOS loads (10/2 um) and the NMOS folding sinks (16/3 um) were small, and their flicker reached the input with (gm_load/gm1)^2, which was close to 1 for the sinks. With the hv models at 85 C, .noise in the ota1_loop network gave 6.9 uV/sqrt(Hz) at 1 Hz and about 21 uVrms from 1 Hz to 1 kHz at the ota1 input, against a budget of 6 uVrms referred to the modulator input. Longer loads (10/8 um) and sinks of 32/6 um left the 80/2 um input pair dominant, and the noise bench then gave 10.5 uVrms of ota1 flicker at the modulator input (7.6 uVrms from the pair). The pair ran at a gm/Id of only 8, so the sinks still had 0.95 of gm1.

Fix: the pair became 240/2 um (480 um2, gm/Id about 12) and the sinks 64/8 um (512 um2, gm 0.75 of gm1), with the bias mirror diodes at the sink length. The noise bench gives 5.0 to 5.4 uVrms of ota1 flicker over the three corners at 85 C (3.6 to 3.9 uVrms from the pair). The trimdac replica pair follows at 60/2 um, so its current density still matches. The added gate capacitance (1.2 pF per side) lowers the feedback factor only, and the phi2 loop keeps 82 deg of phase margin.
