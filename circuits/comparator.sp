* ==========================================================================
* comparator.sp - StrongARM latch with SR output latch
* ==========================================================================
.subckt comparator inp inn clk q qb vdda vss

* --------------------------------------------------------------------------
* StrongARM latch
* --------------------------------------------------------------------------
* 4/0.45 um: tail, fast first-phase discharge
xtail  tail clk  vss  vss  sg13_hv_nmos w=4u l=0.45u ng=2
* 8/0.5 um: input pair, gm for 1 mV with modest kickback
xinp   dp   inp  tail vss  sg13_hv_nmos w=8u l=0.5u  ng=4
xinn   dn   inn  tail vss  sg13_hv_nmos w=8u l=0.5u  ng=4

* Node sp sits above the inp side and falls when inp > inn.
* 2/0.45 um: cross-coupled pairs, regeneration gm
xnp    sp   sn   dp   vss  sg13_hv_nmos w=2u l=0.45u
xnn    sn   sp   dn   vss  sg13_hv_nmos w=2u l=0.45u
xpp    sp   sn   vdda vdda sg13_hv_pmos w=2u l=0.45u
xpn    sn   sp   vdda vdda sg13_hv_pmos w=2u l=0.45u

* 1/0.45 um: reset to VDDA while clk is low, also clears dp and dn
xrsp   sp   clk  vdda vdda sg13_hv_pmos w=1u l=0.45u
xrsn   sn   clk  vdda vdda sg13_hv_pmos w=1u l=0.45u
xrdp   dp   clk  vdda vdda sg13_hv_pmos w=1u l=0.45u
xrdn   dn   clk  vdda vdda sg13_hv_pmos w=1u l=0.45u

* --------------------------------------------------------------------------
* Isolation inverters
* --------------------------------------------------------------------------
* The SR latch must not load sp and sn directly. A NAND input presents a
* capacitance that depends on the held state, which gave the latch several
* mV of hysteresis. These inverters both start from VDDA at every decision.
* 1/0.45 and 0.5/0.45 um: small equal loads on sp and sn
xip_p  setp sp   vdda vdda sg13_hv_pmos w=1u   l=0.45u
xip_n  setp sp   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xin_p  setn sn   vdda vdda sg13_hv_pmos w=1u   l=0.45u
xin_n  setn sn   vss  vss  sg13_hv_nmos w=0.5u l=0.45u

* --------------------------------------------------------------------------
* SR latch
* --------------------------------------------------------------------------
* NOR pair set by setp and reset by setn. Both are low during the StrongARM
* reset, so q and qb hold through phi2.
* 2/0.45 um series PMOS, 1/0.45 um NMOS: drives the level_down input
xq_pa  xq   setn vdda vdda sg13_hv_pmos w=2u l=0.45u
xq_pb  q    qb   xq   vdda sg13_hv_pmos w=2u l=0.45u
xq_na  q    setn vss  vss  sg13_hv_nmos w=1u l=0.45u
xq_nb  q    qb   vss  vss  sg13_hv_nmos w=1u l=0.45u
xqb_pa xqb  setp vdda vdda sg13_hv_pmos w=2u l=0.45u
xqb_pb qb   q    xqb  vdda sg13_hv_pmos w=2u l=0.45u
xqb_na qb   setp vss  vss  sg13_hv_nmos w=1u l=0.45u
xqb_nb qb   q    vss  vss  sg13_hv_nmos w=1u l=0.45u

* wire loads
cw_sp  sp   vss 2f
cw_sn  sn   vss 2f
cw_setp setp vss 1f
cw_setn setn vss 1f
cw_q   q    vss 5f
cw_qb  qb   vss 5f
.ends comparator
