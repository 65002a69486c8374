clock_phases - clockgen phases and non-overlap gaps at the switch gates
* ==========================================================================
* clock_phases.sp - clockgen gaps measured after level_up
* ==========================================================================

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}

* ---------------------------------------------------------------------------
* Stimulus at VDDD through 50 Ohm
* ---------------------------------------------------------------------------
* clk rises at 1.00, 4.91, 8.81 and 12.72 us (256 kHz, 2 ns edges). The
* decision is high, low, high and low in cycles 0 to 3, so phi2 of cycles 0
* to 3 selects p2p, p2n, p2p, p2n. cal_short rises inside phi1 of cycle 2
* and must reach p1s only in cycle 3.
.param order = 0
vclk   clk_src 0 pulse(0 {vddd} 1u 2n 2n 1.951125u 3.90625u)
vcal   cal_src 0 pwl(0 0 9.8u 0 9.802u {vddd})
vorder ord_src 0 {vddd * order}
xrclk  clk_src clk       0 rppd w=5u l=0.7u
xrcal  cal_src cal_short 0 rppd w=5u l=0.7u
xrord  ord_src order     0 rppd w=5u l=0.7u

* ---------------------------------------------------------------------------
* Decision
* ---------------------------------------------------------------------------
* With order low d toggles 300 ns into every phi1. With order high the
* decision takes its real path: +-1 mV on ota2's outputs into the
* comparator clocked by pc, q through level_down to d, and q and qb on the
* gates of Cs2's reference switches. The sign changes in the middle of each
* phi2. The comparator and level_down have supplies of their own, so the
* power figures stay those of the phases.
.if (order == 1)
vdda_c vdda_c 0 {vdd}
vddd_c vddd_c 0 {vddd}
vinp   inp_src 0 pwl(0 1.5005 3.92u 1.5005 3.922u 1.4995 7.83u 1.4995 7.832u 1.5005
+                    11.74u 1.5005 11.742u 1.4995)
vinn   inn_src 0 pwl(0 1.4995 3.92u 1.4995 3.922u 1.5005 7.83u 1.5005 7.832u 1.4995
+                    11.74u 1.4995 11.742u 1.5005)
xrinp  inp_src inp 0 rppd w=1u l=3.6u
xrinn  inn_src inn 0 rppd w=1u l=3.6u
xcomp  inp inn pc q qb vdda_c 0 comparator
xdown  q d vdda_c vddd_c 0 level_down

* gates of Cs2's reference switches, one side each
xl_q   q    0 cap_cmim w=4u l=4u
xl_qb  qb   0 cap_cmim w=4u l=4u
.else
vd     d_src   0 pulse(0 {vddd} 1.3u 2n 2n 3.90425u 7.8125u)
xrd    d_src   d         0 rppd w=5u l=0.7u
.endif

* ---------------------------------------------------------------------------
* Clock generator and one shifter per phase
* ---------------------------------------------------------------------------
xclock clk d cal_short order lp1 lp1i lp1s lp1b lpr lps lpz lp2 lp2p lp2n lpc
+ lpch lp2s lp2i lp3i lp3s bs vddd 0 clockgen
xbs    bs_b bs vddd 0 sg13g2_inv_1

xup_p1   lp1   p1   p1_b   vddd vdda 0 level_up
xup_p1i  lp1i  p1i  p1i_b  vddd vdda 0 level_up
xup_p1s  lp1s  p1s  p1s_b  vddd vdda 0 level_up
xup_p1b  lp1b  p1b  p1b_b  vddd vdda 0 level_up
xup_pr   lpr   pr   pr_b   vddd vdda 0 level_up
xup_ps   lps   ps   ps_b   vddd vdda 0 level_up
xup_pz   lpz   pz   pz_b   vddd vdda 0 level_up
xup_p2   lp2   p2   p2_b   vddd vdda 0 level_up
xup_p2p  lp2p  p2p  p2p_b  vddd vdda 0 level_up
xup_p2n  lp2n  p2n  p2n_b  vddd vdda 0 level_up
xup_pc   lpc   pc   pc_b   vddd vdda 0 level_up
xup_pch  lpch  pch  pch_b  vddd vdda 0 level_up
xup_p2s  lp2s  p2s  p2s_b  vddd vdda 0 level_up
xup_p2i  lp2i  p2i  p2i_b  vddd vdda 0 level_up
xup_p3i  lp3i  p3i  p3i_b  vddd vdda 0 level_up
xup_p3s  lp3s  p3s  p3s_b  vddd vdda 0 level_up

* ---------------------------------------------------------------------------
* Switch gate loads, about 100 fF on every output
* ---------------------------------------------------------------------------
xl_p1   p1   0 cap_cmim w=8u l=8u
xl_p1i  p1i  0 cap_cmim w=8u l=8u
xl_p1s  p1s  0 cap_cmim w=8u l=8u
xl_p1b  p1b  0 cap_cmim w=8u l=8u
xl_pr   pr   0 cap_cmim w=8u l=8u
xl_ps   ps   0 cap_cmim w=8u l=8u
xl_pz   pz   0 cap_cmim w=8u l=8u
xl_p2   p2   0 cap_cmim w=8u l=8u
xl_p2p  p2p  0 cap_cmim w=8u l=8u
xl_p2n  p2n  0 cap_cmim w=8u l=8u
xl_pc   pc   0 cap_cmim w=8u l=8u
xl_pch  pch  0 cap_cmim w=8u l=8u
xl_p1_b   p1_b   0 cap_cmim w=8u l=8u
xl_p1i_b  p1i_b  0 cap_cmim w=8u l=8u
xl_p1s_b  p1s_b  0 cap_cmim w=8u l=8u
xl_p1b_b  p1b_b  0 cap_cmim w=8u l=8u
xl_pr_b   pr_b   0 cap_cmim w=8u l=8u
xl_ps_b   ps_b   0 cap_cmim w=8u l=8u
xl_pz_b   pz_b   0 cap_cmim w=8u l=8u
xl_p2_b   p2_b   0 cap_cmim w=8u l=8u
xl_p2p_b  p2p_b  0 cap_cmim w=8u l=8u
xl_p2n_b  p2n_b  0 cap_cmim w=8u l=8u
xl_pc_b   pc_b   0 cap_cmim w=8u l=8u
xl_pch_b  pch_b  0 cap_cmim w=8u l=8u
xl_p2s    p2s    0 cap_cmim w=8u l=8u
xl_p2i    p2i    0 cap_cmim w=8u l=8u
xl_p3i    p3i    0 cap_cmim w=8u l=8u
xl_p3s    p3s    0 cap_cmim w=8u l=8u
xl_p2s_b  p2s_b  0 cap_cmim w=8u l=8u
xl_p2i_b  p2i_b  0 cap_cmim w=8u l=8u
xl_p3i_b  p3i_b  0 cap_cmim w=8u l=8u
xl_p3s_b  p3s_b  0 cap_cmim w=8u l=8u

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
.csparam half_a = {vdd/2}
.csparam half_d = {vddd/2}
.csparam order  = {order}
* KLU, because with Sparse 1.3 the run with order high stopped on a NaN at
* the comparator's reset one gap after the falling edge (whole-circuit
* timestep note).
.options method=gear reltol=1e-4 klu
.save v(clk) v(bs) v(xclock.cal) v(d)
+ v(p1) v(p1i) v(p1s) v(p1b) v(pr) v(ps) v(pz) v(p2) v(p2p) v(p2n) v(pc) v(pch)
+ v(p1_b) v(p1i_b) v(p1s_b) v(p1b_b) v(pr_b) v(ps_b) v(pz_b) v(p2_b) v(p2p_b)
+ v(p2n_b) v(pc_b) v(pch_b) i(vdda) i(vddd)
+ v(p2s) v(p2i) v(p3i) v(p3s) v(p2s_b) v(p2i_b) v(p3i_b) v(p3s_b)
.if (order == 1)
.save v(q) v(qb)
.endif

.control
set num_threads=1
tran 1n 16u

* Cycles 1 to 3 are measured. Every edge listed must occur within the window
* after its clock edge, or the run fails.
let period = 3.90625e-6
let window = 300e-9
let bad    = 0
let gap_p2_p1  = 1
let gap_p1b_ps = 1
let gap_pz_p1  = 1
let gap_p1_p2  = 1
let p1b_width  = 1
let p1b_width_max = 0
let end_sequence  = 0
set dac_old = ( p2p p2n p2p )
set dac_new = ( p2n p2p p2n )
set p1_sel  = ( p1i p1i p1s )

foreach k 1 2 3
  let t_rise = 1e-6 + $k * period
  let t_fall = t_rise + period / 2
  set old = $dac_old[$k]
  set new = $dac_new[$k]
  set sel = $p1_sel[$k]

  * rising edge: phase 2 group off
  let last = 0
  foreach ph p2 $old
    let ev = -1
    meas tran ev when v($ph)=$&half_a fall=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window)
    let last = (last gt ev) * last + (last le ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a rise=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window)
    let last = (last gt ev) * last + (last le ev) * ev
  end

  * rising edge: phase 1 group on
  let first = 1
  foreach ph p1 pc p1b pz $sel
    let ev = -1
    meas tran ev when v($ph)=$&half_a rise=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window)
    let first = (first lt ev) * first + (first ge ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a fall=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window)
    let first = (first lt ev) * first + (first ge ev) * ev
  end
  let gap = first - last
  let gap_p2_p1 = (gap_p2_p1 lt gap) * gap_p2_p1 + (gap_p2_p1 ge gap) * gap

  * p1b and pr off, then ps on
  let last = 0
  foreach ph p1b pr
    let ev = -1
    meas tran ev when v($ph)=$&half_a fall=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window)
    let last = (last gt ev) * last + (last le ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a rise=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window)
    let last = (last gt ev) * last + (last le ev) * ev
  end
  let first = 1
  let ev = -1
  meas tran ev when v(ps)=$&half_a rise=1 td=$&t_rise
  let bad = bad + (ev lt t_rise) + (ev gt t_rise + window)
  let first = (first lt ev) * first + (first ge ev) * ev
  let ev = -1
  meas tran ev when v(ps_b)=$&half_a fall=1 td=$&t_rise
  let bad = bad + (ev lt t_rise) + (ev gt t_rise + window)
  let first = (first lt ev) * first + (first ge ev) * ev
  let gap = first - last
  let gap_p1b_ps = (gap_p1b_ps lt gap) * gap_p1b_ps + (gap_p1b_ps ge gap) * gap

  * p1b width at the NMOS gate
  let p1b_on  = -1
  let p1b_off = -1
  meas tran p1b_on  when v(p1b)=$&half_a rise=1 td=$&t_rise
  meas tran p1b_off when v(p1b)=$&half_a fall=1 td=$&t_rise
  let width = p1b_off - p1b_on
  let bad = bad + (width le 0)
  let p1b_width = (p1b_width lt width) * p1b_width + (p1b_width ge width) * width
  let p1b_width_max = (p1b_width_max gt width) * p1b_width_max + (p1b_width_max le width) * width

  * falling edge: pz and ps off
  let last = 0
  foreach ph pz ps
    let ev = -1
    meas tran ev when v($ph)=$&half_a fall=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let last = (last gt ev) * last + (last le ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a rise=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let last = (last gt ev) * last + (last le ev) * ev
  end

  * falling edge: phase 1 group off
  let first = 1
  let last1 = 0
  foreach ph p1 pc $sel
    let ev = -1
    meas tran ev when v($ph)=$&half_a fall=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let first = (first lt ev) * first + (first ge ev) * ev
    let last1 = (last1 gt ev) * last1 + (last1 le ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a rise=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let first = (first lt ev) * first + (first ge ev) * ev
    let last1 = (last1 gt ev) * last1 + (last1 le ev) * ev
  end
  let gap = first - last
  let gap_pz_p1 = (gap_pz_p1 lt gap) * gap_pz_p1 + (gap_pz_p1 ge gap) * gap

  * falling edge: phase 2 group and pr on
  let first = 1
  let last2 = 0
  foreach ph p2 $new pr
    let ev = -1
    meas tran ev when v($ph)=$&half_a rise=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let first = (first lt ev) * first + (first ge ev) * ev
    let last2 = (last2 gt ev) * last2 + (last2 le ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a fall=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let first = (first lt ev) * first + (first ge ev) * ev
    let last2 = (last2 gt ev) * last2 + (last2 le ev) * ev
  end
  let gap = first - last1
  let gap_p1_p2 = (gap_p1_p2 lt gap) * gap_p1_p2 + (gap_p1_p2 ge gap) * gap

  * end of phi1, from clk falling at the clockgen pin to the last phase on
  let clk_fall = -1
  meas tran clk_fall when v(clk)=$&half_d fall=1 td=$&t_rise
  let sequence = last2 - clk_fall
  let bad = bad + (clk_fall lt t_rise)
  let end_sequence = (end_sequence gt sequence) * end_sequence + (end_sequence le sequence) * sequence

  * chopper toggles once in phi2, bs takes d of this cycle
  let ev = -1
  meas tran ev when v(pch)=$&half_a cross=1 td=$&t_fall
  let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
  let bs_level = -1
  meas tran bs_level find v(bs) at=$&t_fall+1e-6
  let d_level = ($k eq 2)
  let bad = bad + (bs_level lt 0) + ((bs_level gt half_d) ne d_level)
end

* ---------------------------------------------------------------------------
* Phases of the loop order
* ---------------------------------------------------------------------------
* With order high ota2 passes from int3 (p3i, with Cs2 tracking int1 in p2s
* and its bottom plate on VCM in p2) to int2 (p2i, p3s) after the tap, and
* back one gap after the falling edge. With order low p2s copies p1 against
* p2, and p2i, p3i and p3s stand still.
let window_tap = 600e-9
let gap_new = 1
let margin_high = 1
let margin_low = 1
let decision_late = 0
if order eq 1
  set off_rise = ( p2 p3i p2s )
  set on_rise  = ( p2i p3s )
else
  set off_rise = ( p2 )
  set on_rise  = ( p2s )
end

foreach k 1 2 3
  let t_rise = 1e-6 + $k * period
  let t_fall = t_rise + period / 2
  set old = $dac_old[$k]
  set new = $dac_new[$k]

  * rising edge: int3's phases off, then int2's on
  let last = 0
  foreach ph $off_rise $old
    let ev = -1
    meas tran ev when v($ph)=$&half_a fall=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window_tap)
    let last = (last gt ev) * last + (last le ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a rise=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window_tap)
    let last = (last gt ev) * last + (last le ev) * ev
  end
  let first = 1
  foreach ph $on_rise
    let ev = -1
    meas tran ev when v($ph)=$&half_a rise=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window_tap)
    let first = (first lt ev) * first + (first ge ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a fall=1 td=$&t_rise
    let bad = bad + (ev lt t_rise) + (ev gt t_rise + window_tap)
    let first = (first lt ev) * first + (first ge ev) * ev
  end
  let gap = first - last
  let gap_new = (gap_new lt gap) * gap_new + (gap_new ge gap) * gap

  * The reference node of Cs2 follows q and qb, which no clockgen gate
  * passes, so the decision counts from the later of their two crossings
  * to the first of p2i and p3s turning a switch on.
  if order eq 1
    let q_edge = -1
    let qb_edge = -1
    if $k eq 2
      meas tran q_edge when v(q)=$&half_a rise=1 td=$&t_rise
      meas tran qb_edge when v(qb)=$&half_a fall=1 td=$&t_rise
    else
      meas tran q_edge when v(q)=$&half_a fall=1 td=$&t_rise
      meas tran qb_edge when v(qb)=$&half_a rise=1 td=$&t_rise
    end
    let bad = bad + (q_edge lt t_rise) + (qb_edge lt t_rise)
    let decision = (q_edge gt qb_edge) * q_edge + (q_edge le qb_edge) * qb_edge
    let late = decision - t_rise
    let decision_late = (decision_late gt late) * decision_late + (decision_late le late) * late
    let margin = first - decision
    if $k eq 2
      let margin_high = (margin_high lt margin) * margin_high + (margin_high ge margin) * margin
    else
      let margin_low = (margin_low lt margin) * margin_low + (margin_low ge margin) * margin
    end
  end

  * falling edge: int2's phases off, then int3's on
  let last = 0
  foreach ph $on_rise
    let ev = -1
    meas tran ev when v($ph)=$&half_a fall=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let last = (last gt ev) * last + (last le ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a rise=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let last = (last gt ev) * last + (last le ev) * ev
  end
  let first = 1
  foreach ph $off_rise $new
    let ev = -1
    meas tran ev when v($ph)=$&half_a rise=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let first = (first lt ev) * first + (first ge ev) * ev
    let ev = -1
    meas tran ev when v({$ph}_b)=$&half_a fall=1 td=$&t_fall
    let bad = bad + (ev lt t_fall) + (ev gt t_fall + window)
    let first = (first lt ev) * first + (first ge ev) * ev
  end
  let gap = first - last
  let gap_new = (gap_new lt gap) * gap_new + (gap_new ge gap) * gap
end

* phases that must stand still with order low
if order eq 0
  let still = 0
  foreach ph p3i p3s p2i_b
    let level = 10
    meas tran level max v($ph) from=4.9e-6 to=16e-6
    let still = still + (level gt 0.1 * half_a)
  end
  foreach ph p2i p3i_b p3s_b
    let level = -10
    meas tran level min v($ph) from=4.9e-6 to=16e-6
    let still = still + (level lt 1.9 * half_a)
  end
  let bad = bad + still
end

* cal changes only while p1 is low
let cal_edge = -1
meas tran cal_edge when v(xclock.cal)=$&half_d rise=1
let p1_at_cal = 10
meas tran p1_at_cal find v(p1) at=$&cal_edge
let bad = bad + (cal_edge lt 9.8e-6) + (p1_at_cal gt 0.1)

* supply power over cycles 1 to 3
let ia = 0
let id = 0
meas tran ia avg i(vdda) from=4.9e-6 to=$&period*3+4.9e-6
meas tran id avg i(vddd) from=4.9e-6 to=$&period*3+4.9e-6

if bad eq 0
  let gap_p2_p1_ns  = gap_p2_p1 * 1e9
  let gap_pz_p1_ns  = gap_pz_p1 * 1e9
  let gap_p1_p2_ns  = gap_p1_p2 * 1e9
  let gap_p1b_ps_ns = gap_p1b_ps * 1e9
  let p1b_width_ns  = p1b_width * 1e9
  let p1b_width_max_ns = p1b_width_max * 1e9
  let end_sequence_ns  = end_sequence * 1e9
  let min_gap = gap_p2_p1
  let min_gap = (min_gap lt gap_pz_p1)  * min_gap + (min_gap ge gap_pz_p1)  * gap_pz_p1
  let min_gap = (min_gap lt gap_p1_p2)  * min_gap + (min_gap ge gap_p1_p2)  * gap_p1_p2
  let min_gap = (min_gap lt gap_p1b_ps) * min_gap + (min_gap ge gap_p1b_ps) * gap_p1b_ps
  let min_gap_ns = min_gap * 1e9
  let power_vdda_uw = -ia * half_a * 2e6
  let power_vddd_uw = -id * half_d * 2e6
  echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
  echo "gap_pz_p1_ns = $&gap_pz_p1_ns"
  echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
  echo "gap_p1b_ps_ns = $&gap_p1b_ps_ns"
  echo "p1b_width_ns = $&p1b_width_ns"
  echo "p1b_width_max_ns = $&p1b_width_max_ns"
  echo "end_sequence_ns = $&end_sequence_ns"
  echo "min_gap_ns = $&min_gap_ns"
  echo "power_vdda_uw = $&power_vdda_uw"
  echo "power_vddd_uw = $&power_vddd_uw"
  let gap_new_phases_ns = gap_new * 1e9
  echo "gap_new_phases_ns = $&gap_new_phases_ns"
  if order eq 1
    let decision_margin_high_ns = margin_high * 1e9
    let decision_margin_low_ns = margin_low * 1e9
    let decision_margin_ns = (margin_high lt margin_low) * decision_margin_high_ns + (margin_high ge margin_low) * decision_margin_low_ns
    let decision_delay_ns = decision_late * 1e9
    echo "decision_delay_ns = $&decision_delay_ns"
    echo "decision_margin_high_ns = $&decision_margin_high_ns"
    echo "decision_margin_low_ns = $&decision_margin_low_ns"
    echo "decision_margin_ns = $&decision_margin_ns"
  end
else
  echo "clock_phases: $&bad missing or misplaced edges"
  quit 1
end
.endc
.end
