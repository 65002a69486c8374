# The int1 configuration could not read the schematic of int1

Cause: signoff/int1.toml took circuits/int1.sp alone as the schematic of int1. That file only connects ota1, sampler1 and nramp, so `signoff sim signoff/int1.toml int1_settle` stopped with "the schematic of int1 has no .subckt sampler1, which int1 uses" before any simulation. The earlier int1_settle deck also instantiated clocks, int2 and the comparator, which that configuration does not supply.

Fix: the schematic of int1 in signoff/int1.toml is the list of int1.sp, ota1.sp, sampler1.sp and nramp.sp, which LVS of the drawn int1 needs as well. int1_settle now carries int1 with sampler2, trimdac and bias only, and includes those files itself. It runs in both configurations and gives 189.57 ns at the typical corner in each.
