# The drawn rppd was no resistor to LVS

Cause: Magic's IHP technology writes rppd without the EXTBlock layer (111/0), so the first extraction of ota1 found no rppd, and the loop-break resistor's two nets, cms and cmg, were left unmatched. Once int1 was written in the same Magic session after the leaves, the resistor's pSD also came out as a ring around the body instead of a full cover, and DRC reported EXTB.c (EXTBlock space to pSD) while LVS again found no resistor.

Fix: `make layout` runs scripts/gds_extblock.py on every GDS it writes. In each cell that holds a PolyRes marker, the script adds EXTBlock over the body and its contact heads, grown by 0.2 um, and fills the pSD ring back to its bounding box. ota1 and int1 then pass DRC and LVS.
