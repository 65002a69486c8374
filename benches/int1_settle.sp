int1_settle: first integrator settling after its largest step
* ==========================================================================
* int1_settle.sp - largest integration step, sampler2 as load
* ==========================================================================
* The neighbours of int1 are included for the configuration that lists
* only int1, whose schematic brings ota1, sampler1 and nramp with it.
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
.param tap       = 180n
.param t_in      = 5n
.param t_dec     = 40n
.param cycle     = 3
.param order     = 0
.param tolerance = 0.0005
.param odd       = {cycle - 2 * floor(cycle / 2)}

.csparam tper      = {tper}
.csparam t0        = {t0}
.csparam cycle     = {cycle}
.csparam tolerance = {tolerance}
.csparam order     = {order}
.csparam half_vdd  = {vdd / 2}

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
* Full-scale input and DAC alternating every cycle
* --------------------------------------------------------------------------
* Even cycles sample +1 V with the DAC at -1.25 V, odd cycles the reverse,
* so every phi2 integrates the largest step and the output stays bounded.
* The input changes t_in after the rising clock edge, while p1 and p2 are
* both low, so a coupling from the input into Cs1's bottom plate reaches
* VCM and never Ci1 (design review R37).
vin_p  src_inp alt_p pulse(1.0 2.0 {t0 + t_in} 2n 2n {tper - 2n} {2 * tper})
vin_n  src_inn alt_n pulse(2.0 1.0 {t0 + t_in} 2n 2n {tper - 2n} {2 * tper})
xr_inp src_inp vinp 0 rppd w=2u l=7.42u
xr_inn src_inn vinn 0 rppd w=2u l=7.42u

* Cycle cycle + 2 takes the next cycle's input early, in the middle of phi2,
* where Cs1's bottom plate sits on int1's summing node. The output's move
* at that edge is the input feedthrough.
vft_p  alt_p 0 pwl(0 0 {t0 + (cycle + 2.75) * tper} 0 {t0 + (cycle + 2.75) * tper + 2n} {2 * odd - 1})
vft_n  alt_n 0 pwl(0 0 {t0 + (cycle + 2.75) * tper} 0 {t0 + (cycle + 2.75) * tper + 2n} {1 - 2 * odd})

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
* Phases of sampler2 alone, order low or high
* --------------------------------------------------------------------------
* With order low p2s is p1, p2i is high and p3i and p3s are low. With order
* high p3i and p2s run from p2's rise to the tap after the rising edge, p2i
* and p3s from one gap later to one gap after the falling edge, and the
* decision (q, qb) follows the DAC of int1, settled t_dec after the rising
* edge. Each p2s source is the sum of the two orders' waveforms.
vp2s_1   s_p2s    m_p2s   pulse(0 {vdd * (1 - order)} {t0 + gap} {edge} {edge} {half - edge} {tper})
vp2s_2   m_p2s    0       pulse(0 {vdd * order} {t0 + half + 2 * gap} {edge} {edge} {half + tap - 2 * gap - edge} {tper})
vp2s_b1  s_p2s_b  m_p2s_b pulse({vdd} {vdd * order} {t0 + gap} {edge} {edge} {half - edge} {tper})
vp2s_b2  m_p2s_b  0       pulse(0 {-vdd * order} {t0 + half + 2 * gap} {edge} {edge} {half + tap - 2 * gap - edge} {tper})
vp3i     s_p3i    0 pulse(0 {vdd * order} {t0 + half + 2 * gap} {edge} {edge} {half + tap - 2 * gap - edge} {tper})
vp3i_b   s_p3i_b  0 pulse({vdd} {vdd * (1 - order)} {t0 + half + 2 * gap} {edge} {edge} {half + tap - 2 * gap - edge} {tper})
vp2i     s_p2i    0 pulse({vdd * (1 - order)} {vdd} {t0 + tap + gap} {edge} {edge} {half - tap - edge} {tper})
vp2i_b   s_p2i_b  0 pulse({vdd * order} 0 {t0 + tap + gap} {edge} {edge} {half - tap - edge} {tper})
vp3s     s_p3s    0 pulse(0 {vdd * order} {t0 + tap + gap} {edge} {edge} {half - tap - edge} {tper})
vp3s_b   s_p3s_b  0 pulse({vdd} {vdd * (1 - order)} {t0 + tap + gap} {edge} {edge} {half - tap - edge} {tper})
vq       s_q      0 pulse(0 {vdd * order} {t0 + tper + t_dec} {edge} {edge} {tper - edge} {2 * tper})
vqb      s_qb     0 pulse({vdd} {vdd * (1 - order)} {t0 + tper + t_dec} {edge} {edge} {tper - edge} {2 * tper})

xr_p2s   s_p2s   p2s   0 rppd w=10u l=1.65u
xr_p2s_b s_p2s_b p2s_b 0 rppd w=10u l=1.65u
xr_p3i   s_p3i   p3i   0 rppd w=10u l=1.65u
xr_p3i_b s_p3i_b p3i_b 0 rppd w=10u l=1.65u
xr_p2i   s_p2i   p2i   0 rppd w=10u l=1.65u
xr_p2i_b s_p2i_b p2i_b 0 rppd w=10u l=1.65u
xr_p3s   s_p3s   p3s   0 rppd w=10u l=1.65u
xr_p3s_b s_p3s_b p3s_b 0 rppd w=10u l=1.65u
xr_q     s_q     q     0 rppd w=10u l=1.65u
xr_qb    s_qb    qb    0 rppd w=10u l=1.65u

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
* With order low int1 meets sampler2 only in phi1, with order high Cs2
* tracks int1 in phi2 and integrates into int2 in phi1. int1 never meets
* ota2, so ota2 is left out and its summing nodes and outputs are held at
* VCM through kit resistors.
xload o1p o1n vrefp vrefn vcm sum2p sum2n int2p int2n q qb p1 p1_b p1b p1b_b
+ p2 p2_b p2p p2p_b p2n p2n_b p2s p2s_b p2i p2i_b p3i p3i_b p3s p3s_b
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
* (whole-circuit timestep note). With a 10 ns step ceiling the slow run with
* order high stopped on the same NaN in cycle 1, so the ceiling is 5 ns.
.options method=gear reltol=1e-4 cshunt=1e-14 klu
.save v(o1p) v(o1n) v(p2)
.tran 10p {t0 + (cycle + 3) * tper} 0 5n

.control
set num_threads=1
if (order ne 0) and (order ne 1)
  echo "int1_settle: order $&order is neither 0 nor 1"
  quit 1
end
run
let vout = v(o1p) - v(o1n)

* --------------------------------------------------------------------------
* One rising and one falling step, from p2 rising
* --------------------------------------------------------------------------
let worst = -1
let step_mv = -1
let k = $&cycle
while k < $&cycle + 2
  let tfall = $&t0 + (k + 0.5) * $&tper
  let tend = $&t0 + (k + 1) * $&tper - 5n
  let tstart = -1
  let tlast = -1
  meas tran tstart when v(p2)=$&half_vdd rise=1 from=$&tfall to=$&tend
  meas tran vfinal find vout at=$&tend
  meas tran vstart find vout at=$&tstart
  let band = $&tolerance * abs(vfinal - vstart)
  let error = abs(vout - vfinal)
  meas tran tlast when error=$&band cross=last from=$&tstart to=$&tend
  let late = -1
  let tlate = tend - 2n
  meas tran late find error at=$&tlate
  if (tstart > 0) and (tlast > tstart)
    let settle = (tlast - tstart) * 1e9
  else
    let settle = 1e9
  end
  * An output still outside the band just before the end of phi2 never
  * settled within it, and one whose last crossing of the band can't be
  * found can't be timed, so either takes the whole phase.
  if (tstart > 0) and ((late > band) or (tlast <= tstart))
    let settle = (tend - tstart) * 1e9
  end
  if settle > worst
    let worst = settle
    let step_mv = abs(vfinal - vstart) * 1e3
  end
  let k = k + 1
end
if (worst > 0) and (worst < 1e9)
  echo "step_mv = $&step_mv"
  echo "settle_ns = $&worst"
else
  echo "int1_settle: no settling time found"
  quit 1
end

* --------------------------------------------------------------------------
* Input feedthrough in phi2
* --------------------------------------------------------------------------
* The move from just before the input edge to the end of phi2, against the
* step that this phi2 integrated before the edge.
let k = $&cycle + 2
let t_held = $&t0 + k * $&tper - 5n
let t_edge = $&t0 + (k + 0.75) * $&tper
let t_before = t_edge - 2n
let t_after = $&t0 + (k + 1) * $&tper - 5n
let v_held = -99
let v_before = -99
let v_after = -99
meas tran v_held find vout at=$&t_held
meas tran v_before find vout at=$&t_before
meas tran v_after find vout at=$&t_after
let ft_step = abs(v_before - v_held)
if (v_held lt -10) or (v_before lt -10) or (v_after lt -10) or (ft_step lt 0.1)
  echo "int1_settle: no feedthrough step found"
  quit 1
end
let feedthrough_mv = (v_after - v_before) * 1e3
let feedthrough_pct = 100 * abs(v_after - v_before) / ft_step
echo "feedthrough_mv = $&feedthrough_mv"
echo "feedthrough_pct = $&feedthrough_pct"
.endc
.end
