# The largest trim step exceeded 0.70 mV under mismatch

Cause: the calibration bench takes the ota1 input offset at all 64 trim codes for each fixed-seed mismatch sample. With 20 samples the largest step between neighbouring codes was 0.637 to 0.815 mV at the typical corner (11 samples above 0.70 mV), 0.637 to 0.822 mV at the slow corner (10 above) and 0.642 to 0.813 mV at the fast corner (12 above). The nominal trimdac gives 0.658 mV. Two effects add up. The mean step over the 63 codes spreads from 0.589 to 0.714 mV between samples, which points at the replica pair, its difference mirror (xmref and xmx, 2/4 um each) and the 1/16 divider xmpd. The binary sources then add their own DNL at the major carries, where the largest step sat at 31 to 32 in half of the slow samples and at 59 to 60, 7 to 8 and 3 to 4 in the others. The trim range spread from 37.1 to 46.3 mV, so some samples also fall short of the 40 mV span of the trim target, although the offset before trim (within 1.5 mV) stays far inside it and the offset_before row passes.

Fix: open. The gain spread of the unit current must shrink to a few percent (larger xmref, xmx and xmpd, or a longer replica pair), and the binary sources need more area or a segmented MSB so that the carry at code 32 stays within 0.1 LSB. The nominal step cannot simply be lowered, because the range must stay at least 40 mV at 63 steps.
