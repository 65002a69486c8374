* ==========================================================================
* ota1.sp - first integrator folded-cascode OTA
* ==========================================================================

.subckt ota1 inp inn outp outn trimp trimn ib vcm p1 p1_b p2 p2_b vdda vss

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* 5 uA reference diode
xmb0  ib   ib   vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xmb1  vbn  ib   vdda vdda sg13_hv_pmos w=10u l=2u ng=1
* 10/8 um: same length as the sinks, 1/6.4 of their width
xmb2  vbn  vbn  vss  vss  sg13_hv_nmos w=10u l=8u ng=1

* long diode for the loads and the CMFB refresh level
xmb7  vbp  vbn  vss  vss  sg13_hv_nmos w=10u l=8u ng=1
xmb8  vbp  vbp  vdda vdda sg13_hv_pmos w=10u l=8u ng=1

* Narrow diodes set the cascode gates about 0.5 V above threshold, so the
* folding nodes and the PMOS sources keep about 0.45 V across their sinks.
xmb3  vnc  ib   vdda vdda sg13_hv_pmos w=10u l=2u ng=1
xmb4  vnc  vnc  vss  vss  sg13_hv_nmos w=1u l=6u ng=1
xmb5  vpc  vbn  vss  vss  sg13_hv_nmos w=10u l=8u ng=1
xmb6  vpc  vpc  vdda vdda sg13_hv_pmos w=1u l=3u ng=1

* --------------------------------------------------------------------------
* Input pair and tail
* --------------------------------------------------------------------------
* 40 uA tail, 8x the reference
xm0   tail ib   vdda vdda sg13_hv_pmos w=80u l=2u ng=8
* 240/2 um each (480 um2, gm/Id about 12). The hv PMOS flicker needs the
* area, and the 1.2 pF of gate per side only lowers the feedback factor,
* since the summing node is never reset.
xm1   trimp inp tail tail sg13_hv_pmos w=240u l=2u ng=24
xm2   trimn inn tail tail sg13_hv_pmos w=240u l=2u ng=24

* --------------------------------------------------------------------------
* Folding sinks and cascodes
* --------------------------------------------------------------------------
* 33 uA sinks, 64/8 um (512 um2) each. They stay strongly inverted, so
* gm is 0.75 of gm1 and their flicker sits below that of the pair.
xm3   trimp vbn vss  vss  sg13_hv_nmos w=64u l=8u ng=8
xm4   trimn vbn vss  vss  sg13_hv_nmos w=64u l=8u ng=8
xm5   outn  vnc trimp vss sg13_hv_nmos w=20u l=1u ng=2
xm6   outp  vnc trimn vss sg13_hv_nmos w=20u l=1u ng=2

* --------------------------------------------------------------------------
* PMOS loads
* --------------------------------------------------------------------------
* Half of each load is fixed and half is steered by the CMFB. They are
* long because their flicker reaches the input with (gm_load/gm1)^2.
xm7   srcn  vbp  vdda vdda sg13_hv_pmos w=10u l=8u ng=1
xm8   srcn  cmg  vdda vdda sg13_hv_pmos w=10u l=8u ng=1
xm9   srcp  vbp  vdda vdda sg13_hv_pmos w=10u l=8u ng=1
xm10  srcp  cmg  vdda vdda sg13_hv_pmos w=10u l=8u ng=1
xm11  outn  vpc  srcn vdda sg13_hv_pmos w=20u l=1u ng=2
xm12  outp  vpc  srcp vdda sg13_hv_pmos w=20u l=1u ng=2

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
xs2p  crpb  p1   vbp  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs2pb crpb  p1_b vbp  vdda sg13_hv_pmos w=2u l=0.45u ng=1
xs2n  crnb  p1   vbp  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs2nb crnb  p1_b vbp  vdda sg13_hv_pmos w=2u l=0.45u ng=1

* connect in p2
xs3p  crpt  p2   outp vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs3pb crpt  p2_b outp vdda sg13_hv_pmos w=2u l=0.45u ng=1
xs3n  crnt  p2   outn vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs3nb crnt  p2_b outn vdda sg13_hv_pmos w=2u l=0.45u ng=1
xs4p  crpb  p2   cms  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs4pb crpb  p2_b cms  vdda sg13_hv_pmos w=2u l=0.45u ng=1
xs4n  crnb  p2   cms  vss  sg13_hv_nmos w=1u l=0.45u ng=1
xs4nb crnb  p2_b cms  vdda sg13_hv_pmos w=2u l=0.45u ng=1


.ends
