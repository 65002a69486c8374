* ==========================================================================
* plasd2.sp - second- or third-order delta-sigma modulator, top level
* ==========================================================================
.subckt plasd2 vinp vinn vrefp vrefn vcm ibias clk trim0 trim1 trim2 trim3
+ trim4 trim5 cal_short order bs vdda vddd vss

* --------------------------------------------------------------------------
* Phases and decision
* --------------------------------------------------------------------------
xclocks clk d cal_short order trim0 trim1 trim2 trim3 trim4 trim5 bs
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pc pch pch_b p2s p2s_b p2i p2i_b p3i p3i_b
+ p3s p3s_b c0 c1 c2 c3 c4 c5 vdda vddd vss clocks

xdown q d vdda vddd vss level_down

* --------------------------------------------------------------------------
* Analog core
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda vss bias

xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda vss trimdac

xint1 vinp vinn vrefp vrefn vcm o1p o1n trimp trimn ib_ota1 ib_nr
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pch pch_b vdda vss int1

* int2's DAC with order high takes the decision from the comparator's latch
xint2 o1p o1n vrefp vrefn vcm o2p o2n ib_ota2 q qb
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b p2s p2s_b p2i p2i_b
+ p3i p3i_b p3s p3s_b vdda vss int2

xcomp o2p o2n pc q qb vdda vss comparator
.ends plasd2
