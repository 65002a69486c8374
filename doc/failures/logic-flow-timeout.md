# The logic top's flow passed the sign-off's 30-minute command time-out

The logic top (controller and decimator) went through the OpenROAD flow in 24 to 26 minutes beside the whole-circuit runs in two CI runs on this machine. In a third CI run, on a machine of the same kind, the flow had not finished after 30 minutes, the sign-off's time-out for a command, so logic_route, logic_setup and logic_hold gave no value and the sign-off failed.

Detailed routing took most of it: in the last run of the flow outside CI, 18 of its 21 minutes on two threads and 33 of its 40 CPU minutes. Two settings of the flow made that work larger than the design needs:

- PLACE_DENSITY was 0.65 while the cells fill 0.53 of the core, so global placement packed them into about four fifths of it. The first pass of the router left 4,700 shorts and spacing errors, mostly on Metal2, and three more passes cleared them.
- HOLD_SLACK_MARGIN was 0.15 ns on top of the 0.1 ns clock uncertainty. The repair put 1,413 delay cells (23,074 um2) into the netlist, 1,151 of them on the loops that hold the sample buffer's entries. Each such loop runs from a flip-flop's output back to its own input through the write-enable multiplexer, so it sees no clock skew.

## Fix

PLACE_DENSITY is 0.56, just above the cells' fill, and HOLD_SLACK_MARGIN is 0.05 ns. On this machine, with three flows sharing it, detailed routing then took 22 CPU minutes instead of 33, the flow 28 instead of 40, and hold repair added 2 delay cells. The routed cells are 176,632 um2 instead of 202,888. After routing, the worst hold slack is 0.062 ns at fast with the 5 % derate (0.110 ns before) and the worst setup slack 1904.8 ns at slow, with 0 violations. The flow now runs on four threads: 9.6 minutes beside one other flow run, and 14 minutes (35 CPU minutes, 10 of them in detailed routing) beside the whole-circuit runs in the CI run of commit 8f46d11, with the same routed result. Padding every cell by one site as well cut the router's CPU time by another 7 % but left 0.028 ns of hold slack, so it was not taken.
