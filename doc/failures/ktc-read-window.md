# ktc read the sampled charge after the DAC switches closed

The first version read the plates 20 ns after the pz fall. p2 and the reference switches close 10 ns after it, so the reading showed the reference voltage on the top plate and not the sampled charge.

The plates are now read 8.5 ns after the pz fall. By then p1i has opened and p2 has not yet closed, so both plates float.
