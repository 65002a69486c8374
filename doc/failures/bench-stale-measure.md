# Two bench checks passed on measures that had failed

Cause: in comparator_delay the validity tests were first written with `<`, `>` and `&`, which the ngspice control language reads as redirections, so the run stopped with "ambiguous output redirect". In clock_phases the bs check of the last cycle sampled at 15.67 us in a 15 us run. The measure failed and kept its sentinel of -1, which read as a correct low level, so the run printed its gaps as valid.

Fix: the tests use `gt`, `lt` and `and`. The clock_phases run lasts 16 us, and every sentinel is now checked explicitly, so a failed measure counts as a missing edge and the run exits with an error.
