int2_step3: int2 and int3 on the shared ota2
* ==========================================================================
* int2_step3.sp - int2 and int3 steps with clockgen's own phases
* ==========================================================================
.include ../circuits/int2.sp
.include ../circuits/clocks.sp

.param tper   = 3.90625u
.param t0     = 1u
.param t_dec  = 40n
.param vref   = 1.25

.csparam tper     = {tper}
.csparam t0       = {t0}
.csparam vref     = {vref}
.csparam half_a   = {vdd / 2}
.csparam half_d   = {vddd / 2}

* --------------------------------------------------------------------------
* Supplies, references through 50 Ohm, bias current
* --------------------------------------------------------------------------
vsup_a   vdda     0 {vdd}
vsup_d   vddd     0 {vddd}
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
* Clock, decision and order through 50 Ohm
* --------------------------------------------------------------------------
* clk rises at t0 + k tper. The decision is high in cycle 0, low in cycle 1
* and high in cycle 2. It changes t_dec after the rising edge, as the
* comparator's latch (q, qb at VDDA) and level_down (d at VDDD) deliver it,
* and holds for the rest of the cycle.
vclk   src_clk 0 pulse(0 {vddd} {t0} 2n 2n {tper / 2 - 2n} {tper})
vd     src_d   0 pwl(0 {vddd} {t0 + tper + t_dec} {vddd} {t0 + tper + t_dec + 2n} 0
+                    {t0 + 2 * tper + t_dec} 0 {t0 + 2 * tper + t_dec + 2n} {vddd})
vq     src_q   0 pwl(0 {vdd} {t0 + tper + t_dec} {vdd} {t0 + tper + t_dec + 2n} 0
+                    {t0 + 2 * tper + t_dec} 0 {t0 + 2 * tper + t_dec + 2n} {vdd})
vqb    src_qb  0 pwl(0 0 {t0 + tper + t_dec} 0 {t0 + tper + t_dec + 2n} {vdd}
+                    {t0 + 2 * tper + t_dec} {vdd} {t0 + 2 * tper + t_dec + 2n} 0)
vlogic src_lo  0 0
vorder src_ord 0 {vddd}
xr_clk src_clk clk       0 rppd w=10u l=1.65u
xr_d   src_d   d         0 rppd w=10u l=1.65u
xr_q   src_q   q         0 rppd w=10u l=1.65u
xr_qb  src_qb  qb        0 rppd w=10u l=1.65u
xr_cal src_lo  cal_short 0 rppd w=10u l=1.65u
xr_trm src_lo  trim_lo   0 rppd w=10u l=1.65u
xr_ord src_ord order     0 rppd w=10u l=1.65u

* --------------------------------------------------------------------------
* Phases from clockgen through level_up, order high
* --------------------------------------------------------------------------
xclocks clk d cal_short order trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo bs
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pc pch pch_b p2s p2s_b p2i p2i_b p3i p3i_b
+ p3s p3s_b c0 c1 c2 c3 c4 c5 vdda vddd 0 clocks

* --------------------------------------------------------------------------
* Second and third integrators and bias
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
vib1  vdda ib_ota1 0
vibn  vdda ib_nr   0
vibt  vdda ib_trim 0

xint2 inp inn vrefp vrefn vcm o2p o2n ib_ota2 q qb
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b p2s p2s_b p2i p2i_b
+ p3i p3i_b p3s p3s_b vdda 0 int2

* comparator gates and wiring
cw_o2p o2p 0 330f
cw_o2n o2n 0 330f

* --------------------------------------------------------------------------
* Start
* --------------------------------------------------------------------------
* The run starts in phi2 with ota2 on int3. Neither integrator has a DC
* path, so the operating point holds both empty, with every plate of Ci2,
* Ci3 and Cd2 at VCM.
.ic v(xint2.sump)=1.5 v(xint2.sumn)=1.5 v(o2p)=1.5 v(o2n)=1.5
+ v(xint2.xsampler.s2p)=1.5 v(xint2.xsampler.s2n)=1.5
+ v(xint2.xsampler.i2p)=1.5 v(xint2.xsampler.i2n)=1.5
+ v(xint2.xsampler.bdp)=1.5 v(xint2.xsampler.bdn)=1.5
+ v(xint2.xsampler3.s3p)=1.5 v(xint2.xsampler3.s3n)=1.5
+ v(xint2.xsampler3.i3p)=1.5 v(xint2.xsampler3.i3n)=1.5

* gear, 10 fF on every net and KLU, as in int1_settle
.options method=gear reltol=1e-4 cshunt=1e-14 klu
.save v(o2p) v(o2n) v(clk) v(p2i) v(p3i)
.tran 10p {t0 + 3 * tper + 20n} 0 5n

.control
set num_threads=1
run
let vout = v(o2p) - v(o2n)

* --------------------------------------------------------------------------
* Edges and held values of cycles 0 to 2
* --------------------------------------------------------------------------
* int2 is read at the falling clock edge, before p2i starts to open its
* switches, and int3 at the next rising clock edge, where the comparator
* decides on it.
let p2i_on  = vector(3)
let clk_off = vector(3)
let p2i_off = vector(3)
let p3i_on  = vector(3)
let clk_on  = vector(3)
let y2      = vector(3)
let y3      = vector(3)
let bad     = 0
foreach k 0 1 2
  let t_k = $&t0 + $k * $&tper
  let ev_rise = -1
  let ev_fall = -1
  let ev_off  = -1
  let ev_int3 = -1
  let ev_next = -1
  meas tran ev_rise when v(p2i)=$&half_a rise=1 td=$&t_k
  meas tran ev_fall when v(clk)=$&half_d fall=1 td=$&t_k
  meas tran ev_off  when v(p2i)=$&half_a fall=1 td=$&t_k
  meas tran ev_int3 when v(p3i)=$&half_a rise=1 td=$&ev_fall
  meas tran ev_next when v(clk)=$&half_d rise=1 td=$&ev_fall
  let bad = bad + (ev_rise lt t_k) + (ev_fall lt ev_rise) + (ev_off lt ev_fall)
  let bad = bad + (ev_int3 lt ev_off) + (ev_next lt ev_int3)
  let p2i_on[$k]  = ev_rise
  let clk_off[$k] = ev_fall
  let p2i_off[$k] = ev_off
  let p3i_on[$k]  = ev_int3
  let clk_on[$k]  = ev_next
  let held2 = -99
  meas tran held2 find vout at=$&ev_fall
  let held3 = -99
  meas tran held3 find vout at=$&ev_next
  let bad = bad + (held2 lt -10) + (held3 lt -10)
  let y2[$k] = held2
  let y3[$k] = held3
end
if bad ne 0
  echo "int2_step3: $&bad missing or misplaced edges or values"
  quit 1
end

* --------------------------------------------------------------------------
* Steps of cycle 1 (decision low) and cycle 2 (decision high)
* --------------------------------------------------------------------------
let int2_low  = y2[1] - y2[0]
let int2_high = y2[2] - y2[1]
let int3_low  = y3[1] - y3[0]
let int3_high = y3[2] - y3[1]
echo "int2 steps $&int2_high $&int2_low"

* Cs3 samples a different int2 output in each cycle, so the low step is
* referred to the int2 output sampled for the high step, with the ratio
* that both steps give together.
let sampled_low  = y2[1]
let sampled_high = y2[2]
let ratio3 = (int3_low - int3_high) / (sampled_low - sampled_high + 2 * vref)
let int3_low_referred = int3_low - ratio3 * (sampled_low - sampled_high)
echo "int3 sampled $&sampled_low $&sampled_high ratio $&ratio3"
echo "int3 steps $&int3_high $&int3_low_referred"

* --------------------------------------------------------------------------
* Settling within 0.05 % of each step
* --------------------------------------------------------------------------
* int2 from p2i's rise within the window that ends at the falling clock
* edge, int3 from p3i's rise within phi2.
let settle2 = 0
let window2 = 1
let settle3 = 0
let phase3  = 1
foreach k 1 2
  let km = $k - 1
  let start = p2i_on[$k]
  let stop  = clk_off[$k]
  let band = 0.0005 * abs(y2[$k] - y2[km])
  let distance = abs(vout - y2[$k])
  let tlast = -1
  meas tran tlast when distance=$&band cross=last from=$&start to=$&stop
  let late = 1
  let t_late = stop - 2n
  meas tran late find distance at=$&t_late
  let bad = bad + (tlast le start) + (late ge band)
  let settle = tlast - start
  let window = stop - start
  let settle2 = (settle2 gt settle) * settle2 + (settle2 le settle) * settle
  let window2 = (window2 lt window) * window2 + (window2 ge window) * window

  let start = p3i_on[$k]
  let stop  = clk_on[$k]
  let band = 0.0005 * abs(y3[$k] - y3[km])
  let distance = abs(vout - y3[$k])
  let tlast = -1
  meas tran tlast when distance=$&band cross=last from=$&start to=$&stop
  let late = 1
  let t_late = stop - 2n
  meas tran late find distance at=$&t_late
  let bad = bad + (tlast le start) + (late ge band)
  let settle = tlast - start
  let phase = stop - start
  let settle3 = (settle3 gt settle) * settle3 + (settle3 le settle) * settle
  let phase3 = (phase3 lt phase) * phase3 + (phase3 ge phase) * phase
end
let clk_rise = -1
meas tran clk_rise when v(clk)=$&half_d rise=3
let bad = bad + (clk_rise lt t0)
if bad ne 0
  echo "int2_step3: $&bad steps did not settle within 0.05 % or edges are missing"
  quit 1
end

let int2_settle_ns = settle2 * 1e9
let int2_window_ns = window2 * 1e9
let int2_margin_ns = (window2 - settle2) * 1e9
let int3_settle_ns = settle3 * 1e9
let int3_phase_ns  = phase3 * 1e9
let tap_ns = (p2i_on[2] - clk_rise) * 1e9
echo "int2 settle $&int2_settle_ns phase $&int2_window_ns"
echo "int3 settle $&int3_settle_ns phase $&int3_phase_ns"
echo "p2i_rise_ns = $&tap_ns"
echo "int2_settle_ns = $&int2_settle_ns"
echo "int2_window_ns = $&int2_window_ns"
echo "int2_margin_ns = $&int2_margin_ns"
echo "int3_settle_ns = $&int3_settle_ns"
rusage time
.endc
.end
