# Comparator held its previous decision at 1 mV

Cause: in the first cut the SR latch was a NAND pair driven straight from the StrongARM output nodes sp and sn. The gate capacitance that a NAND input presents depends on the state the latch holds, so sp and sn were loaded unequally after every decision. In comparator_delay at the typical corner q stayed high through a -1 mV decision, which means a hysteresis of more than 1 mV, and the latch also started metastable at the operating point with q and qb at 1.31 V.

Fix: a small inverter now buffers each of sp and sn (1/0.45 um PMOS, 0.5/0.45 um NMOS), and the latch is a NOR pair driven by the buffered nodes. Both inverters start from VDDA at every decision, so the load no longer depends on history. The comparator now decides correctly at +-1 mV and at +-0.1 mV, in 0.85 ns at the slow corner.
