# pz switch noise placed on the input leg read too high

The pz switch has no bench access, so its thermal noise was added to the input-leg source while pz is closed, on the argument that both sit in one series loop with Cs1. With a 0.5/0.45 um pz switch (6.4 kohm) that is wrong. The equivalent source then sees only the 1.26 kohm input resistance as its bandwidth limit, and the sampled noise came out above plain sampling (75 uV against 51 uV in a 24-sample run with the nramp noise off).

The pz switch is now 10/0.45 um (about 300 ohm). Its injection lands on the floating cx plate and drops out of the transferred charge, so the size costs nothing there, and its noise share on the input leg is small enough for the lumped source to hold.
