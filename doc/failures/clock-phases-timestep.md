# clock_phases stopped with a time step too small at the clk pin

Cause: with a 1 ns maximum step the typical-corner run stopped at 6.88 us with "Timestep too small, trouble with node clk". The clk pin of clockgen had no capacitance of its own besides one inverter gate behind the 50 Ohm rppd source resistor, and the same deck had run with a 0.1 ns step.

Fix: clockgen now carries 10 fF estimated wire loads on its clk, d and cal_short inputs, which are routed nodes in any case. The run completes at all three corners with the 1 ns step.
