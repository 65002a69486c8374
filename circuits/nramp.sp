* ==========================================================================
* nramp.sp - chopped noise-reduction amplifier
* ==========================================================================
.subckt nramp inp inn outp outn ib vcm pr pr_b pch pch_b vdda vss

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* 2 fingers of 2/2 um at 2.5 uA each: long L for mirror accuracy
xmpd   ib   ib   vdda vdda sg13_hv_pmos w=4u  l=2u ng=2
* one finger, 2.5 uA into the tail reference
xmpb   nb   ib   vdda vdda sg13_hv_pmos w=2u  l=2u ng=1
xmnb   nb   nb   vss  vss  sg13_hv_nmos w=1u  l=2u ng=1
* 12 fingers, 30 uA tail
xmnt   tail nb   vss  vss  sg13_hv_nmos w=12u l=2u ng=12
* 6 fingers each, 15 uA loads; the sum matches the tail so the open-loop
* output common mode drifts only by the mirror error between resets
xmpl1  d1   ib   vdda vdda sg13_hv_pmos w=12u l=2u ng=6
xmpl2  d2   ib   vdda vdda sg13_hv_pmos w=12u l=2u ng=6

* --------------------------------------------------------------------------
* Input pair
* --------------------------------------------------------------------------
* 48/0.5 um: gm/Id 23 at 15 uA, 34 fF of gate on each bottom plate
xmn1   d1   g1   tail vss  sg13_hv_nmos w=48u l=0.5u ng=8
xmn2   d2   g2   tail vss  sg13_hv_nmos w=48u l=0.5u ng=8

* --------------------------------------------------------------------------
* Input chopper
* --------------------------------------------------------------------------
xmci1  inp  pch   g1 vss sg13_hv_nmos w=0.5u l=0.45u
xmci2  inn  pch   g2 vss sg13_hv_nmos w=0.5u l=0.45u
xmci3  inp  pch_b g2 vss sg13_hv_nmos w=0.5u l=0.45u
xmci4  inn  pch_b g1 vss sg13_hv_nmos w=0.5u l=0.45u

* --------------------------------------------------------------------------
* Output chopper
* --------------------------------------------------------------------------
* transmission gates because the outputs may leave the VCM region
xmco1n d1   pch   outp vss  sg13_hv_nmos w=2u l=0.45u
xmco1p d1   pch_b outp vdda sg13_hv_pmos w=4u l=0.45u
xmco2n d2   pch   outn vss  sg13_hv_nmos w=2u l=0.45u
xmco2p d2   pch_b outn vdda sg13_hv_pmos w=4u l=0.45u
xmco3n d2   pch_b outp vss  sg13_hv_nmos w=2u l=0.45u
xmco3p d2   pch   outp vdda sg13_hv_pmos w=4u l=0.45u
xmco4n d1   pch_b outn vss  sg13_hv_nmos w=2u l=0.45u
xmco4p d1   pch   outn vdda sg13_hv_pmos w=4u l=0.45u

* --------------------------------------------------------------------------
* Reset to VCM
* --------------------------------------------------------------------------
xmri1  inp  pr vcm vss sg13_hv_nmos w=1u l=0.45u
xmri2  inn  pr vcm vss sg13_hv_nmos w=1u l=0.45u
xmro1n outp pr   vcm vss  sg13_hv_nmos w=2u l=0.45u
xmro1p outp pr_b vcm vdda sg13_hv_pmos w=2u l=0.45u
xmro2n outn pr   vcm vss  sg13_hv_nmos w=2u l=0.45u
xmro2p outn pr_b vcm vdda sg13_hv_pmos w=2u l=0.45u

.ends nramp
