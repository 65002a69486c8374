* ==========================================================================
* clocks.sp - clock phases and trim code at VDDA
* ==========================================================================
.subckt clocks clk d cal_short order trim0 trim1 trim2 trim3 trim4 trim5 bs
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pc pch pch_b p2s p2s_b p2i p2i_b p3i p3i_b
+ p3s p3s_b c0 c1 c2 c3 c4 c5 vdda vddd vss

xclock clk d cal_short order lp1 lp1i lp1s lp1b lpr lps lpz lp2 lp2p lp2n lpc
+ lpch lp2s lp2i lp3i lp3s bs vddd vss clockgen

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------
xup_p1   lp1   p1   p1_b   vddd vdda vss level_up
xup_p1i  lp1i  p1i  p1i_b  vddd vdda vss level_up
xup_p1s  lp1s  p1s  p1s_b  vddd vdda vss level_up
xup_p1b  lp1b  p1b  p1b_b  vddd vdda vss level_up
xup_pr   lpr   pr   pr_b   vddd vdda vss level_up
xup_ps   lps   ps   ps_b   vddd vdda vss level_up
xup_pz   lpz   pz   pz_b   vddd vdda vss level_up
xup_p2   lp2   p2   p2_b   vddd vdda vss level_up
xup_p2p  lp2p  p2p  p2p_b  vddd vdda vss level_up
xup_p2n  lp2n  p2n  p2n_b  vddd vdda vss level_up
xup_pc   lpc   pc   pc_b   vddd vdda vss level_up
xup_pch  lpch  pch  pch_b  vddd vdda vss level_up

* sampler2, sampler3 and the ota2 hand-over
xup_p2s  lp2s  p2s  p2s_b  vddd vdda vss level_up
xup_p2i  lp2i  p2i  p2i_b  vddd vdda vss level_up
xup_p3i  lp3i  p3i  p3i_b  vddd vdda vss level_up
xup_p3s  lp3s  p3s  p3s_b  vddd vdda vss level_up

* --------------------------------------------------------------------------
* Trim code
* --------------------------------------------------------------------------
xup_c0   trim0 c0   c0_b   vddd vdda vss level_up
xup_c1   trim1 c1   c1_b   vddd vdda vss level_up
xup_c2   trim2 c2   c2_b   vddd vdda vss level_up
xup_c3   trim3 c3   c3_b   vddd vdda vss level_up
xup_c4   trim4 c4   c4_b   vddd vdda vss level_up
xup_c5   trim5 c5   c5_b   vddd vdda vss level_up
.ends clocks
