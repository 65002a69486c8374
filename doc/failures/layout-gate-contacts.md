# Gate contacts of the kit's MOS generator broke DRC

Cause: the first cut asked sg13_hv_nmos_draw and sg13_hv_pmos_draw for gate contacts on the lower side only (topc 0), so that drains could leave the ring upwards. The generator then moves the device inside its guard ring, and KLayout reported pSD.i, pSD.i1, pSD.j and pSD.j1 (pSD enclosure of and space to the gates) on every device. With contacts on both sides and the generator's gate vias, the unused upper contacts left Metal2 pieces under the 0.144 um² minimum area (M2.d) on every 0.45 um device.

Fix: devices are drawn with contacts on both sides and no gate vias (viagate 0). Both contact rows get Metal1 of 0.44 by 0.21 um, joined by a strap where there are several fingers, and one Via1 is drawn on the first lower contact, where the gate leaves the ring on Metal2. Source and drain columns shorter than 1 um are lengthened upwards on Metal2 to the minimum area.
