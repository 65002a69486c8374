* ==========================================================================
* sampler2.sp - second integrator input network and ota2 hand-over
* ==========================================================================
.subckt sampler2 inp inn vrefp vrefn vcm sump sumn outp outn q qb
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b p2s p2s_b p2i p2i_b
+ p3i p3i_b p3s p3s_b vdda vss

* With order low p2s copies p1, p2i is high and p3i and p3s are low, so
* every path below that runs through p2i, p3i or p3s reduces to the
* second-order network. With order high Cs2 tracks int1 in p2s (phi2) and
* is int2's DAC capacitor in p3s. Cd2 then never reaches int2's summing
* node, because p2 and p2i never overlap, and only loads Cs2's bottom plate
* in phi2.

* --------------------------------------------------------------------------
* Positive side
* --------------------------------------------------------------------------
* Cs2 top plate to int1, 4/0.45 and 8/0.45 um: about 700 ohm into 0.5 pF
xminpn  inp   p2s    tsp  vss  sg13_hv_nmos w=4u l=0.45u
xminpp  inp   p2s_b  tsp  vdda sg13_hv_pmos w=8u l=0.45u ng=2

* Cs2 top plate to VCM in phi2, order low
xmcmpn  vcm   p2     tcp  vss  sg13_hv_nmos w=4u l=0.45u
xmcmpp  vcm   p2_b   tcp  vdda sg13_hv_pmos w=8u l=0.45u ng=2
xmcgp   tcp   p2i    tsp  vss  sg13_hv_nmos w=8u l=0.45u ng=2

* Cs2 top plate to its reference node in p3s, order high. The comparator's
* latch holds the node at vrefp or vrefn from the decision on, and the
* 1.25 V between the references keeps both devices off near mid-rail.
xmrpn   tsp   p3s    rfp  vss  sg13_hv_nmos w=2u l=0.45u
xmrpp   tsp   p3s_b  rfp  vdda sg13_hv_pmos w=4u l=0.45u
xmrap   rfp   qb     vrefp vdda sg13_hv_pmos w=4u l=0.45u
xmrbp   rfp   qb     vrefn vss  sg13_hv_nmos w=2u l=0.45u

* Cs2, 2 units
xcsp_1  bsp   tsp   cap_cmim w=12.86u l=12.86u
xcsp_2  bsp   tsp   cap_cmim w=12.86u l=12.86u

* Cs2 bottom plate to VCM in p1b, and in phi2 with order high
xmbvp   bsp   p1b   vcm   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmbwp   bsp   p2    bwp   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmbxp   bwp   p3i   vcm   vss  sg13_hv_nmos w=8u l=0.45u ng=2

* Cs2 and Cd2 bottom plates to int2 in phi2, order low, and Cs2's alone in
* p3s, order high
xmbsp   bsp   p2    mdp   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmdsp   bdp   p2    mdp   vss  sg13_hv_nmos w=4u l=0.45u
xmmsp   mdp   p2i   s2p   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmbtp   bsp   p3s   s2p   vss  sg13_hv_nmos w=8u l=0.45u ng=2

* DAC, Cd2 top plate
xmdcpn  vcm   p1    tdp  vss  sg13_hv_nmos w=2u l=0.45u
xmdcpp  vcm   p1_b  tdp  vdda sg13_hv_pmos w=4u l=0.45u
xmdapn  vrefp p2p   tdp  vss  sg13_hv_nmos w=2u l=0.45u
xmdapp  vrefp p2p_b tdp  vdda sg13_hv_pmos w=4u l=0.45u
xmdbpn  vrefn p2n   tdp  vss  sg13_hv_nmos w=2u l=0.45u
xmdbpp  vrefn p2n_b tdp  vdda sg13_hv_pmos w=4u l=0.45u

* Cd2, 1 unit, bottom plate to VCM in p1b
xcdp_1  bdp   tdp   cap_cmim w=12.86u l=12.86u
xmdvp   bdp   p1b   vcm   vss  sg13_hv_nmos w=4u l=0.45u

* Ci2, 8 units
xcip_1  s2p   i2p   cap_cmim w=12.86u l=12.86u
xcip_2  s2p   i2p   cap_cmim w=12.86u l=12.86u
xcip_3  s2p   i2p   cap_cmim w=12.86u l=12.86u
xcip_4  s2p   i2p   cap_cmim w=12.86u l=12.86u
xcip_5  s2p   i2p   cap_cmim w=12.86u l=12.86u
xcip_6  s2p   i2p   cap_cmim w=12.86u l=12.86u
xcip_7  s2p   i2p   cap_cmim w=12.86u l=12.86u
xcip_8  s2p   i2p   cap_cmim w=12.86u l=12.86u

* ota2 on int2 while p2i is high, the input side at VCM as the bottom
* plate switches; 300 ohm on the output side puts Ci2's pole near 250 MHz
xmaip   sump  p2i   s2p   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xmaonp  outp  p2i   i2p   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xmaopp  outp  p2i_b i2p   vdda sg13_hv_pmos w=16u l=0.45u ng=4

* wire loads
cw_tsp  tsp  vss 12f
cw_tdp  tdp  vss 6f
cw_bsp  bsp  vss 12f
cw_bdp  bdp  vss 6f
cw_s2p  s2p  vss 20f
cw_i2p  i2p  vss 20f
cw_sump sump vss 10f
cw_outp outp vss 20f

* --------------------------------------------------------------------------
* Negative side
* --------------------------------------------------------------------------
* Cs2 top plate to int1
xminnn  inn   p2s    tsn  vss  sg13_hv_nmos w=4u l=0.45u
xminnp  inn   p2s_b  tsn  vdda sg13_hv_pmos w=8u l=0.45u ng=2

* Cs2 top plate to VCM in phi2, order low
xmcmnn  vcm   p2     tcn  vss  sg13_hv_nmos w=4u l=0.45u
xmcmnp  vcm   p2_b   tcn  vdda sg13_hv_pmos w=8u l=0.45u ng=2
xmcgn   tcn   p2i    tsn  vss  sg13_hv_nmos w=8u l=0.45u ng=2

* Cs2 top plate to its reference node, references crossed
xmrnn   tsn   p3s    rfn  vss  sg13_hv_nmos w=2u l=0.45u
xmrnp   tsn   p3s_b  rfn  vdda sg13_hv_pmos w=4u l=0.45u
xmran   rfn   q      vrefp vdda sg13_hv_pmos w=4u l=0.45u
xmrbn   rfn   q      vrefn vss  sg13_hv_nmos w=2u l=0.45u

* Cs2, 2 units
xcsn_1  bsn   tsn   cap_cmim w=12.86u l=12.86u
xcsn_2  bsn   tsn   cap_cmim w=12.86u l=12.86u

* Cs2 bottom plate to VCM
xmbvn   bsn   p1b   vcm   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmbwn   bsn   p2    bwn   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmbxn   bwn   p3i   vcm   vss  sg13_hv_nmos w=8u l=0.45u ng=2

* Cs2 and Cd2 bottom plates to int2
xmbsn   bsn   p2    mdn   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmdsn   bdn   p2    mdn   vss  sg13_hv_nmos w=4u l=0.45u
xmmsn   mdn   p2i   s2n   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmbtn   bsn   p3s   s2n   vss  sg13_hv_nmos w=8u l=0.45u ng=2

* DAC, Cd2 top plate
xmdcnn  vcm   p1    tdn  vss  sg13_hv_nmos w=2u l=0.45u
xmdcnp  vcm   p1_b  tdn  vdda sg13_hv_pmos w=4u l=0.45u
xmdann  vrefn p2p   tdn  vss  sg13_hv_nmos w=2u l=0.45u
xmdanp  vrefn p2p_b tdn  vdda sg13_hv_pmos w=4u l=0.45u
xmdbnn  vrefp p2n   tdn  vss  sg13_hv_nmos w=2u l=0.45u
xmdbnp  vrefp p2n_b tdn  vdda sg13_hv_pmos w=4u l=0.45u

* Cd2, 1 unit
xcdn_1  bdn   tdn   cap_cmim w=12.86u l=12.86u
xmdvn   bdn   p1b   vcm   vss  sg13_hv_nmos w=4u l=0.45u

* Ci2, 8 units
xcin_1  s2n   i2n   cap_cmim w=12.86u l=12.86u
xcin_2  s2n   i2n   cap_cmim w=12.86u l=12.86u
xcin_3  s2n   i2n   cap_cmim w=12.86u l=12.86u
xcin_4  s2n   i2n   cap_cmim w=12.86u l=12.86u
xcin_5  s2n   i2n   cap_cmim w=12.86u l=12.86u
xcin_6  s2n   i2n   cap_cmim w=12.86u l=12.86u
xcin_7  s2n   i2n   cap_cmim w=12.86u l=12.86u
xcin_8  s2n   i2n   cap_cmim w=12.86u l=12.86u

* ota2 on int2
xmain   sumn  p2i   s2n   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xmaonn  outn  p2i   i2n   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xmaopn  outn  p2i_b i2n   vdda sg13_hv_pmos w=16u l=0.45u ng=4

* wire loads
cw_tsn  tsn  vss 12f
cw_tdn  tdn  vss 6f
cw_bsn  bsn  vss 12f
cw_bdn  bdn  vss 6f
cw_s2n  s2n  vss 20f
cw_i2n  i2n  vss 20f
cw_sumn sumn vss 10f
cw_outn outn vss 20f
.ends sampler2
