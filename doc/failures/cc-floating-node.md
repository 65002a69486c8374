# Operating point fails on the Cc middle node

Cc is two cap_cmim units in series, and the node between them has no DC path. At the fast corner, dynamic gmin stepping, true gmin stepping and source stepping all failed. ngspice then fell back to a transient operating point, which left the open-loop nramp at a wrong bias and gave a loop gain of 0.5 dB with a 161 degree phase margin.

The nr_loop and ktc decks now set `.options rshunt=1e12`. Its 1 Tohm leaks nothing noticeable within a cycle. The whole-circuit decks start from a supply ramp with every node at zero, so they need no operating point there.
