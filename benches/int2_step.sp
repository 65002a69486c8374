int2_step: second integrator steps through sampler2's own capacitors
* ==========================================================================
* int2_step.sp - int2 transfer of its sampling and DAC capacitors
* ==========================================================================
* int2 samples a constant int1 output of +0.6 V for three cycles, with the
* decision high, low and high. The last two phi2 steps give Cs2/Ci2 and
* Cd2/Ci2 of sampler2 as drawn in its schematic, and the settling of the
* last step, for the model of the modulator. The first cycle starts from the
* held operating point and is not used.
.include ../circuits/int2.sp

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
* int1 output held at +0.6 V differential
* --------------------------------------------------------------------------
vin_p  src_inp 0 1.8
vin_n  src_inn 0 1.2
xr_inp src_inp inp 0 rppd w=10u l=1.65u
xr_inn src_inn inn 0 rppd w=10u l=1.65u

* --------------------------------------------------------------------------
* Phases at VDDA levels through 50 Ohm, clock rising at t0 + k tper
* --------------------------------------------------------------------------
vp1     s_p1     0 pulse(0 {vdd} {t0 + gap} {edge} {edge} {half - edge} {tper})
vp1_b   s_p1_b   0 pulse({vdd} 0 {t0 + gap} {edge} {edge} {half - edge} {tper})
vp1b    s_p1b    0 pulse(0 {vdd} {t0 + gap} {edge} {edge} {p1b_width - edge} {tper})
vp1b_b  s_p1b_b  0 pulse({vdd} 0 {t0 + gap} {edge} {edge} {p1b_width - edge} {tper})
vp2     s_p2     0 pulse(0 {vdd} {t0 + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {tper})
vp2_b   s_p2_b   0 pulse({vdd} 0 {t0 + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {tper})
vp2p    s_p2p    0 pulse(0 {vdd} {t0 + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {2 * tper})
vp2p_b  s_p2p_b  0 pulse({vdd} 0 {t0 + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {2 * tper})
vp2n    s_p2n    0 pulse(0 {vdd} {t0 + tper + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {2 * tper})
vp2n_b  s_p2n_b  0 pulse({vdd} 0 {t0 + tper + half + 2 * gap} {edge} {edge} {half - 2 * gap - edge} {2 * tper})

xr_p1    s_p1    p1    0 rppd w=10u l=1.65u
xr_p1_b  s_p1_b  p1_b  0 rppd w=10u l=1.65u
xr_p1b   s_p1b   p1b   0 rppd w=10u l=1.65u
xr_p1b_b s_p1b_b p1b_b 0 rppd w=10u l=1.65u
xr_p2    s_p2    p2    0 rppd w=10u l=1.65u
xr_p2_b  s_p2_b  p2_b  0 rppd w=10u l=1.65u
xr_p2p   s_p2p   p2p   0 rppd w=10u l=1.65u
xr_p2p_b s_p2p_b p2p_b 0 rppd w=10u l=1.65u
xr_p2n   s_p2n   p2n   0 rppd w=10u l=1.65u
xr_p2n_b s_p2n_b p2n_b 0 rppd w=10u l=1.65u

* --------------------------------------------------------------------------
* Second integrator and bias
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
vib1  vdda ib_ota1 0
vibn  vdda ib_nr   0
vibt  vdda ib_trim 0

* order low: p2s copies p1, p2i is high, p3i and p3s are low
xint2 inp inn vrefp vrefn vcm o2p o2n ib_ota2 0 vdda
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b p1 p1_b vdda 0
+ 0 vdda 0 vdda vdda 0 int2

* comparator gates and wiring
cw_o2p o2p 0 330f
cw_o2n o2n 0 330f

* --------------------------------------------------------------------------
* Start
* --------------------------------------------------------------------------
* The summing nodes have no DC path, so the operating point holds them and
* the outputs at VCM.
.ic v(xint2.sump)=1.5 v(xint2.sumn)=1.5 v(xint2.xsampler.s2p)=1.5 v(xint2.xsampler.s2n)=1.5 v(o2p)=1.5 v(o2n)=1.5
.options method=gear reltol=1e-4 cshunt=1e-14
.save v(o2p) v(o2n) v(p2)

.control
set num_threads=1
let tend = t0 + 3 * tper
tran 2n $&tend 0 5n
let vout = v(o2p) - v(o2n)
let t_high = t0 + tper - 5n
let t_low = t0 + 2 * tper - 5n
let t_again = t0 + 3 * tper - 5n
meas tran v_high find vout at = $&t_high
meas tran v_low find vout at = $&t_low
meas tran v_again find vout at = $&t_again
let step_low = v_low - v_high
let step_again = v_again - v_low
echo "steps $&step_again $&step_low"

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
