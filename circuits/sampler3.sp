* ==========================================================================
* sampler3.sp - third integrator on the shared ota2
* ==========================================================================
.subckt sampler3 sump sumn outp outn vrefp vrefn vcm p2i p2p p2p_b p2n p2n_b
+ p3i p3i_b p3s p3s_b vdda vss

* Errors at int3 reach the input shaped by both earlier integrators, so
* Cs3 samples int2 with its top plate opening at the end of p3s, one gate
* delay before its bottom plate opens with p2i.
* With order low p2i holds the bottom plate at VCM and p3s and p3i stay
* low, so Cs3 meets only the references and loads neither integrator.

* --------------------------------------------------------------------------
* Positive side
* --------------------------------------------------------------------------
* Cs3 top plate to int2 on ota2's output in p3s, 4/0.45 and 8/0.45 um as
* Cs2's input switch
xmt3pn  outp  p3s    t3p  vss  sg13_hv_nmos w=4u l=0.45u
xmt3pp  outp  p3s_b  t3p  vdda sg13_hv_pmos w=8u l=0.45u ng=2

* Cs3 top plate to the reference that d picks in phi2 (p2p, p2n); one
* device each, since vrefp has 2.1 V of PMOS drive and vrefn as much NMOS
xmrap   vrefp p2p_b  t3p  vdda sg13_hv_pmos w=4u l=0.45u
xmrbp   vrefn p2n    t3p  vss  sg13_hv_nmos w=2u l=0.45u

* Cs3, 2 units
xcsp_1  b3p   t3p   cap_cmim w=12.86u l=12.86u
xcsp_2  b3p   t3p   cap_cmim w=12.86u l=12.86u

* Cs3 bottom plate, 4/0.45 um
xmbvp   b3p   p2i   vcm   vss  sg13_hv_nmos w=4u l=0.45u
xmbsp   b3p   p3i   s3p   vss  sg13_hv_nmos w=4u l=0.45u

* Ci3, 8 units
xcip_1  s3p   i3p   cap_cmim w=12.86u l=12.86u
xcip_2  s3p   i3p   cap_cmim w=12.86u l=12.86u
xcip_3  s3p   i3p   cap_cmim w=12.86u l=12.86u
xcip_4  s3p   i3p   cap_cmim w=12.86u l=12.86u
xcip_5  s3p   i3p   cap_cmim w=12.86u l=12.86u
xcip_6  s3p   i3p   cap_cmim w=12.86u l=12.86u
xcip_7  s3p   i3p   cap_cmim w=12.86u l=12.86u
xcip_8  s3p   i3p   cap_cmim w=12.86u l=12.86u

* ota2 on int3 while p3i is high, sized as the int2 side
xmaip   sump  p3i   s3p   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xmaonp  outp  p3i   i3p   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xmaopp  outp  p3i_b i3p   vdda sg13_hv_pmos w=16u l=0.45u ng=4

* wire loads
cw_t3p  t3p  vss 10f
cw_b3p  b3p  vss 8f
cw_s3p  s3p  vss 20f
cw_i3p  i3p  vss 20f

* --------------------------------------------------------------------------
* Negative side
* --------------------------------------------------------------------------
* Cs3 top plate to int2
xmt3nn  outn  p3s    t3n  vss  sg13_hv_nmos w=4u l=0.45u
xmt3np  outn  p3s_b  t3n  vdda sg13_hv_pmos w=8u l=0.45u ng=2

* Cs3 top plate to a reference, crossed
xmran   vrefp p2n_b  t3n  vdda sg13_hv_pmos w=4u l=0.45u
xmrbn   vrefn p2p    t3n  vss  sg13_hv_nmos w=2u l=0.45u

* Cs3, 2 units
xcsn_1  b3n   t3n   cap_cmim w=12.86u l=12.86u
xcsn_2  b3n   t3n   cap_cmim w=12.86u l=12.86u

* Cs3 bottom plate
xmbvn   b3n   p2i   vcm   vss  sg13_hv_nmos w=4u l=0.45u
xmbsn   b3n   p3i   s3n   vss  sg13_hv_nmos w=4u l=0.45u

* Ci3, 8 units
xcin_1  s3n   i3n   cap_cmim w=12.86u l=12.86u
xcin_2  s3n   i3n   cap_cmim w=12.86u l=12.86u
xcin_3  s3n   i3n   cap_cmim w=12.86u l=12.86u
xcin_4  s3n   i3n   cap_cmim w=12.86u l=12.86u
xcin_5  s3n   i3n   cap_cmim w=12.86u l=12.86u
xcin_6  s3n   i3n   cap_cmim w=12.86u l=12.86u
xcin_7  s3n   i3n   cap_cmim w=12.86u l=12.86u
xcin_8  s3n   i3n   cap_cmim w=12.86u l=12.86u

* ota2 on int3
xmain   sumn  p3i   s3n   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xmaonn  outn  p3i   i3n   vss  sg13_hv_nmos w=8u  l=0.45u ng=2
xmaopn  outn  p3i_b i3n   vdda sg13_hv_pmos w=16u l=0.45u ng=4

* wire loads
cw_t3n  t3n  vss 10f
cw_b3n  b3n  vss 8f
cw_s3n  s3n  vss 20f
cw_i3n  i3n  vss 20f
.ends sampler3
