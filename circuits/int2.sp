* ==========================================================================
* int2.sp - second and third integrators on ota2
* ==========================================================================
.subckt int2 inp inn vrefp vrefn vcm outp outn ib q qb
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b p2s p2s_b p2i p2i_b
+ p3i p3i_b p3s p3s_b vdda vss

xsampler inp inn vrefp vrefn vcm sump sumn outp outn q qb
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b p2s p2s_b p2i p2i_b
+ p3i p3i_b p3s p3s_b vdda vss sampler2

xsampler3 sump sumn outp outn vrefp vrefn vcm p2i p2p p2p_b p2n p2n_b
+ p3i p3i_b p3s p3s_b vdda vss sampler3

* OTA outputs crossed so that outp rises with inp
xota sump sumn outn outp ib vcm p1 p1_b p2 p2_b vdda vss ota2
.ends int2
