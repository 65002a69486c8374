# The planted bias fault voided int1_settle at fast instead of failing it

Seen: in the CI run of commit 4b8f2eb the fault bias_ota1_mirror was not caught. With the patch applied, int1_settle gave 1927 ns at tt and slow, but at fast one cycle's measure of the last crossing of the 0.05 % band failed ("out of interval"), the bench printed "no settling time found" and ngspice left with exit code 1, so signoff read an error for the row instead of a failure.

Cause: the deck took the whole phase as the settling time only when the output was still outside the band just before the end of phi2. A step whose last crossing could not be found at all, with the output inside the band at the end, kept the sentinel 1e9 and voided the run.

Fix: a step whose last crossing of the band can't be found also counts as taking the whole phase. With the fault the row now reads 1927 ns at tt, slow and fast in both orders, and without it int1_settle gives the same figures as before (361.87 and 315.92 ns at fast).
