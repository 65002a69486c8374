int1_step: first integrator steps through sampler1's own capacitors
* ==========================================================================
* int1_step.sp - int1 transfer and settling of its sampling capacitor
* ==========================================================================
* int1 samples a constant input of +0.5 V for three cycles, with the
* decision low, high and low. The last two phi2 steps give Cs1/Ci1 of
* sampler1 as simulated (schematic, or extracted with its wiring) and the
* settling of its last step, for the model of the modulator. Blocks, phases
* and loads are those of int1_settle. The first cycle starts from the held
* operating point and is not used.
.include ../circuits/int1.sp
.include ../circuits/sampler2.sp
.include ../circuits/trimdac.sp
.include ../circuits/bias.sp

.param tper      = 3.90625u
.param t0        = 0.5u
.param gap       = 10n
.param p1b_width = 40n
.param edge      = 2n
.param half      = {tper / 2}

.csparam tper     = {tper}
.csparam t0       = {t0}
.csparam half     = {half}
.csparam half_vdd = {vdd / 2}

* --------------------------------------------------------------------------
* Supplies, references through 50 Ohm, bias current
* --------------------------------------------------------------------------
vsup_a   vdda     0 {vdd}
vref_p   src_refp 0 2.125
vref_n   src_refn 0 0.875
vref_cm  src_cm   0 1.5
xr_refp  src_refp vrefp 0 rppd w=10u l=1.65u
xr_refn  src_refn vrefn 0 rppd w=10u l=1.65u
xr_cm    src_cm   vcm   0 rppd w=10u l=1.65u

isrc_bias vdda ibias 10u
xr_bias   vdda ibias 0 rhigh w=0.5u l=3360u

* --------------------------------------------------------------------------
* Input held at +0.5 V, decision low, high and low
* --------------------------------------------------------------------------
vin_p  src_inp 0 1.75
vin_n  src_inn 0 1.25
xr_inp src_inp vinp 0 rppd w=2u l=7.42u
xr_inn src_inn vinn 0 rppd w=2u l=7.42u

* --------------------------------------------------------------------------
* Phases at VDDA levels through 50 Ohm, clock rising at t0 + k tper
* --------------------------------------------------------------------------
* Gaps and the p1b width are those of clockgen at the typical corner: p1,
* p1i and pz rise one gap after the clock, pz falls with the falling clock,
* p1 one gap later and p2 two gaps later. pr is high in phi2 and p1b.
vp1     s_p1     0 pulse(0 {vdd} {t0 + gap} {edge} {edge} {half - edge} {tper})
vp1_b   s_p1_b   0 pulse({vdd} 0 {t0 + gap} {edge} {edge} {half - edge} {tper})
vp1i    s_p1i    0 pulse(0 {vdd} {t0 + gap} {edge} {edge} {half - edge} {tper})
vp1i_b  s_p1i_b  0 pulse({vdd} 0 {t0 + gap} {edge} {edge} {half - edge} {tper})
vp1s    s_p1s    0 0
vp1s_b  s_p1s_b  0 {vdd}
vp1b    s_p1b    0 pulse(0 {vdd} {t0 + gap} {edge} {edge} {p1b_width - edge} {tper})
vp1b_b  s_p1b_b  0 pulse({vdd} 0 {t0 + gap} {edge} {edge} {p1b_width - edge} {tper})
vpr     s_pr     0 pulse({vdd} 0 {t0 + gap + p1b_width} {edge} {edge} {half + gap - p1b_width - edge} {tper})
vpr_b   s_pr_b   0 pulse(0 {vdd} {t0 + gap + p1b_width} {edge} {edge} {half + gap - p1b_width - edge} {tper})
vps     s_ps     0 pulse(0 {vdd} {t0 + 2 * gap + p1b_width} {edge} {edge} {half - 2 * gap - p1b_width - edge} {tper})
vps_b   s_ps_b   0 pulse({vdd} 0 {t0 + 2 * gap + p1b_width} {edge} {edge} {half - 2 * gap - p1b_width - edge} {tper})
vpz     s_pz     0 pulse(0 {vdd} {t0 + gap} {edge} {edge} {half - gap - edge} {tper})
vpz_b   s_pz_b   0 pulse({vdd} 0 {t0 + gap} {edge} {edge} {half - gap - edge} {tper})
vp2     s_p2     0 pulse(0 {vdd} {t0 + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {tper})
vp2_b   s_p2_b   0 pulse({vdd} 0 {t0 + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {tper})
vp2n    s_p2n    0 pulse(0 {vdd} {t0 + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {2 * tper})
vp2n_b  s_p2n_b  0 pulse({vdd} 0 {t0 + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {2 * tper})
vp2p    s_p2p    0 pulse(0 {vdd} {t0 + tper + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {2 * tper})
vp2p_b  s_p2p_b  0 pulse({vdd} 0 {t0 + tper + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {2 * tper})
vpch    s_pch    0 pulse(0 {vdd} {t0 + half + 3 * gap} {edge} {edge} {tper - edge} {2 * tper})
vpch_b  s_pch_b  0 pulse({vdd} 0 {t0 + half + 3 * gap} {edge} {edge} {tper - edge} {2 * tper})

xr_p1    s_p1    p1    0 rppd w=10u l=1.65u
xr_p1_b  s_p1_b  p1_b  0 rppd w=10u l=1.65u
xr_p1i   s_p1i   p1i   0 rppd w=10u l=1.65u
xr_p1i_b s_p1i_b p1i_b 0 rppd w=10u l=1.65u
xr_p1s   s_p1s   p1s   0 rppd w=10u l=1.65u
xr_p1s_b s_p1s_b p1s_b 0 rppd w=10u l=1.65u
xr_p1b   s_p1b   p1b   0 rppd w=10u l=1.65u
xr_p1b_b s_p1b_b p1b_b 0 rppd w=10u l=1.65u
xr_pr    s_pr    pr    0 rppd w=10u l=1.65u
xr_pr_b  s_pr_b  pr_b  0 rppd w=10u l=1.65u
xr_ps    s_ps    ps    0 rppd w=10u l=1.65u
xr_ps_b  s_ps_b  ps_b  0 rppd w=10u l=1.65u
xr_pz    s_pz    pz    0 rppd w=10u l=1.65u
xr_pz_b  s_pz_b  pz_b  0 rppd w=10u l=1.65u
xr_p2    s_p2    p2    0 rppd w=10u l=1.65u
xr_p2_b  s_p2_b  p2_b  0 rppd w=10u l=1.65u
xr_p2p   s_p2p   p2p   0 rppd w=10u l=1.65u
xr_p2p_b s_p2p_b p2p_b 0 rppd w=10u l=1.65u
xr_p2n   s_p2n   p2n   0 rppd w=10u l=1.65u
xr_p2n_b s_p2n_b p2n_b 0 rppd w=10u l=1.65u
xr_pch   s_pch   pch   0 rppd w=10u l=1.65u
xr_pch_b s_pch_b pch_b 0 rppd w=10u l=1.65u

* --------------------------------------------------------------------------
* Trim code 32 at VDDA levels
* --------------------------------------------------------------------------
vcode_lo s_lo 0 0
vcode_hi s_hi 0 {vdd}
xr_c0    s_lo c0 0 rppd w=10u l=1.65u
xr_c1    s_lo c1 0 rppd w=10u l=1.65u
xr_c2    s_lo c2 0 rppd w=10u l=1.65u
xr_c3    s_lo c3 0 rppd w=10u l=1.65u
xr_c4    s_lo c4 0 rppd w=10u l=1.65u
xr_c5    s_hi c5 0 rppd w=10u l=1.65u

* --------------------------------------------------------------------------
* First integrator, trim and bias
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
vib2  vdda ib_ota2 0
xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda 0 trimdac

xint1 vinp vinn vrefp vrefn vcm o1p o1n trimp trimn ib_ota1 ib_nr
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pch pch_b vdda 0 int1

* --------------------------------------------------------------------------
* Load: sampler2 with the second OTA's virtual ground
* --------------------------------------------------------------------------
* int1 meets sampler2 only while p1 is high, when the second summing nodes
* are open, so ota2 is left out and its summing nodes and outputs are held
* at VCM through kit resistors.
xload o1p o1n vrefp vrefn vcm sum2p sum2n int2p int2n 0 vdda p1 p1_b p1b p1b_b
+ p2 p2_b p2p p2p_b p2n p2n_b p1 p1_b vdda 0 0 vdda 0 vdda
+ vdda 0 sampler2
xr_sum2p sum2p vcm 0 rppd w=10u l=1.65u
xr_sum2n sum2n vcm 0 rppd w=10u l=1.65u
xr_int2p int2p vcm 0 rppd w=10u l=1.65u
xr_int2n int2n vcm 0 rppd w=10u l=1.65u

* --------------------------------------------------------------------------
* Start
* --------------------------------------------------------------------------
* The summing nodes have no DC path, so the operating point holds them and
* the outputs at VCM.
.ic v(xint1.sump)=1.5 v(xint1.sumn)=1.5 v(o1p)=1.5 v(o1n)=1.5

* KLU, because with Sparse 1.3 gear stopped at the slow corner on a NaN
* (whole-circuit timestep note).
.options method=gear reltol=1e-4 cshunt=1e-14 klu
.save v(o1p) v(o1n) v(p2)

.control
set num_threads=1
let tend = t0 + 3 * tper
tran 10n $&tend
let vout = v(o1p) - v(o1n)
let t_low = t0 + tper - 5n
let t_high = t0 + 2 * tper - 5n
let t_again = t0 + 3 * tper - 5n
meas tran v_low find vout at = $&t_low
meas tran v_high find vout at = $&t_high
meas tran v_again find vout at = $&t_again
let step_high = v_high - v_low
let step_again = v_again - v_high
echo "steps $&step_high $&step_again"

* settling of the last step, from p2 rising to within 0.05 % of its value
* at the end of phi2
let t_rise = t0 + 2 * tper + half
let t_end = t0 + 3 * tper - 5n
let t_late = t_end - 2n
let tstart = -1
let tlast = -1
meas tran tstart when v(p2) = $&half_vdd rise = 1 from = $&t_rise to = $&t_end
meas tran v_first find vout at = $&tstart
let band = 0.0005 * abs(v_again - v_first)
let distance = abs(vout - v_again)
meas tran tlast when distance = $&band cross = last from = $&tstart to = $&t_end
meas tran late find distance at = $&t_late
if (tstart > 0) and (tlast > tstart) and (late < band)
  let settle_ns = (tlast - tstart) * 1e9
  let phase_ns = (t_end - tstart) * 1e9
  echo "settle $&settle_ns phase $&phase_ns"
end
.endc
.end
