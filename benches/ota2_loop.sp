ota2 loop gain in the integrating loops of both orders
* ==========================================================================
* ota2_loop.sp - ota2 loop gain and power
* ==========================================================================
* Loop gain by Tian's method: one run with the series voltage probe, one
* with the shunt current probe, T = -(B + C)/(1 + B + C). The differential
* probe sits between the summing nodes and the ota2 gates, the common-mode
* probe across the series resistor between the CMFB sense node and the
* gates that it steers. Large inductors carry only the DC operating point.

.param vs     = 0
.param config = 0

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
* Phases held at the levels of the loop under test
* --------------------------------------------------------------------------
* config 0 is the second-order loop in phi2, config 2 ota2 on int2 in phi1
* after p3i, config 3 ota2 on int3 in phi2. The decision is high in all.
.param on_int2 = {config == 2}
.param on_int3 = {config == 3}

vlow     lo_s     0 0
vhigh    hi_s     0 {vdd}
vint2    c2_s     0 {vdd * on_int2}
vint2_b  c2_b_s   0 {vdd * (1 - on_int2)}
vint3    c3_s     0 {vdd * on_int3}
vint3_b  c3_b_s   0 {vdd * (1 - on_int3)}

* p1 and p3s high only with int2 in phi1, p2 and p2p otherwise
xrp1     c2_s     p1     0 rppd w=6u l=1u
xrp1_b   c2_b_s   p1_b   0 rppd w=6u l=1u
xrp3s    c2_s     p3s    0 rppd w=6u l=1u
xrp3s_b  c2_b_s   p3s_b  0 rppd w=6u l=1u
xrp2     c2_b_s   p2     0 rppd w=6u l=1u
xrp2_b   c2_s     p2_b   0 rppd w=6u l=1u
xrp2p    c2_b_s   p2p    0 rppd w=6u l=1u
xrp2p_b  c2_s     p2p_b  0 rppd w=6u l=1u

* p2s and p3i high only with int3 in phi2, p2i otherwise
xrp2s    c3_s     p2s    0 rppd w=6u l=1u
xrp2s_b  c3_b_s   p2s_b  0 rppd w=6u l=1u
xrp3i    c3_s     p3i    0 rppd w=6u l=1u
xrp3i_b  c3_b_s   p3i_b  0 rppd w=6u l=1u
xrp2i    c3_b_s   p2i    0 rppd w=6u l=1u
xrp2i_b  c3_s     p2i_b  0 rppd w=6u l=1u

* p1b and p2n low, the comparator's latch high, in every loop
xrp1b    lo_s     p1b    0 rppd w=6u l=1u
xrp1b_b  hi_s     p1b_b  0 rppd w=6u l=1u
xrp2n    lo_s     p2n    0 rppd w=6u l=1u
xrp2n_b  hi_s     p2n_b  0 rppd w=6u l=1u
xrq      hi_s     q      0 rppd w=6u l=1u
xrqb     lo_s     qb     0 rppd w=6u l=1u

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
xota  gp gn outp outn ib_ota2 vcm p1 p1_b p2 p2_b vdda_ota 0 ota2
vnr   vdda ib_nr 0
vo1   vdda ib_ota1 0
vtr   vdda ib_trim 0

* --------------------------------------------------------------------------
* Integrating networks of int2 and int3
* --------------------------------------------------------------------------
* Both samplers as int2 wires them, so every switch in series with Ci2 and
* Ci3 is in the loop. ota2's outputs are crossed, as in int2, and int1's
* outputs rest at VCM behind a kit resistor.
xs2   o1p o1n vrefp vrefn vcm sump sumn outn outp q qb
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b p2s p2s_b p2i p2i_b
+ p3i p3i_b p3s p3s_b vdda 0 sampler2
xs3   sump sumn outn outp vrefp vrefn vcm p2i p2p p2p_b p2n p2n_b
+ p3i p3i_b p3s p3s_b vdda 0 sampler3
xro1p vcm o1p 0 rppd w=6u l=1u
xro1n vcm o1n 0 rppd w=6u l=1u

* output wiring and the comparator gates
cw_outp outp 0 330f
cw_outn outn 0 330f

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
* vout_cm - vcm + v(ib). Two 30 MOhm resistors behind inductors take the
* output common mode, and vcmfb adds v(ib) - vcm. iavg returns the
* resistors' DC current to the outputs, so the operating point sees the
* unloaded OTA. The control block sets both sources from an operating
* point before the analyses.
lavp  outp  avp   1e9
lavn  outn  avn   1e9
xravp avp   ocm   0 rhigh w=0.5u l=10140u
xravn avn   ocm   0 rhigh w=0.5u l=10140u
iavg  outn  outp  dc 0
vcmfb cmset ocm   dc 0.5
lcm   cmset xota.cms 1e9

* The plates of the parked integrator, Cd2's bottom plate and the node
* between Cs2's VCM switches float between off switches in some loops, and
* the operating point then fails. Each is held at DC on the node that its
* switch joins it to, which changes nothing where the switch is on.
lpk_s2p xs2.s2p sump      1e9
lpk_s2n xs2.s2n sumn      1e9
lpk_i2p xs2.i2p outn      1e9
lpk_i2n xs2.i2n outp      1e9
lpk_s3p xs3.s3p sump      1e9
lpk_s3n xs3.s3n sumn      1e9
lpk_i3p xs3.i3p outn      1e9
lpk_i3n xs3.i3n outp      1e9
lpk_bdp xs2.bdp xs2.mdp   1e9
lpk_bdn xs2.bdn xs2.mdn   1e9
lpk_bwp xs2.bwp xs2.bsp   1e9
lpk_bwn xs2.bwn xs2.bsn   1e9

* Without the nodeset the fast corner can converge to a nonphysical point
* with the outputs at vdda and the ib node above the supply. The CMFB nodes
* are set near v(ib), or the slow corner's first operating point falls back
* to a transient one that leaves the inductors open.
.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(sumn)=1.5 v(gp)=1.5 v(gn)=1.5
.nodeset v(fbp)=1.5 v(fbn)=1.5 v(avp)=1.5 v(avn)=1.5 v(ocm)=1.5
.nodeset v(xota.cms)=2 v(cmset)=2

.csparam config = {config}

.options method=gear reltol=1e-4
.save v(sump) v(sumn) v(gp) v(gn) v(outp) v(outn) v(vcm) v(vdda)
.save v(xota.cms) v(ib_ota2) i(vdda1) i(vtp) i(vtn) i(vtc)
.save i(lavp) i(lavn)

.control
set num_threads=1
set noaskquit
if (config ne 0) and (config ne 2) and (config ne 3)
  echo "ota2_loop: config $&config is none of 0, 2 and 3"
  quit 1
end

* ------------------------------------------------------------------------
* CMFB level and power
* ------------------------------------------------------------------------
* Each levelling plot is destroyed at once. Otherwise the AC plots take
* later numbers and ac1.bdm and ac3.bcm below read nothing.
repeat 2
  op
  let level = v(ib_ota2) - v(vcm)
  let load = (i(lavp) - i(lavn)) / 2
  alter @vcmfb[dc] = $&level
  alter @iavg[dc] = $&load
  destroy $curplot
end
op
let residual = (v(xota.cms) - (v(outp) + v(outn)) / 2 + v(vcm) - v(ib_ota2)) * 1e6
echo "cmfb level residual $&residual uV"
if abs(residual) gt 1000
  echo "ota2_loop: the CMFB level did not settle"
  quit 1
end
let power = -i(vdda1) * v(vdda) * 1e6
let vocm = (v(outp) + v(outn)) / 2
echo "ota2 output common mode $&vocm V"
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

.endc

.end
