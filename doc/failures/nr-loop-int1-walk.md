# First integrator walked to 0.5 V in the nr_loop transient

Cause: with the decision alternating from p2p in the first cycle at both trim codes, the summing-node offset set by the trim (about 20 mV at codes 0 and 63) integrated by about 3.6 mV of differential output per cycle, because no comparator closes the loop. At code 63 the walk ran in the same direction as the first decision, and int1 reached 496 mV from VCM on one side at the typical corner within 64 cycles.

Fix: the first decision now depends on the code (p2p first at code 0, p2n first at code 63), so the alternation is centred against the walk and int1 stays within about 0.3 V per side. The 9 pF node excursion did not change, because p1b resets the Cs1 bottom plates to VCM before the nramp senses them.
