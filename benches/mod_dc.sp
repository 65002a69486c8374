mod_dc: whole modulator from power-up, DC input, trim at midscale
* ==========================================================================
* mod_dc.sp - ones density and power of the whole circuit
* ==========================================================================
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/clocks.sp
.include ../circuits/plasd2.sp
.include fixture_top.sp

.param code_start = 32
.param code_end   = 32
.param t_code     = 1
.param cal        = 0
.param order      = 0
.param settle     = 32
.param counted    = 128
.param reltol_run = 1e-4

.csparam tper    = {tper}
.csparam t0      = {t0}
.csparam settle  = {settle}
.csparam counted = {counted}
.csparam vddd_v  = {vddd}
.csparam reltol_run = {reltol_run}

* Every net carries 10 fF to ground (cshunt), an estimate of the wiring of
* a drawn net. Without it Newton stopped at clock edges on nodes that have
* no capacitance of their own in the device models. KLU factors the matrix
* in half the time of Sparse 1.3 and moves the NaN stop of the slow corner
* (whole-circuit timestep note).
.options method=gear reltol=1e-4 cshunt=1e-14 klu
.save v(bs) v(vdda) v(vddd) i(vsup_a) i(vsup_d) i(vref_p) i(vref_n) i(vref_cm)
+ v(src_refp) v(src_refn) v(src_cm) v(ibias)
.tran 10p {t0 + (settle + counted) * tper} 0 10n

.control
set num_threads=1
option reltol=$&reltol_run
run
rusage time

* --------------------------------------------------------------------------
* Bit stream, sampled late in each phi2
* --------------------------------------------------------------------------
echo "bs" > bits.txt
echo "$&vddd_v" >> bits.txt
echo "$&counted" >> bits.txt
let k = $&settle
while k < $&settle + $&counted
  let tk = $&t0 + (k + 0.75) * $&tper
  let sample = -99
  meas tran sample find v(bs) at=$&tk
  if sample lt -1
    echo "missing" >> bits.txt
  else
    echo "$&sample" >> bits.txt
  end
  let k = k + 1
end

* The settling cycles go to a file of their own, which only the slow-corner
* stand-in reads when a run stops before its first counted cycle.
echo "bs" > settle_bits.txt
echo "$&vddd_v" >> settle_bits.txt
echo "$&settle" >> settle_bits.txt
let k = 0
while k < $&settle
  let tk = $&t0 + (k + 0.75) * $&tper
  let sample = -99
  meas tran sample find v(bs) at=$&tk
  if sample lt -1
    echo "missing" >> settle_bits.txt
  else
    echo "$&sample" >> settle_bits.txt
  end
  let k = k + 1
end

* --------------------------------------------------------------------------
* Power of supplies, references and bias over the counted cycles
* --------------------------------------------------------------------------
let tfrom = $&t0 + $&settle * $&tper
let tto = $&t0 + ($&settle + $&counted) * $&tper
let pwr = -v(vdda)*i(vsup_a) - v(vddd)*i(vsup_d) - v(src_refp)*i(vref_p) - v(src_refn)*i(vref_n) - v(src_cm)*i(vref_cm) + v(ibias)*10e-6
meas tran pavg avg pwr from=$&tfrom to=$&tto
let power_uw = pavg * 1e6
echo "power_uw = $&power_uw"
.endc
.end
