comparator_delay - StrongARM decision time at +-1 mV
* ==========================================================================
* comparator_delay.sp - comparator decision time and sign
* ==========================================================================

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}

* ---------------------------------------------------------------------------
* Clock through a level shifter
* ---------------------------------------------------------------------------
* 256 kHz, 2 ns edges, rising at 1.00, 4.90625 and 8.8125 us
vclk   clk_src 0 pulse(0 {vddd} 1u 2n 2n 1.951125u 3.90625u)
xrclk  clk_src clk_in 0 rppd w=5u l=0.7u
xshift clk_in pc pc_b vddd vdda 0 level_up
xcpc   pc_b 0 cap_cmim w=8u l=8u

* ---------------------------------------------------------------------------
* Input, 1.5 V common mode, +-1 mV differential
* ---------------------------------------------------------------------------
* The sign changes in the middle of each reset half (-, +, -), so q toggles
* on every measured decision.
vinp   inp_src 0 pwl(0 1.4995 3.0u 1.4995 3.002u 1.5005 6.9u 1.5005 6.902u 1.4995)
vinn   inn_src 0 pwl(0 1.5005 3.0u 1.5005 3.002u 1.4995 6.9u 1.4995 6.902u 1.5005)
xrinp  inp_src inp 0 rppd w=1u l=3.6u
xrinn  inn_src inn 0 rppd w=1u l=3.6u

* ---------------------------------------------------------------------------
* Comparator and decision path
* ---------------------------------------------------------------------------
xcomp  inp inn pc q qb vdda 0 comparator
xdown  q d vdda vddd 0 level_down
xcqb   qb 0 cap_cmim w=4u l=4u
xnext  d_b d vddd 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
.csparam half_a = {vdd/2}
.csparam half_d = {vddd/2}
.options method=gear reltol=1e-4
.save v(pc) v(q) v(qb) v(d) v(clk_in) i(vdda) i(vddd)

.control
set num_threads=1
tran 0.1n 12.5u

* positive decision: q rises after the second clock edge
let delay_pos = -1
meas tran delay_pos trig v(pc) val=$&half_a rise=2 targ v(q) val=$&half_a rise=1 td=4.8u
let q_pos  = -1
meas tran q_pos  find v(q)  at=5.5u
let qb_pos = -1
meas tran qb_pos find v(qb) at=5.5u
let d_pos  = -1
meas tran d_pos  find v(d)  at=7.5u

* negative decision: q falls after the third clock edge
let delay_neg = -1
meas tran delay_neg trig v(pc) val=$&half_a rise=3 targ v(q) val=$&half_a fall=1 td=8.7u
let q_neg  = -1
meas tran q_neg  find v(q)  at=9.4u
let qb_neg = -1
meas tran qb_neg find v(qb) at=9.4u
let d_neg  = -1
meas tran d_neg  find v(d)  at=11.4u

* level shifter delays on the same edges
let shift_delay = -1
meas tran shift_delay trig v(clk_in) val=$&half_d rise=2 targ v(pc) val=$&half_a rise=2
let down_delay = -1
meas tran down_delay trig v(q) val=$&half_a rise=1 td=4.8u targ v(d) val=$&half_d rise=1 td=4.8u

* average power of comparator and both shifters over two whole cycles
let ia = 0
let id = 0
meas tran ia avg i(vdda) from=1.1u to=8.9125u
meas tran id avg i(vddd) from=1.1u to=8.9125u
let power = -1e6 * (ia * half_a * 2 + id * half_d * 2)

let right_pos = (q_pos gt half_a) and (qb_pos lt half_a) and (d_pos gt half_d)
let right_neg = (q_neg lt half_a) and (qb_neg gt half_a) and (d_neg lt half_d)
if (delay_pos gt 0) and (delay_neg gt 0) and right_pos and right_neg and (shift_delay gt 0) and (down_delay gt 0)
  let delay_pos_ns = delay_pos * 1e9
  let delay_neg_ns = delay_neg * 1e9
  let delay_ns = max(delay_pos_ns, delay_neg_ns)
  echo "delay_pos_ns = $&delay_pos_ns"
  echo "delay_neg_ns = $&delay_neg_ns"
  echo "delay_ns = $&delay_ns"
  let shift_delay_ns = shift_delay * 1e9
  let down_delay_ns = down_delay * 1e9
  echo "shift_delay_ns = $&shift_delay_ns"
  echo "down_delay_ns = $&down_delay_ns"
  echo "power_uw = $&power"
else
  echo "comparator_delay: no valid decision (pos $&delay_pos $&right_pos, neg $&delay_neg $&right_neg)"
  quit 1
end
.endc
.end
