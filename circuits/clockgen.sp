* ==========================================================================
* clockgen.sp - non-overlapping switch phases at VDDD
* ==========================================================================
.subckt clockgen clk d cal_short order p1 p1i p1s p1b pr ps pz p2 p2p p2n pc
+ pch p2s p2i p3i p3s bs vddd vss

* --------------------------------------------------------------------------
* Delay taps
* --------------------------------------------------------------------------
* Each tap is one rppd into cap_cmim units followed by one gate, 25.5 kOhm
* and 0.5 pF for a gap, 51 kOhm and 1 pF for p1b. At the switch gates the
* gaps are 10 to 13 ns and p1b is 44 ns wide at the typical corner. R and C
* move together over the corners, so the smallest gap is 8.7 ns at the fast
* corner and the end of phi1 takes 38 ns at the slow corner.
xclkb  clkb   clk    vddd vss sg13g2_inv_1

* clk delayed by one gap (ca)
xrga   clkb   rga    vss  rppd w=0.5u l=50u
xcga1  rga    vss    cap_cmim w=12.86u l=12.86u
xcga2  rga    vss    cap_cmim w=12.86u l=12.86u
xca    ca     rga    vddd vss sg13g2_inv_1

* clk delayed by two gaps, inverted (cbn)
xrgb   ca     rgb    vss  rppd w=0.5u l=50u
xcgb1  rgb    vss    cap_cmim w=12.86u l=12.86u
xcgb2  rgb    vss    cap_cmim w=12.86u l=12.86u
xcbn   cbn    rgb    vddd vss sg13g2_inv_1

* clk delayed by one gap and the p1b width, inverted (cpn)
xrgp   ca     rgp    vss  rppd w=0.5u l=100u
xcgp1  rgp    vss    cap_cmim w=12.86u l=12.86u
xcgp2  rgp    vss    cap_cmim w=12.86u l=12.86u
xcgp3  rgp    vss    cap_cmim w=12.86u l=12.86u
xcgp4  rgp    vss    cap_cmim w=12.86u l=12.86u
xcpn   cpn    rgp    vddd vss sg13g2_inv_1

* clk delayed by two gaps and the p1b width (cq)
xrgq   cpn    rgq    vss  rppd w=0.5u l=50u
xcgq1  rgq    vss    cap_cmim w=12.86u l=12.86u
xcgq2  rgq    vss    cap_cmim w=12.86u l=12.86u
xcq    cq     rgq    vddd vss sg13g2_inv_1

xcan   can    ca     vddd vss sg13g2_inv_1

* clk delayed by the hand-over tap, inverted (ctn), and by one gap more at
* rgu, both with order high only. 102 kOhm and 2 pF: ota2 stays on int3
* until the decision has reached Cs2's reference switches, with p2i rising
* 155, 199 and 285 ns after the clock edge at fast, tt and slow, where the
* decision takes 13, 18 and 27 ns. int2 keeps more than 1.6 us to settle.
xcao   cao    ca     ord     vddd vss sg13g2_and2_1
xrgt   cao    rgt    vss  rppd w=0.5u l=200u
xcgt1  rgt    vss    cap_cmim w=12.86u l=12.86u
xcgt2  rgt    vss    cap_cmim w=12.86u l=12.86u
xcgt3  rgt    vss    cap_cmim w=12.86u l=12.86u
xcgt4  rgt    vss    cap_cmim w=12.86u l=12.86u
xcgt5  rgt    vss    cap_cmim w=12.86u l=12.86u
xcgt6  rgt    vss    cap_cmim w=12.86u l=12.86u
xcgt7  rgt    vss    cap_cmim w=12.86u l=12.86u
xcgt8  rgt    vss    cap_cmim w=12.86u l=12.86u
xctn   ctn    rgt    vddd vss sg13g2_inv_1

xrgu   ctn    rgu    vss  rppd w=0.5u l=50u
xcgu1  rgu    vss    cap_cmim w=12.86u l=12.86u
xcgu2  rgu    vss    cap_cmim w=12.86u l=12.86u

* --------------------------------------------------------------------------
* Phase 1 group
* --------------------------------------------------------------------------
* p1, p1i, p1s and pc rise one gap after clk rises and fall one gap after it
* falls. pz rises with them and falls with clk, which is the sampling instant.
xp1    p1     can    vddd vss sg13g2_inv_1
xpc    pc     can    vddd vss sg13g2_inv_1
xp1i   p1i    can    cal     vddd vss sg13g2_nor2_1
xp1s   p1s    can    cal     vddd vss sg13g2_nor2b_1
xpz    pz     clkb   can     vddd vss sg13g2_nor2_1

* p1b from ca to cpn, pr low from cpn falling until cbn rises
xp1b   p1b    ca     cpn     vddd vss sg13g2_and2_1
xpr    pr     cpn    cbn     vddd vss sg13g2_or2_1
xps    ps     clkb   cq      vddd vss sg13g2_nor2b_1

* --------------------------------------------------------------------------
* Phase 2 group
* --------------------------------------------------------------------------
* p2 and both DAC phases fall with clk and rise two gaps after clk falls.
xdn    d_b    d      vddd vss sg13g2_inv_1
xp2    p2     clkb   cbn     vddd vss sg13g2_and2_1
xp2p   p2p    clkb   cbn     d       vddd vss sg13g2_and3_1
xp2n   p2n    clkb   cbn     d_b     vddd vss sg13g2_and3_1

* --------------------------------------------------------------------------
* Loop order
* --------------------------------------------------------------------------
* With order low p2s copies p1, p2i is high and p3i and p3s are low. With
* order high ota2 serves int3 from two gaps after the falling edge until
* the tap (p3i), and int2 from one gap later until one gap after the
* falling edge (p2i, p3s). Cs2 tracks int1 with p3i, so its top plate
* opens at the tap, well after its bottom plate opened with p2.
xordb  ord_b  ord    vddd vss sg13g2_inv_1
xw3n   w3n    ctn    cbn     vddd vss sg13g2_nor2_1
xp3i   p3i    w3n    ord_b   vddd vss sg13g2_nor2_1
xp3s   p3s    rgu    can     vddd vss sg13g2_nor2_1
xp2i   p2i    p3s    ord_b   vddd vss sg13g2_or2_1
xp2s   p2s    ca     ord_b   p3i     vddd vss sg13g2_a21o_1

* --------------------------------------------------------------------------
* Decision, calibration and chopper state
* --------------------------------------------------------------------------
* All three take their timing from p2, which rises two gaps after the falling
* clock edge. cal then changes only while p1 is low, and pch toggles while
* nramp is held in reset by pr. bs and cal are latches open during p2, at
* half the devices of a flip-flop. d stays still through phi2, and a change
* of cal_short during phi2 passes while p1 is low, so both act as flip-flops
* on the p2 rising edge.
xlatbs  bs     d         p2     vddd vss sg13g2_dlhq_1
xlatcal cal    cal_short p2     vddd vss sg13g2_dlhq_1
xlatord ord    order     p2     vddd vss sg13g2_dlhq_1
xffch   pch    pch_b     p2     pch_b    vddd vddd vss sg13g2_dfrbp_1

* wire loads
cw_clk clk vss 10f
cw_d   d   vss 10f
cw_cal cal_short vss 10f
cw_p1  p1  vss 5f
cw_p1i p1i vss 5f
cw_p1s p1s vss 5f
cw_p1b p1b vss 5f
cw_pr  pr  vss 5f
cw_ps  ps  vss 5f
cw_pz  pz  vss 5f
cw_p2  p2  vss 8f
cw_p2p p2p vss 5f
cw_p2n p2n vss 5f
cw_pc  pc  vss 5f
cw_pch pch vss 5f
cw_bs  bs  vss 5f
cw_ord order vss 10f
cw_p2s p2s vss 5f
cw_p2i p2i vss 5f
cw_p3i p3i vss 5f
cw_p3s p3s vss 5f
.ends clockgen
