* ==========================================================================
* nramp.sp - chopped noise-reduction amplifier
* ==========================================================================
.subckt nramp inp inn outp outn ib vcm pr pr_b pch pch_b vdda vss

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------
* 5 fingers of 2/2 um, 1 uA each
xmpd   ib    ib    vdda vdda sg13_hv_pmos w=10u l=2u ng=5
xmpb   nb    ib    vdda vdda sg13_hv_pmos w=2u  l=2u ng=1
xmnb   nb    nb    vss  vss  sg13_hv_nmos w=1u  l=2u ng=1
* 29 uA tail, 1 uA of which is the cascode bias current
xmnt   tail  nb    vss  vss  sg13_hv_nmos w=29u l=2u ng=29

* Cascode gate, 0.15 V above the tail node plus one cascode Vgs. The diode
* runs at the cascode current density and its current returns into the
* tail, so the input devices keep 0.15 V of Vds at every corner and the
* outputs keep the most room below VCM.
xmpc   vcasn ib    vdda vdda sg13_hv_pmos w=2u  l=2u ng=1
xmnc   vcasn vcasn sc   vss  sg13_hv_nmos w=2u  l=0.5u ng=1
xrc    sc    tail  vss  rhigh w=0.5u l=56u

* --------------------------------------------------------------------------
* Input pair and cascodes
* --------------------------------------------------------------------------
* 48/0.5 um: gm/Id 22 at 14 uA, 34 fF of gate on each bottom plate. The
* cascodes take the gain from about 35 dB to the PMOS load limit.
xmn1   s1    g1    tail vss  sg13_hv_nmos w=48u l=0.5u ng=8
xmn2   s2    g2    tail vss  sg13_hv_nmos w=48u l=0.5u ng=8
xmk1   d1    vcasn s1   vss  sg13_hv_nmos w=28u l=0.5u ng=14
xmk2   d2    vcasn s2   vss  sg13_hv_nmos w=28u l=0.5u ng=14

* --------------------------------------------------------------------------
* Loads under common-mode control
* --------------------------------------------------------------------------
* 14 fingers of 2/2 um each, 14 times the diode
xmpl1  d1    pcm   vdda vdda sg13_hv_pmos w=28u l=2u ng=14
xmpl2  d2    pcm   vdda vdda sg13_hv_pmos w=28u l=2u ng=14
xmpcm  pcm   pcm   vdda vdda sg13_hv_pmos w=2u  l=2u ng=1

* --------------------------------------------------------------------------
* Output common-mode feedback
* --------------------------------------------------------------------------
* Two pairs compare each 9 pF node with VCM. The VCM halves feed the load
* diode, so a rising output common mode lowers the load current. Long
* devices at 0.5 uA each keep the pairs linear over about 0.3 V.
xmsp1  vdda  outp  ta   vss  sg13_hv_nmos w=1u  l=8u ng=1
xmsp2  pcm   vcm   ta   vss  sg13_hv_nmos w=1u  l=8u ng=1
xmsn1  vdda  outn  tb   vss  sg13_hv_nmos w=1u  l=8u ng=1
xmsn2  pcm   vcm   tb   vss  sg13_hv_nmos w=1u  l=8u ng=1
xmta   ta    nb    vss  vss  sg13_hv_nmos w=1u  l=2u ng=1
xmtb   tb    nb    vss  vss  sg13_hv_nmos w=1u  l=2u ng=1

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
