# ktc kept the pz switch noise on after the switch opened

Cause: the noise of the p1b and pz switches is carried by the input-leg source while each switch is closed, and the deck ended it at fixed times, 51 ns and 1 ns after the pz edge starts. The pz switch opens when its gate falls to about one threshold above the 9 pF node, which is 0.3 ns into the 2 ns edge at the slow corner (3.0 V) and later at tt and fast. At the slow corner the pz noise density therefore stayed on the input leg for about 0.7 ns after the plates were isolated, and the sampled noise with noise reduction read high there, most of all where the supply is lowest.

Fix: a DC sweep of a replica of each switch (same size, source at VCM) finds the gate level at which its conductance falls to a tenth of its full-drive value, and each noise window ends where the 2 ns edge crosses that level at the corner being run. ktc prints both opening instants.
