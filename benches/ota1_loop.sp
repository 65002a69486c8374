ota1 loop gain in the phi2 integrating loop
* ==========================================================================
* ota1_loop.sp - ota1 loop gain, gain and power
* ==========================================================================
* Loop gain by Tian's method: one run with the series voltage probe, one
* with the shunt current probe, T = -(B + C)/(1 + B + C). The differential
* probe sits between the summing nodes and the ota1 gates, the common-mode
* probe across the series resistor between the CMFB sense node and the
* gates that it steers. Large inductors carry only the DC operating point.

.param vs = 0

* --------------------------------------------------------------------------
* Supplies, references and bias current
* --------------------------------------------------------------------------
vdda     vdda     0 {vdd}
vdda1    vdda_ota vdda 0
vddd     vddd     0 {vddd}

vcm_src  vcm_s    0 1.5
vrefp_src vrefp_s 0 2.125
vrefn_src vrefn_s 0 0.875
xrcm     vcm_s    vcm   0 rppd w=6u l=1u
xrrp     vrefp_s  vrefp 0 rppd w=6u l=1u
xrrn     vrefn_s  vrefn 0 rppd w=6u l=1u

* 10 uA with about 5 MOhm of output resistance
ibias    vdda     ibias 10u
xrbias   vdda     ibias 0 rhigh w=0.5u l=1690u

* --------------------------------------------------------------------------
* Phases held at their phi2 levels, trim code 32
* --------------------------------------------------------------------------
vhigh    hi_s     0 {vdd}
vlow     lo_s     0 0
xrp1     lo_s     p1    0 rppd w=6u l=1u
xrp1b    hi_s     p1_b  0 rppd w=6u l=1u
xrp2     hi_s     p2    0 rppd w=6u l=1u
xrp2b    lo_s     p2_b  0 rppd w=6u l=1u
xrc0     lo_s     c0    0 rppd w=6u l=1u
xrc1     lo_s     c1    0 rppd w=6u l=1u
xrc2     lo_s     c2    0 rppd w=6u l=1u
xrc3     lo_s     c3    0 rppd w=6u l=1u
xrc4     lo_s     c4    0 rppd w=6u l=1u
xrc5     hi_s     c5    0 rppd w=6u l=1u

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda 0 trimdac
xota  gp gn outp outn trimp trimn ib_ota1 vcm p1 p1_b p2 p2_b vdda_ota 0 ota1
vnr   vdda ib_nr 0
vo2   vdda ib_ota2 0

* --------------------------------------------------------------------------
* Integrating network, one side each
* --------------------------------------------------------------------------
* Cs1 top plates on the references through the switch resistance
xrtp  vrefp tpp 0 rppd w=1u l=1u
xrtn  vrefn tpn 0 rppd w=1u l=1u
xcs1p1 tpp bpp cap_cmim w=12.86u l=12.86u
xcs1p2 tpp bpp cap_cmim w=12.86u l=12.86u
xcs1p3 tpp bpp cap_cmim w=12.86u l=12.86u
xcs1p4 tpp bpp cap_cmim w=12.86u l=12.86u
xcs1n1 tpn bpn cap_cmim w=12.86u l=12.86u
xcs1n2 tpn bpn cap_cmim w=12.86u l=12.86u
xcs1n3 tpn bpn cap_cmim w=12.86u l=12.86u
xcs1n4 tpn bpn cap_cmim w=12.86u l=12.86u
cw_bpp bpp 0 100f
cw_bpn bpn 0 100f

* bottom-plate switches closed in p2
xswp  bpp p2 sump 0 sg13_hv_nmos w=4u l=0.45u ng=1
xswn  bpn p2 sumn 0 sg13_hv_nmos w=4u l=0.45u ng=1

* Ci1 from each summing node to the opposite output
xci1p1  sump outn cap_cmim w=12.86u l=12.86u
xci1p2  sump outn cap_cmim w=12.86u l=12.86u
xci1p3  sump outn cap_cmim w=12.86u l=12.86u
xci1p4  sump outn cap_cmim w=12.86u l=12.86u
xci1p5  sump outn cap_cmim w=12.86u l=12.86u
xci1p6  sump outn cap_cmim w=12.86u l=12.86u
xci1p7  sump outn cap_cmim w=12.86u l=12.86u
xci1p8  sump outn cap_cmim w=12.86u l=12.86u
xci1p9  sump outn cap_cmim w=12.86u l=12.86u
xci1p10 sump outn cap_cmim w=12.86u l=12.86u
xci1p11 sump outn cap_cmim w=12.86u l=12.86u
xci1p12 sump outn cap_cmim w=12.86u l=12.86u
xci1p13 sump outn cap_cmim w=12.86u l=12.86u
xci1p14 sump outn cap_cmim w=12.86u l=12.86u
xci1p15 sump outn cap_cmim w=12.86u l=12.86u
xci1p16 sump outn cap_cmim w=12.86u l=12.86u
xci1n1  sumn outp cap_cmim w=12.86u l=12.86u
xci1n2  sumn outp cap_cmim w=12.86u l=12.86u
xci1n3  sumn outp cap_cmim w=12.86u l=12.86u
xci1n4  sumn outp cap_cmim w=12.86u l=12.86u
xci1n5  sumn outp cap_cmim w=12.86u l=12.86u
xci1n6  sumn outp cap_cmim w=12.86u l=12.86u
xci1n7  sumn outp cap_cmim w=12.86u l=12.86u
xci1n8  sumn outp cap_cmim w=12.86u l=12.86u
xci1n9  sumn outp cap_cmim w=12.86u l=12.86u
xci1n10 sumn outp cap_cmim w=12.86u l=12.86u
xci1n11 sumn outp cap_cmim w=12.86u l=12.86u
xci1n12 sumn outp cap_cmim w=12.86u l=12.86u
xci1n13 sumn outp cap_cmim w=12.86u l=12.86u
xci1n14 sumn outp cap_cmim w=12.86u l=12.86u
xci1n15 sumn outp cap_cmim w=12.86u l=12.86u
xci1n16 sumn outp cap_cmim w=12.86u l=12.86u
cw_sump sump 0 20f
cw_sumn sumn 0 20f

* output wiring and the off sampler2 switches
cw_outp outp 0 300f
cw_outn outn 0 300f

* --------------------------------------------------------------------------
* Probes
* --------------------------------------------------------------------------
vtp   gp sump dc 0 ac 0.5
vtn   gn sumn dc 0 ac 0.5 180
itp   0  sump dc 0 ac 0
itn   0  sumn dc 0 ac 0 180
vtc   xota.cmg xota.cms dc 0 ac 0
itc   0  xota.cms dc 0 ac 0

* --------------------------------------------------------------------------
* DC operating point
* --------------------------------------------------------------------------
* The outputs return to the summing nodes with a shift of vs, which sets
* outp - vcm = vs.
vfp   fbp outn dc {vs}
vfn   fbn outp dc {-vs}
lfp   fbp sump 1e9
lfn   fbn sumn 1e9

* The CMFB sense node is held where the switched capacitors settle,
* vout_cm - vcm + v(vbp). Two 30 MOhm resistors behind inductors take the
* output common mode, and vcmfb adds v(vbp) - vcm. iavg returns the
* resistors' DC current to the outputs, so the operating point sees the
* unloaded OTA. The control block sets both sources from an operating
* point before the analyses.
lavp  outp  avp   1e9
lavn  outn  avn   1e9
xravp avp   ocm   0 rhigh w=0.5u l=10140u
xravn avn   ocm   0 rhigh w=0.5u l=10140u
iavg  outn  outp  dc 0
vcmfb cmset ocm   dc 0.58
lcm   cmset xota.cms 1e9

* Without the nodeset the fast corner can converge to a nonphysical point
* with the outputs at vdda and the ib node above the supply.
.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(sumn)=1.5

.options method=gear reltol=1e-4
.save v(sump) v(sumn) v(gp) v(gn) v(outp) v(outn) v(vcm) v(vdda)
.save v(xota.cms) v(xota.vbp) i(vdda1) i(vtp) i(vtn) i(vtc)
.save i(lavp) i(lavn)

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------
* CMFB level and power
* ------------------------------------------------------------------------
* Each levelling plot is destroyed at once. Otherwise the AC plots take
* later numbers and ac1.bdm and ac3.bcm below read nothing.
repeat 2
  op
  let level = v(xota.vbp) - v(vcm)
  let load = (i(lavp) - i(lavn)) / 2
  alter @vcmfb[dc] = $&level
  alter @iavg[dc] = $&load
  destroy $curplot
end
op
let residual = (v(xota.cms) - (v(outp) + v(outn)) / 2 + v(vcm) - v(xota.vbp)) * 1e6
echo "cmfb level residual $&residual uV"
let power = -i(vdda1) * v(vdda) * 1e6
let vocm = (v(outp) + v(outn)) / 2
echo "ota1 output common mode $&vocm V"
if power > 0
  echo "power_uw = $&power"
end

* ------------------------------------------------------------------------
* Differential loop at rest
* ------------------------------------------------------------------------
ac dec 20 10 1g
let bdm = v(sump) - v(sumn)
let adm = (v(outp) - v(outn)) / (v(gp) - v(gn))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 20 10 1g
let cdm = -(i(vtp) - i(vtn)) / 2
let tdm = -(ac1.bdm + cdm) / (1 + ac1.bdm + cdm)
let tdm_mag = mag(tdm)
let tdm_ph = 180 / pi * cph(tdm)
let gain = 20 * log10(mag(ac1.adm))
let gain_ph = 180 / pi * cph(ac1.adm)

* Band of the loop gain
* The probe opens the main loop but not ota1's own couplings from its
* outputs and folding nodes to its gates. Their local loops rule the reading
* at low frequency, so the band starts where tdm / adm stays within 0.5 dB
* and 3 deg of its value at 1 MHz, one step of the dec 20 sweep above the
* last point that does not.
let ratio_db = db(tdm) - gain
let ratio_ph = tdm_ph - gain_ph
let ref_db = -1000
let ref_ph = -1000
meas ac ref_db find ratio_db at = 1e6
meas ac ref_ph find ratio_ph at = 1e6
let off_band = (abs(ratio_db - ref_db) gt 0.5) | (abs(ratio_ph - ref_ph) gt 3)
let off_band = off_band & (real(frequency) le 1e6)
let band = vecmax(off_band * real(frequency)) * 10^(1 / 20)
if band eq 0
  let band = real(frequency[0])
end
let band = band / 1e3
if ref_db > -1000
  if ref_ph > -1000
    echo "loop_band_khz = $&band"
  end
end

* loop gain for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt db(tdm) tdm_ph gain gain_ph
let fu = -1
let pm = -1
let a0 = -1
meas ac fu when tdm_mag = 1 fall = 1
meas ac pm find tdm_ph at = $&fu
meas ac a0 find gain at = 10
let pm = 180 + pm
let fu = fu / 1e6
if a0 > 0
  echo "dc_gain_db = $&a0"
end
if fu > 0
  echo "unity_mhz = $&fu"
  echo "phase_margin_deg = $&pm"
end

* ------------------------------------------------------------------------
* Common-mode loop
* ------------------------------------------------------------------------
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtc[acmag] = 1
ac dec 20 10 1g
let bcm = v(xota.cms)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 10 1g
let ccm = -i(vtc)
let tcm = -(ac3.bcm + ccm) / (1 + ac3.bcm + ccm)
let tcm_mag = mag(tcm)
let tcm_ph = 180 / pi * cph(tcm)
let fucm = -1
let pmcm = -1
meas ac fucm when tcm_mag = 1 fall = 1
meas ac pmcm find tcm_ph at = $&fucm
let pmcm = 180 + pmcm
let fucm = fucm / 1e6
if fucm > 0
  echo "cm_unity_mhz = $&fucm"
  echo "cm_phase_margin_deg = $&pmcm"
end

* ------------------------------------------------------------------------
* Gain with the outputs at +-0.5 V per side
* ------------------------------------------------------------------------
alter @itc[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alterparam vs = 0.5
reset
repeat 2
  op
  let level = v(xota.vbp) - v(vcm)
  let load = (i(lavp) - i(lavn)) / 2
  alter @vcmfb[dc] = $&level
  alter @iavg[dc] = $&load
  destroy $curplot
end
op
let vpos = v(outp) - v(vcm)
echo "output at $&vpos V from vcm"
ac dec 10 10 100
let gpos = 20 * log10(mag((v(outp) - v(outn)) / (v(gp) - v(gn))))
let apos = -1
meas ac apos find gpos at = 10
if apos > 0
  echo "gain_pos_db = $&apos"
end
alterparam vs = -0.5
reset
repeat 2
  op
  let level = v(xota.vbp) - v(vcm)
  let load = (i(lavp) - i(lavn)) / 2
  alter @vcmfb[dc] = $&level
  alter @iavg[dc] = $&load
  destroy $curplot
end
op
let vneg = v(outp) - v(vcm)
echo "output at $&vneg V from vcm"
ac dec 10 10 100
let gneg = 20 * log10(mag((v(outp) - v(outn)) / (v(gp) - v(gn))))
let aneg = -1
meas ac aneg find gneg at = 10
if aneg > 0
  echo "gain_neg_db = $&aneg"
end
.endc

.end
