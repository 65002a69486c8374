* ==========================================================================
* ota2.sp - second integrator folded-cascode OTA
* ==========================================================================

.subckt ota2 inp inn outp outn ib vcm p1 p1_b p2 p2_b vdda vss

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* 5 uA reference diode, 2.5 uA bias branches
xmb0  ib   ib   vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xmb1  vbn  ib   vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xmb2  vbn  vbn  vss  vss  sg13_hv_nmos w=1.25u l=3u ng=1

* Narrow diodes set the cascode gates about 0.5 V above threshold, so the
* folding nodes and the PMOS sources keep about 0.45 V across their sinks.
xmb3  vnc  ib   vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xmb4  vnc  vnc  vss  vss  sg13_hv_nmos w=0.5u l=6u ng=1
xmb5  vpc  vbn  vss  vss  sg13_hv_nmos w=1.25u l=3u ng=1
xmb6  vpc  vpc  vdda vdda sg13_hv_pmos w=0.5u l=3u ng=1

* --------------------------------------------------------------------------
* Input pair and tail
* --------------------------------------------------------------------------
* 20 uA tail
xm0   tail ib   vdda vdda sg13_hv_pmos w=40u l=2u ng=4
* noise is shaped by the first integrator, so the pair stays small
xm1   foldp inp tail tail sg13_hv_pmos w=20u l=1u ng=2
xm2   foldn inn tail tail sg13_hv_pmos w=20u l=1u ng=2

* --------------------------------------------------------------------------
* Folding sinks and cascodes
* --------------------------------------------------------------------------
* 14 uA sinks
xm3   foldp vbn vss  vss  sg13_hv_nmos w=7u l=3u ng=1
xm4   foldn vbn vss  vss  sg13_hv_nmos w=7u l=3u ng=1
xm5   outn  vnc foldp vss sg13_hv_nmos w=10u l=1u ng=1
xm6   outp  vnc foldn vss sg13_hv_nmos w=10u l=1u ng=1

* --------------------------------------------------------------------------
* PMOS loads
* --------------------------------------------------------------------------
* Half of each load is fixed and half is steered by the CMFB.
xm7   srcn  ib   vdda vdda sg13_hv_pmos w=4u l=2u ng=1
xm8   srcn  cmg  vdda vdda sg13_hv_pmos w=4u l=2u ng=1
xm9   srcp  ib   vdda vdda sg13_hv_pmos w=4u l=2u ng=1
xm10  srcp  cmg  vdda vdda sg13_hv_pmos w=4u l=2u ng=1
xm11  outn  vpc  srcn vdda sg13_hv_pmos w=10u l=1u ng=1
xm12  outp  vpc  srcp vdda sg13_hv_pmos w=10u l=1u ng=1

* --------------------------------------------------------------------------
* Switched-capacitor CMFB
* --------------------------------------------------------------------------
* sense capacitors
xcmp  outp  cms  cap_cmim w=12.86u l=12.86u
xcmn  outn  cms  cap_cmim w=12.86u l=12.86u

* The series resistor is the break point of the common-mode loop-gain test.
xrcm  cms   cmg  vss rppd w=0.5u l=0.5u

* refresh capacitors
xcrp  crpt  crpb cap_cmim w=12.86u l=12.86u
xcrn  crnt  crnb cap_cmim w=12.86u l=12.86u

* refresh in p1
xs1p  crpt  p1   vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs1n  crnt  p1   vcm  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs2p  crpb  p1   ib   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs2pb crpb  p1_b ib   vdda sg13_hv_pmos w=2u l=0.45u ng=1
xs2n  crnb  p1   ib   vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs2nb crnb  p1_b ib   vdda sg13_hv_pmos w=2u l=0.45u ng=1

* connect in p2
xs3p  crpt  p2   outp vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs3pb crpt  p2_b outp vdda sg13_hv_pmos w=2u l=0.45u ng=1
xs3n  crnt  p2   outn vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs3nb crnt  p2_b outn vdda sg13_hv_pmos w=2u l=0.45u ng=1
xs4p  crpb  p2   cms  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs4pb crpb  p2_b cms  vdda sg13_hv_pmos w=2u l=0.45u ng=1
xs4n  crnb  p2   cms  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs4nb crnb  p2_b cms  vdda sg13_hv_pmos w=2u l=0.45u ng=1

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cw_cms   cms   vss 10f
cw_crpb  crpb  vss 4f
cw_crnb  crnb  vss 4f
cw_foldp foldp vss 8f
cw_foldn foldn vss 8f
cw_tail  tail  vss 10f

.ends
