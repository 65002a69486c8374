# The first cut of the third-order phases slowed every whole-circuit run

Seen: the first netlist of the third-order mode gave each sampler2 switch a phase of its own, muxed by order in clockgen: nine new level shifters (p2s, p2c, p2b, p2t, p2i, p2ip, p2in, p3s, p3i), two mux2 cells and eight more gates, and a hand-over tap that toggled in both modes. mod_dc with order low took 316 CPU seconds for 2 settling and 8 counted cycles at tt, against 173 for the second-order netlist of the last release, and the third-order run 355. The transistor count had grown from 555 to 789, and the tap and the muxed phases added 14 % more time points.

Cause: device evaluation sets the run's CPU time (85 % of it in the rusage of both runs), so every transistor costs CPU in every run, whether it switches or not. At that rate the ten whole-circuit runs of CI would have taken about 100 CPU minutes each.

Fix: four new phases instead of nine. p2i and p3i put ota2 on int2 or int3, p3s is int2's window with order high, and p2s is Cs2's tracking phase (p1 with order low, p3i with order high). The other sampler2 paths run through two switches in series, on an old phase and on p2i or p3i, which reduce to the second-order network with order low. int2's DAC follows the comparator's own latch outputs q and qb, so it needs no decision-gated phase, and the tap is gated by order so it stands still in the second-order mode. The netlist holds 695 transistors. Side by side on the same machine, 2 settling and 4 counted cycles took 136 CPU seconds against 102 for the last release with the same 40,400 Newton iterations, so the remaining cost is the added devices. The open items keep the whole-circuit CPU and the CI time.
