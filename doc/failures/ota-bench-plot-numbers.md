# Levelling operating points emptied the OTA loop-gain arithmetic

Cause: ota1_loop and ota2_loop now set the CMFB sense level with a few `op` runs before the AC analyses, in place of a controlled source. ngspice numbers each new plot from a counter that those runs had already advanced, so the first AC plot was named ac4 and not ac1. The loop-gain expressions read ac1.bdm and ac3.bcm, found nothing, and the runs printed only the power and the gains at +-0.5 V.

Fix: each levelling plot is destroyed as soon as its level has been read, which resets the numbering, so the AC plots are again ac1 to ac4.
