# ota2_loop lost its operating point with the third integrator

Cause: with sampler2 and sampler3 in the loop, the plates of the integrator that ota2 does not serve, Cd2's bottom plate and the node between Cs2's two VCM switches float between off switches. The operating point of the second-order loop and of int2 in phi1 failed with every node at NaN. With those nodes held, the slow corner's first operating point of int2 in phi1 still failed and fell back to a transient one, in which the inductors are open. The CMFB levelling then alternated between the right point and one with the outputs at 1.97 V, and the deck printed the margins of the wrong one without notice.

Fix: each floating node is held at DC through a 1e9 H inductor to the node that its switch joins it to, so nothing changes where the switch is on. A nodeset of the CMFB sense node near v(ib) and of the probe nodes at 1.5 V gives a clean first operating point at every corner, and the run fails when the CMFB level residual exceeds 1 mV (0.2 to 16 uV when it settles).
