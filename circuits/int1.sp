* ==========================================================================
* int1.sp - first integrator with noise-reduction sampling
* ==========================================================================
.subckt int1 vinp vinn vrefp vrefn vcm outp outn trimp trimn ib_ota ib_nr
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pch pch_b vdda vss

* sampling network, Ci1 and the 9 pF nodes
xsampler vinp vinn vrefp vrefn vcm sump sumn outp outn nrip nrin nrop nron
+ p1i p1i_b p1s p1s_b p1b p1b_b ps ps_b pz pz_b p2 p2_b p2p p2p_b p2n p2n_b
+ vdda vss sampler1

* OTA outputs crossed so that outp rises with vinp
xota sump sumn outn outp trimp trimn ib_ota vcm p1 p1_b p2 p2_b vdda vss ota1

xnr nrip nrin nrop nron ib_nr vcm pr pr_b pch pch_b vdda vss nramp
.ends int1
