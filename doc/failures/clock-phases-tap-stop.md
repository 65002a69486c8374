# A shorter hand-over tap made clock_phases stop at the slow corner

Seen: p2i rose 285 ns after the clock edge at the slow corner (199 ns at tt, 155 ns at fast), against about 200 ns in the plan. The tap resistor was cut from 200 to 140 um of rppd to bring it to about 200 ns. clock_phases with order high then stopped at the slow corner with a timestep too small at 14.71 us, 37 ns after the last falling clock edge, at p2's rise, naming the node clk, while fast still gave a decision margin of 97.3 ns.

Cause: the stop of design review R20. The kit's PSP 103.6 Verilog-A bounds no Newton iterate, so a stop of this kind appears or moves with any numerical change of the netlist, here a shorter RC tap.

Fix: the tap stays at 200 um (102 kOhm into 2 pF), where clock_phases ran to its end at every corner. The longer tap costs nothing that a row sees: the decision margin is 134 ns at fast and 242 ns at slow against 50 ns, and int2 still has 1.67 us of phi1 at slow to settle in 217 ns.
