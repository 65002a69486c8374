* ==========================================================================
* int2.sp - second integrator
* ==========================================================================
.subckt int2 inp inn vrefp vrefn vcm outp outn ib
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b vdda vss

xsampler inp inn vrefp vrefn vcm sump sumn outp outn
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b vdda vss sampler2

* OTA outputs crossed so that outp rises with inp
xota sump sumn outn outp ib vcm p1 p1_b p2 p2_b vdda vss ota2
.ends int2
