# A stale word is flagged valid when cal_done is first seen on a word edge

The decimator restarts its fill count at edge n + 1 when cal_done changes at edge n. Word m is flagged valid when cal_done is high at edge 64m + 64, the edge that takes its newest sample, and when the latest restart at or before that edge is old enough. If cal_done is first seen high at edge n = 64m + 64, the restart at n + 1 comes one edge too late for word m. That word is flagged valid although every one of its bits (edges 64m - 2048 to 64m + 60) was taken before cal_done rose. At every other phase of cal_done the word edge falls after the restart and the word is held back.

This phase is the one the chip takes. plasd2_cal raises cal_done on its edge 29,375, and the decimator has the same two-flop reset release, so cal_done is first seen at edge 29,376 = 64 x 459. Word 458 is then flagged valid while it still reads the shorted input and the trial codes, which is the fault of design review R25.

The integer model shows it. With a density of 0.5 (0 V) until cal_done rises and 0.9 (+1 V) after it, cal_done first seen at edge 29,376 gives word 458 reading 0 as valid, and 63 other phases of cal_done (one word period) give no word off the DC word by more than 0.1 %.

## Fix

The fill count now restarts at the edge n that first sees cal_done changed, as it does for a mode change (r = n in both cases), in plasd2_dec and in the integer model together. The sweep over the 64 phases of cal_done gives no stale word with that rule, and the first valid word with cal_done high from reset is word 32. The test test_no_stale_word_after_cal_done_on_a_word_edge holds the case of edge 29,376.
