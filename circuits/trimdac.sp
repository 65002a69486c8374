* ==========================================================================
* trimdac.sp - 6-bit current-steering trim into the ota1 folds
* ==========================================================================

.subckt trimdac c0 c1 c2 c3 c4 c5 outp outn ib vrefp vrefn vdda vss

* --------------------------------------------------------------------------
* Replica of the ota1 input pair
* --------------------------------------------------------------------------
* 5 uA tail, 1:1 from ib. Long for matching (gm/Id near 5), short enough to
* stay saturated with 0.6 V across xmt1 at the slow corner.
xmt0  ib    ib    vdda  vdda  sg13_hv_pmos w=18u  l=7u  ng=2
xmt1  rtail ib    vdda  vdda  sg13_hv_pmos w=18u  l=7u  ng=2

* Same current per square as the ota1 pair (2.5 uA against 20 uA), so the
* gm follows gm1 over the corners. 1500 um2 each holds the pair offset
* near 0.4 % of the drive between ga and gb.
xmra  da    ga    rtail rtail sg13_hv_pmos w=150u l=10u ng=10
xmrb  db    gb    rtail rtail sg13_hv_pmos w=150u l=10u ng=10

* Divider across the references, 3.5 % of vrefp - vrefn (about 44 mV)
* between ga and gb, centred on 1.5 V. The tap sets the LSB.
xra   vrefp ga    vss   rppd w=1u l=296u
xrb   ga    gb    vss   rppd w=3u l=63.8u
xrc   gb    vrefn vss   rppd w=1u l=296u

* --------------------------------------------------------------------------
* Difference current
* --------------------------------------------------------------------------
* The mirror takes the current of xmra away from db, so only the
* difference reaches xmref. Long and strongly inverted (gm/Id near 3),
* because an error in the mirrored 1.8 uA reaches the 1.5 uA difference
* 1.2 times larger.
xmna  da    da    vss   vss   sg13_hv_nmos w=3u   l=40u ng=1
xmnb  db    da    vss   vss   sg13_hv_nmos w=3u   l=40u ng=1
xmref db    db    vss   vss   sg13_hv_nmos w=3u   l=40u ng=1
xmx   pd    db    vss   vss   sg13_hv_nmos w=3u   l=40u ng=1

* 16 units, so one LSB is 1/16 of the difference current
xmpd  pd    pd    vdda  vdda  sg13_hv_pmos w=16u  l=80u ng=16

* --------------------------------------------------------------------------
* Binary sources
* --------------------------------------------------------------------------
* 1/80 um units at about 94 nA run at gm/Id near 2.7, which holds the
* carry at code 32 within about 1 % of an LSB. The 20 pF of gate on pd
* only slows the start-up (5 us).
xmu0  u0    pd    vdda  vdda  sg13_hv_pmos w=1u   l=80u ng=1
xmu1  u1    pd    vdda  vdda  sg13_hv_pmos w=2u   l=80u ng=2
xmu2  u2    pd    vdda  vdda  sg13_hv_pmos w=4u   l=80u ng=4
xmu3  u3    pd    vdda  vdda  sg13_hv_pmos w=8u   l=80u ng=8
xmu4  u4    pd    vdda  vdda  sg13_hv_pmos w=16u  l=80u ng=16
xmu5  u5    pd    vdda  vdda  sg13_hv_pmos w=32u  l=80u ng=32

* --------------------------------------------------------------------------
* Steering
* --------------------------------------------------------------------------
* A set bit sends its current to outn, which lowers the settled ota1
* input difference.
xs0p  outp  c0b   u0    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs0n  outn  c0    u0    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs1p  outp  c1b   u1    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs1n  outn  c1    u1    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs2p  outp  c2b   u2    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs2n  outn  c2    u2    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs3p  outp  c3b   u3    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs3n  outn  c3    u3    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs4p  outp  c4b   u4    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs4n  outn  c4    u4    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs5p  outp  c5b   u5    vss   sg13_hv_nmos w=1u l=0.45u ng=1
xs5n  outn  c5    u5    vss   sg13_hv_nmos w=1u l=0.45u ng=1

* --------------------------------------------------------------------------
* Code complements
* --------------------------------------------------------------------------
xi0p  c0b   c0    vdda  vdda  sg13_hv_pmos w=1u   l=0.45u ng=1
xi0n  c0b   c0    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xi1p  c1b   c1    vdda  vdda  sg13_hv_pmos w=1u   l=0.45u ng=1
xi1n  c1b   c1    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xi2p  c2b   c2    vdda  vdda  sg13_hv_pmos w=1u   l=0.45u ng=1
xi2n  c2b   c2    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xi3p  c3b   c3    vdda  vdda  sg13_hv_pmos w=1u   l=0.45u ng=1
xi3n  c3b   c3    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xi4p  c4b   c4    vdda  vdda  sg13_hv_pmos w=1u   l=0.45u ng=1
xi4n  c4b   c4    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xi5p  c5b   c5    vdda  vdda  sg13_hv_pmos w=1u   l=0.45u ng=1
xi5n  c5b   c5    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cw_pd    pd    vss 20f
cw_ga    ga    vss 5f
cw_gb    gb    vss 5f
cw_outp  outp  vss 20f
cw_outn  outn  vss 20f

.ends
