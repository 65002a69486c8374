# The largest trim step exceeded 0.70 mV under mismatch

Cause: the calibration bench takes the ota1 input offset at all 64 trim codes for each fixed-seed mismatch sample. With 20 samples the largest step between neighbouring codes was 0.637 to 0.815 mV at the typical corner (11 samples above 0.70 mV), 0.637 to 0.822 mV at the slow corner (10 above) and 0.642 to 0.813 mV at the fast corner (12 above). The nominal trimdac gave 0.658 mV. Two effects added up. The mean step over the 63 codes spread from 0.589 to 0.714 mV between samples, which pointed at the replica pair, its difference mirror (xmref and xmx, 2/4 um each) and the 1/16 divider xmpd. The binary sources then added their own DNL at the major carries, where the largest step sat at 31 to 32 in half of the slow samples and at 59 to 60, 7 to 8 and 3 to 4 in the others. The trim range spread from 37.1 to 46.3 mV, so some samples also fell short of the 40 mV span of the trim target.

Estimated from the kit's mismatch coefficients and the operating points, the largest contribution was the subtracting mirror xmna and xmnb (8/4 um at gm/Id 8), whose error in the 4.4 uA of xmra reached the 1.4 uA difference three times larger. The replica pair offset (about 3 % of its 21 mV drive), xmref and xmx, and the 1.7 % divider tap, whose 1/9.6 um rppd mismatches by about 0.5 %, came next.

Fix: every device in the gain path of the unit current is now long and strongly inverted, and the replica runs at half its former current with twice the drive.

| device | before | after | reason |
|---|---|---|---|
| xmt0, xmt1 | 10/2, 20/2 um, 10 uA tail | 18/7 um each, 5 uA tail | gm/Id near 5, still saturated at the slow corner |
| xmra, xmrb | 60/2 um | 150/10 um | same current per square as ota1, 1500 um2 each |
| xrb | 1/9.6 um, 21 mV drive | 3/63.8 um, 44 mV drive | halves the common current against the difference |
| xmna, xmnb, xmref, xmx | 8/4 and 2/4 um | 3/40 um, gm/Id near 3 | mirror error below 0.3 % |
| xmpd and sources | unit 1/8 um, gm/Id 8 | unit 1/80 um, gm/Id 2.7 | carry DNL near 1 % of an LSB |

The nominal step, from trim_sweep, is 0.661 mV at the typical corner and 0.659 mV at the slow corner, with a range of 41.6 and 41.5 mV. The corner spread of the nominal step fell from 0.651 to 0.666 mV to within 0.4 %, because the long mirrors no longer add a corner-dependent error to the small difference current. The calibration bench then gives the figures below (20 samples each).

| corner | largest trim_step_mv | trim_range_mv |
|---|---|---|
| tt | 0.6815 | 41.14 to 42.23 |
| slow | 0.6801 | 40.93 to 42.08 |
| fast | 0.6827 | 41.33 to 42.36 |

In the same sweep run outside the bench, the largest step sat near the ends of the code range (steps 0, 1 and 62) in 12 of 20 typical samples, where the ota1 pair itself is least linear, and at 3 to 4 and at the carries 31 to 32, 55 to 56 and 59 to 60 in the others. trimdac draws 57 uW at the typical corner, against 73 uW before, and adds about 42 fF to each of trimp and trimn (20 fF of it the wire estimate), 11 fF less than before, because the steering switches and the unit widths are unchanged. The 20 pF of gate on pd gives a start-up time constant of about 5 us. ota1_loop at the slow corner gives 94.8 dB and 81.2 degrees with the new trimdac.
