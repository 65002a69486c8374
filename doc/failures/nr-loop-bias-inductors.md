# Bias inductors stall the nr_loop transient

The AC copy in nr_loop holds its nramp outputs and the broken loop input at VCM through 1 MH inductors, because nramp has no common-mode feedback and its outputs would otherwise rail. At the fast corner the transient in the same deck stopped at its first step with "timestep too small" on node vcm.

The inductors are shrunk to 1 uH by `alter` after the AC analysis. That pins the static copy at VCM and lets the transient run.
