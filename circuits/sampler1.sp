* ==========================================================================
* sampler1.sp - first integrator input network with noise reduction
* ==========================================================================
.subckt sampler1 vinp vinn vrefp vrefn vcm sump sumn intp intn nrip nrin
+ nrop nron p1i p1i_b p1s p1s_b p1b p1b_b ps ps_b pz pz_b p2 p2_b p2p p2p_b
+ p2n p2n_b vdda vss

* --------------------------------------------------------------------------
* Positive side
* --------------------------------------------------------------------------
* input, 10/0.45 and 20/0.45 um: 180 to 420 ohm over 1.0 to 2.2 V, tau about
* 1.4 ns with the 1 kohm source and the bottom-plate switch
xminpn  vinp  p1i   tpp vss  sg13_hv_nmos w=10u l=0.45u ng=2
xminpp  vinp  p1i_b tpp vdda sg13_hv_pmos w=20u l=0.45u ng=4

* VCM short for calibration, same size so both paths sample alike
xmshpn  vcm   p1s   tpp vss  sg13_hv_nmos w=10u l=0.45u ng=2
xmshpp  vcm   p1s_b tpp vdda sg13_hv_pmos w=20u l=0.45u ng=4

* references
xmrapn  vrefp p2p   tpp vss  sg13_hv_nmos w=10u l=0.45u ng=2
xmrapp  vrefp p2p_b tpp vdda sg13_hv_pmos w=20u l=0.45u ng=4
xmrbpn  vrefn p2n   tpp vss  sg13_hv_nmos w=10u l=0.45u ng=2
xmrbpp  vrefn p2n_b tpp vdda sg13_hv_pmos w=20u l=0.45u ng=4

* Cs1, 4 units; the MIM bottom plate faces the driven node to keep
* parasitic capacitance off the floating plate
xcsp_1  bpp   tpp   cap_cmim w=12.86u l=12.86u
xcsp_2  bpp   tpp   cap_cmim w=12.86u l=12.86u
xcsp_3  bpp   tpp   cap_cmim w=12.86u l=12.86u
xcsp_4  bpp   tpp   cap_cmim w=12.86u l=12.86u

* bottom plate, 20/0.45 um: 150 ohm at VCM
xmbvp   bpp  p1b   vcm  vss  sg13_hv_nmos w=20u l=0.45u ng=4
xmbsp   bpp  p2    sump vss  sg13_hv_nmos w=20u l=0.45u ng=4

* sense switch, minimum size because its charge lands on the floating plate
xmpsp   bpp  ps    nrip vss  sg13_hv_nmos w=0.5u l=0.45u

* Cc, two units in series
xccp_1  bpp  cmp  cap_cmim w=12.86u l=12.86u
xccp_2  cxp  cmp  cap_cmim w=12.86u l=12.86u

* correction switch to the 9 pF node, 10/0.45 um: its injection lands on
* the floating cx plate and cancels out, and a low resistance keeps its
* noise in the input loop small
xmpzp   cxp  pz    nrop vss  sg13_hv_nmos w=10u l=0.45u ng=2

* Cnr, 36 units
xcnrp_1  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_2  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_3  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_4  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_5  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_6  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_7  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_8  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_9  nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_10 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_11 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_12 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_13 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_14 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_15 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_16 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_17 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_18 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_19 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_20 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_21 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_22 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_23 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_24 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_25 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_26 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_27 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_28 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_29 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_30 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_31 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_32 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_33 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_34 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_35 nrop  vss   cap_cmim w=12.86u l=12.86u
xcnrp_36 nrop  vss   cap_cmim w=12.86u l=12.86u

* Ci1, 16 units
xcip_1  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_2  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_3  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_4  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_5  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_6  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_7  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_8  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_9  sump  intp  cap_cmim w=12.86u l=12.86u
xcip_10 sump  intp  cap_cmim w=12.86u l=12.86u
xcip_11 sump  intp  cap_cmim w=12.86u l=12.86u
xcip_12 sump  intp  cap_cmim w=12.86u l=12.86u
xcip_13 sump  intp  cap_cmim w=12.86u l=12.86u
xcip_14 sump  intp  cap_cmim w=12.86u l=12.86u
xcip_15 sump  intp  cap_cmim w=12.86u l=12.86u
xcip_16 sump  intp  cap_cmim w=12.86u l=12.86u


* --------------------------------------------------------------------------
* Negative side
* --------------------------------------------------------------------------
* input, 10/0.45 and 20/0.45 um: 180 to 420 ohm over 1.0 to 2.2 V, tau about
* 1.4 ns with the 1 kohm source and the bottom-plate switch
xminnn  vinn  p1i   tpn vss  sg13_hv_nmos w=10u l=0.45u ng=2
xminnp  vinn  p1i_b tpn vdda sg13_hv_pmos w=20u l=0.45u ng=4

* VCM short for calibration, same size so both paths sample alike
xmshnn  vcm   p1s   tpn vss  sg13_hv_nmos w=10u l=0.45u ng=2
xmshnp  vcm   p1s_b tpn vdda sg13_hv_pmos w=20u l=0.45u ng=4

* references
xmrann  vrefn p2p   tpn vss  sg13_hv_nmos w=10u l=0.45u ng=2
xmranp  vrefn p2p_b tpn vdda sg13_hv_pmos w=20u l=0.45u ng=4
xmrbnn  vrefp p2n   tpn vss  sg13_hv_nmos w=10u l=0.45u ng=2
xmrbnp  vrefp p2n_b tpn vdda sg13_hv_pmos w=20u l=0.45u ng=4

* Cs1, 4 units; the MIM bottom plate faces the driven node to keep
* parasitic capacitance off the floating plate
xcsn_1  bpn   tpn   cap_cmim w=12.86u l=12.86u
xcsn_2  bpn   tpn   cap_cmim w=12.86u l=12.86u
xcsn_3  bpn   tpn   cap_cmim w=12.86u l=12.86u
xcsn_4  bpn   tpn   cap_cmim w=12.86u l=12.86u

* bottom plate, 20/0.45 um: 150 ohm at VCM
xmbvn   bpn  p1b   vcm  vss  sg13_hv_nmos w=20u l=0.45u ng=4
xmbsn   bpn  p2    sumn vss  sg13_hv_nmos w=20u l=0.45u ng=4

* sense switch, minimum size because its charge lands on the floating plate
xmpsn   bpn  ps    nrin vss  sg13_hv_nmos w=0.5u l=0.45u

* Cc, two units in series
xccn_1  bpn  cmn  cap_cmim w=12.86u l=12.86u
xccn_2  cxn  cmn  cap_cmim w=12.86u l=12.86u

* correction switch to the 9 pF node, 10/0.45 um: its injection lands on
* the floating cx plate and cancels out, and a low resistance keeps its
* noise in the input loop small
xmpzn   cxn  pz    nron vss  sg13_hv_nmos w=10u l=0.45u ng=2

* Cnr, 36 units
xcnrn_1  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_2  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_3  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_4  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_5  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_6  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_7  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_8  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_9  nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_10 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_11 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_12 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_13 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_14 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_15 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_16 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_17 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_18 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_19 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_20 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_21 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_22 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_23 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_24 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_25 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_26 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_27 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_28 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_29 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_30 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_31 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_32 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_33 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_34 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_35 nron  vss   cap_cmim w=12.86u l=12.86u
xcnrn_36 nron  vss   cap_cmim w=12.86u l=12.86u

* Ci1, 16 units
xcin_1  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_2  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_3  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_4  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_5  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_6  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_7  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_8  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_9  sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_10 sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_11 sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_12 sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_13 sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_14 sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_15 sumn  intn  cap_cmim w=12.86u l=12.86u
xcin_16 sumn  intn  cap_cmim w=12.86u l=12.86u

.ends sampler1
