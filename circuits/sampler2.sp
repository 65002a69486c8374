* ==========================================================================
* sampler2.sp - second integrator input network
* ==========================================================================
.subckt sampler2 inp inn vrefp vrefn vcm sump sumn intp intn p1 p1_b p1b
+ p1b_b p2 p2_b p2p p2p_b p2n p2n_b vdda vss

* --------------------------------------------------------------------------
* Positive side
* --------------------------------------------------------------------------
* sampling from int1, 4/0.45 and 8/0.45 um: about 700 ohm into 0.5 pF
xminpn  inp  p1    tsp  vss  sg13_hv_nmos w=4u l=0.45u
xminpp  inp  p1_b  tsp  vdda sg13_hv_pmos w=8u l=0.45u ng=2
xmcmpn  vcm   p2    tsp  vss  sg13_hv_nmos w=4u l=0.45u
xmcmpp  vcm   p2_b  tsp  vdda sg13_hv_pmos w=8u l=0.45u ng=2

* Cs2, 2 units
xcsp_1  bpp   tsp   cap_cmim w=12.86u l=12.86u
xcsp_2  bpp   tsp   cap_cmim w=12.86u l=12.86u

* DAC, Cd2 top plate
xmdcpn  vcm   p1    tdp  vss  sg13_hv_nmos w=2u l=0.45u
xmdcpp  vcm   p1_b  tdp  vdda sg13_hv_pmos w=4u l=0.45u
xmdapn  vrefp p2p   tdp  vss  sg13_hv_nmos w=2u l=0.45u
xmdapp  vrefp p2p_b tdp  vdda sg13_hv_pmos w=4u l=0.45u
xmdbpn  vrefn p2n   tdp  vss  sg13_hv_nmos w=2u l=0.45u
xmdbpp  vrefn p2n_b tdp  vdda sg13_hv_pmos w=4u l=0.45u

* Cd2, 1 unit
xcdp_1  bpp   tdp   cap_cmim w=12.86u l=12.86u

* shared bottom plate, 8/0.45 um
xmbvp   bpp  p1b   vcm   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmbsp   bpp  p2    sump vss  sg13_hv_nmos w=8u l=0.45u ng=2

* Ci2, 8 units
xcip_1  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_2  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_3  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_4  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_5  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_6  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_7  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_8  sump  intp  cap_cmim w=12.86u l=12.86u

* wire loads
cw_tsp  tsp  vss 10f
cw_tdp  tdp  vss 6f
cw_bpp  bpp  vss 10f
cw_sump sump vss 20f
cw_intp intp vss 30f

* --------------------------------------------------------------------------
* Negative side
* --------------------------------------------------------------------------
* sampling from int1, 4/0.45 and 8/0.45 um: about 700 ohm into 0.5 pF
xminnn  inn  p1    tsn  vss  sg13_hv_nmos w=4u l=0.45u
xminnp  inn  p1_b  tsn  vdda sg13_hv_pmos w=8u l=0.45u ng=2
xmcmnn  vcm   p2    tsn  vss  sg13_hv_nmos w=4u l=0.45u
xmcmnp  vcm   p2_b  tsn  vdda sg13_hv_pmos w=8u l=0.45u ng=2

* Cs2, 2 units
xcsn_1  bpn   tsn   cap_cmim w=12.86u l=12.86u
xcsn_2  bpn   tsn   cap_cmim w=12.86u l=12.86u

* DAC, Cd2 top plate
xmdcnn  vcm   p1    tdn  vss  sg13_hv_nmos w=2u l=0.45u
xmdcnp  vcm   p1_b  tdn  vdda sg13_hv_pmos w=4u l=0.45u
xmdann  vrefn p2p   tdn  vss  sg13_hv_nmos w=2u l=0.45u
xmdanp  vrefn p2p_b tdn  vdda sg13_hv_pmos w=4u l=0.45u
xmdbnn  vrefp p2n   tdn  vss  sg13_hv_nmos w=2u l=0.45u
xmdbnp  vrefp p2n_b tdn  vdda sg13_hv_pmos w=4u l=0.45u

* Cd2, 1 unit
xcdn_1  bpn   tdn   cap_cmim w=12.86u l=12.86u

* shared bottom plate, 8/0.45 um
xmbvn   bpn  p1b   vcm   vss  sg13_hv_nmos w=8u l=0.45u ng=2
xmbsn   bpn  p2    sumn vss  sg13_hv_nmos w=8u l=0.45u ng=2

* Ci2, 8 units
xcin_1  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_2  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_3  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_4  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_5  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_6  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_7  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_8  sumn  intn  cap_cmim w=12.86u l=12.86u

* wire loads
cw_tsn  tsn  vss 10f
cw_tdn  tdn  vss 6f
cw_bpn  bpn  vss 10f
cw_sumn sumn vss 20f
cw_intn intn vss 30f
.ends sampler2
