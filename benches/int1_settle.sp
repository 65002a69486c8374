int1_settle: first integrator settling after its largest step
* ==========================================================================
* int1_settle.sp - largest integration step, int2 as load
* ==========================================================================
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/clocks.sp
.include fixture_sources.sp

.param code_start = 32
.param code_end   = 32
.param t_code     = 1
.param cal        = 0
.param cycle      = 8
.param tolerance  = 0.0005

.csparam tper      = {tper}
.csparam t0        = {t0}
.csparam cycle     = {cycle}
.csparam tolerance = {tolerance}
.csparam half_vdd  = {vdd / 2}

* --------------------------------------------------------------------------
* Full-scale input and decision alternating every cycle
* --------------------------------------------------------------------------
* Even cycles sample +1 V with the DAC at -1.25 V, odd cycles the reverse,
* so every phi2 integrates the largest step and the output stays bounded.
vin_p src_inp 0 pulse(1.0 2.0 {t0 - 0.25 * tper} 2n 2n {tper - 2n} {2 * tper})
vin_n src_inn 0 pulse(2.0 1.0 {t0 - 0.25 * tper} 2n 2n {tper - 2n} {2 * tper})
xr_inp src_inp vinp 0 rppd w=2u l=7.42u
xr_inn src_inn vinn 0 rppd w=2u l=7.42u
vdecision d 0 pulse(0 {vddd} {t0 + 1.25 * tper} 2n 2n {tper - 2n} {2 * tper})

* --------------------------------------------------------------------------
* First integrator with its neighbours
* --------------------------------------------------------------------------
xclocks clk d cal_short trim0 trim1 trim2 trim3 trim4 trim5 bs
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pc pch pch_b c0 c1 c2 c3 c4 c5 vdda vddd 0 clocks
xload bs_load bs vddd 0 sg13g2_inv_1

xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda 0 trimdac

xint1 vinp vinn vrefp vrefn vcm o1p o1n trimp trimn ib_ota1 ib_nr
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pch pch_b vdda 0 int1
xint2 o1p o1n vrefp vrefn vcm o2p o2n ib_ota2
+ p1 p1_b p1b p1b_b p2 p2_b p2p p2p_b p2n p2n_b vdda 0 int2
xcomp o2p o2n pc q qb vdda 0 comparator

* Every net carries 10 fF to ground (cshunt), an estimate of the wiring of
* a drawn net. Without it Newton stopped at clock edges on nodes that have
* no capacitance of their own in the device models.
.options method=gear reltol=1e-4 cshunt=1e-14
.save v(o1p) v(o1n) v(p2) v(vdda)
.tran 10p {t0 + (cycle + 2) * tper} 0 10n

.control
set num_threads=1
run
let vout = v(o1p) - v(o1n)

* --------------------------------------------------------------------------
* One rising and one falling step, from p2 rising
* --------------------------------------------------------------------------
let worst = 0
let step_mv = 0
let k = $&cycle
while k < $&cycle + 2
  let tfall = $&t0 + (k + 0.5) * $&tper
  let tend = $&t0 + (k + 1) * $&tper - 5n
  meas tran tstart when v(p2)=$&half_vdd rise=1 from=$&tfall to=$&tend
  meas tran vfinal find vout at=$&tend
  meas tran vstart find vout at=$&tstart
  let band = $&tolerance * abs(vfinal - vstart)
  let error = abs(vout - vfinal)
  meas tran tlast when error=$&band cross=last from=$&tstart to=$&tend
  let settle = (tlast - tstart) * 1e9
  if settle > worst
    let worst = settle
    let step_mv = abs(vfinal - vstart) * 1e3
  end
  let k = k + 1
end
echo "step_mv = $&step_mv"
echo "settle_ns = $&worst"
.endc
.end
