# ngspice per-device noise totals wrong for the kit's OSDI devices

Cause: in the integrated noise plot, the total that ngspice reports for one sg13_hv device or rppd resistor inside a subcircuit can exceed the sum of its own noise sources by orders of magnitude (16.8 mV against 5.2 uV for one ota1 input device over 1 Hz to 1 kHz). The first noise bench summed those totals and gave 36 mVrms. The total vector names also end in a space, so they are easy to miss when indexed by name.

Fix: the noise bench sums the individual sources of every device (flicker, idid, igig, rbulk, rgate, rwell and the junction terms for MOS, the body and end terms for resistors). Their root sum of squares matches onoise_total of the whole circuit to four digits.
