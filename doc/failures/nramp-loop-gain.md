# nramp loop gain fell short at the slow corner

Cause: the amplifier gain was set by the 48/0.5 um input devices alone. Their gm/gds is about 50 at every corner (6 uS of gds at 14 uA, against 0.05 uS for the 2 um PMOS loads), so nramp gave about 35 dB and the noise-reduction loop about 14 dB. ktc's sampling-phase reduction was 2.2 dB at tt and 3.4 dB at fast, and the sampled noise rose 0.2 dB above plain sampling at the slow corner.

Fix: NMOS cascodes on the input pair, with the input devices unchanged so that their gate capacitance on the bottom plates stays the same. The cascode gate is one cascode Vgs plus 0.15 V above the tail node. It comes from a diode at the cascode current density whose 1 uA returns into the tail through a 150 kohm rhigh resistor, so the input devices keep their Vds at every corner and the outputs keep the most room below VCM. The open-loop gain is now 62 dB at tt, 64 dB at slow and 54.5 dB at fast.
