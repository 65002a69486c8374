# int2_step3 read int2 while its switches opened

Cause: the first version read int2's held value 1 ns before p2i crossed half the supply at the switch gates. At the slow corner the NMOS switches in series with Ci2 start to open well above that level, and int2's output moved by 2 mV in its last 3 ns, so both steps failed the check that the output stays within 0.05 % to the end.

Fix: int2 is read at the falling clock edge, which ends the settling window, one gap and a level shifter before p2i starts to fall.
