# Size comments after a device line broke the netlist

Cause: the first cut of level_up, level_down and comparator carried the sizing reason on the device line after a `*`. SPICE takes `*` as a comment only in the first column, so the words after it became extra nodes and the last word became the subcircuit name. signoff reported that level_up used an unknown subcircuit `gate`.

Fix: every sizing comment is now a line of its own above the device.
