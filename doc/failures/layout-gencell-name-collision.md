# Two nramp devices shared one generated cell

Cause: the kit's device generators name each cell by a short hash of its parameters, and two different sizes can get the same name. In the redrawn nramp the input pair halves (24/0.5 um in 4 fingers) and cascode halves (14/0.5 um in 7 fingers) both came out as one cell, so the later generation redrew the pair as well. The pair's wiring then landed on the wrong columns, and int1 and nramp failed DRC (Gat.b1, Cnt.f, pSD.j and others) and LVS.

Fix: the layout script records the parameters of every generated cell and stops with an error when a name returns with other parameters. The cascodes are drawn as one 28/0.5 um device in 14 fingers on each side, whose name is distinct, and nramp then passes DRC and LVS.
