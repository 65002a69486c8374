# ota1 flicker dominated by its loads and sinks

Cause: in the first cut the PMOS loads (10/2 um) and the NMOS folding sinks (16/3 um) were small, and their flicker reached the input with (gm_load/gm1)^2, which was close to 1 for the sinks. With the hv models at 85 C, .noise in the ota1_loop network gave 6.9 uV/sqrt(Hz) at 1 Hz and about 21 uVrms from 1 Hz to 1 kHz at the ota1 input, against a budget of 6 uVrms referred to the modulator input.

Fix: the sinks became 32/6 um (192 um2 each) and the loads 10/8 um with their own long diode, which gave 4.4 uV/sqrt(Hz) at 1 Hz and about 15 uVrms over the band at the fast corner. The input pair (80/2 um, 0.26 pF per device) now dominates. Because the hv PMOS flicker coefficient is high (about 1.3e-9 V2 um2 at 1 Hz), meeting 6 uVrms would need several pF of gate per side, so the budget line cannot be met without chopping or correlated double sampling in the first integrator.
