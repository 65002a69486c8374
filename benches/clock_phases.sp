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
* clk rises at 1.00, 4.91, 8.81 and 12.72 us (256 kHz, 2 ns edges). d toggles
* 300 ns into every phi1, so phi2 of cycles 0 to 3 selects p2p, p2n, p2p, p2n.
* cal_short rises inside phi1 of cycle 2 and must reach p1s only in cycle 3.
vclk   clk_src 0 pulse(0 {vddd} 1u 2n 2n 1.951125u 3.90625u)
vd     d_src   0 pulse(0 {vddd} 1.3u 2n 2n 3.90425u 7.8125u)
vcal   cal_src 0 pwl(0 0 9.8u 0 9.802u {vddd})
xrclk  clk_src clk       0 rppd w=5u l=0.7u
xrd    d_src   d         0 rppd w=5u l=0.7u
xrcal  cal_src cal_short 0 rppd w=5u l=0.7u

* ---------------------------------------------------------------------------
* Clock generator and one shifter per phase
* ---------------------------------------------------------------------------
xclock clk d cal_short lp1 lp1i lp1s lp1b lpr lps lpz lp2 lp2p lp2n lpc lpch
+ bs vddd 0 clockgen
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

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
.csparam half_a = {vdd/2}
.csparam half_d = {vddd/2}
.options method=gear reltol=1e-4
.save v(clk) v(bs) v(xclock.cal)
+ v(p1) v(p1i) v(p1s) v(p1b) v(pr) v(ps) v(pz) v(p2) v(p2p) v(p2n) v(pc) v(pch)
+ v(p1_b) v(p1i_b) v(p1s_b) v(p1b_b) v(pr_b) v(ps_b) v(pz_b) v(p2_b) v(p2p_b)
+ v(p2n_b) v(pc_b) v(pch_b) i(vdda) i(vddd)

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
else
  echo "clock_phases: $&bad missing or misplaced edges"
  quit 1
end
.endc
.end
