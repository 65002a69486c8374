# nramp outputs drifted together while it sensed

Cause: the 15 uA loads, mirrored from ib, and the 30 uA tail, mirrored through a second branch, were two current sources in series with nothing to set the level between them. In the typical-corner run both 9 pF nodes ramped by about 30 mV in every sensing window, and a 1 % imbalance under mismatch would have moved them by about 65 mV.

Fix: a common-mode loop. Two long NMOS pairs compare each 9 pF node with vcm, and their vcm halves feed a PMOS diode whose gate drives both loads at 14 times its current, so a rising output common mode lowers the load current. The sense pairs take 2 uA in all, paid for by a smaller bias branch. nr_loop prints the loop's phase margin, and nr_excursion checks the node excursion at the pz fall over 20 mismatch samples.
