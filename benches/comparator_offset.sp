comparator_offset - StrongARM input offset by successive approximation
* ==========================================================================
* comparator_offset.sp - comparator input offset, one mismatch sample
* ==========================================================================

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}

* ---------------------------------------------------------------------------
* One clock edge through a level shifter
* ---------------------------------------------------------------------------
vclk   clk_src 0 pulse(0 {vddd} 1u 2n 2n 1.951125u 3.90625u)
xrclk  clk_src clk_in 0 rppd w=5u l=0.7u
xshift clk_in pc pc_b vddd vdda 0 level_up
xcpc   pc_b 0 cap_cmim w=8u l=8u

* ---------------------------------------------------------------------------
* Input around 1.5 V, set before each trial
* ---------------------------------------------------------------------------
vinp   inp_src 0 dc 1.5
vinn   inn_src 0 dc 1.5
xrinp  inp_src inp 0 rppd w=1u l=3.6u
xrinn  inn_src inn 0 rppd w=1u l=3.6u

* ---------------------------------------------------------------------------
* Comparator and decision path
* ---------------------------------------------------------------------------
xcomp  inp inn pc q qb vdda 0 comparator
xdown  q d vdda vddd 0 level_down
xcqb   qb 0 cap_cmim w=4u l=4u
xnext  d_b d vddd 0 sg13g2_inv_1

.csparam half_a = {vdd/2}
.options method=gear reltol=1e-4
.save v(q) v(qb)

* ---------------------------------------------------------------------------
* Successive approximation over +-30 mV
* ---------------------------------------------------------------------------
* Each trial starts from the operating point with the latch in reset, so
* no trial remembers the one before. Fourteen trials resolve 4 uV.
.control
set num_threads=1
let low = -30e-3
let high = 30e-3
let trials = 0
let decided = 0
repeat 14
  let middle = (low + high) / 2
  let plus = 1.5 + middle / 2
  let minus = 1.5 - middle / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 1n 1.6u
  let q_end = v(q)[length(v(q)) - 1]
  let qb_end = v(qb)[length(v(qb)) - 1]
  if (q_end gt half_a) and (qb_end lt half_a)
    let high = middle
    let decided = decided + 1
  end
  if (q_end lt half_a) and (qb_end gt half_a)
    let low = middle
    let decided = decided + 1
  end
  let trials = trials + 1
  destroy $curplot
end

let offset = (low + high) / 2 * 1000
if (decided = trials) and (abs(offset) < 29.9)
  echo "offset_mv = $&offset"
else
  echo "comparator_offset: $&decided of $&trials trials decided, offset $&offset mV"
  quit 1
end
.endc
.end
