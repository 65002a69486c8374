cal_polarity: input short and trim direction of the whole modulator
* ==========================================================================
* cal_polarity.sp - shorted input at trim codes 0 and 63
* ==========================================================================
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/clocks.sp
.include ../circuits/plasd2.sp
.include fixture_top.sp

* The input is held at 0.3 of full scale, so a short that does not work
* moves the density by 0.06.
.param xin        = 0.3
.param cal        = 1
.param order      = 0
.param code_start = 0
.param code_end   = 63
* The loop settles from power-up in as many cycles as after the code
* change, so the run is as long as one of mod_dc.
.param settle     = 16
.param window     = 64
.param resettle   = 16
.param t_code     = {t0 + (settle + window) * tper}

.csparam tper     = {tper}
.csparam t0       = {t0}
.csparam settle   = {settle}
.csparam window   = {window}
.csparam resettle = {resettle}
.csparam vddd_v   = {vddd}

* Every net carries 10 fF to ground (cshunt), an estimate of the wiring of
* a drawn net. Without it Newton stopped at clock edges on nodes that have
* no capacitance of their own in the device models. KLU factors the matrix
* in half the time of Sparse 1.3 and moves the NaN stop of the slow corner
* (whole-circuit timestep note).
.options method=gear reltol=1e-4 cshunt=1e-14 klu
.save v(bs)
.tran 10p {t0 + (settle + 2 * window + resettle) * tper} 0 10n

.control
set num_threads=1
run
rusage time

* --------------------------------------------------------------------------
* One window at code 0, one at code 63
* --------------------------------------------------------------------------
echo "bs" > bits_code0.txt
echo "$&vddd_v" >> bits_code0.txt
echo "$&window" >> bits_code0.txt
let k = $&settle
while k < $&settle + $&window
  let tk = $&t0 + (k + 0.75) * $&tper
  let sample = -99
  meas tran sample find v(bs) at=$&tk
  if sample lt -1
    echo "missing" >> bits_code0.txt
  else
    echo "$&sample" >> bits_code0.txt
  end
  let k = k + 1
end

echo "bs" > bits_code63.txt
echo "$&vddd_v" >> bits_code63.txt
echo "$&window" >> bits_code63.txt
let k = $&settle + $&window + $&resettle
while k < $&settle + 2 * $&window + $&resettle
  let tk = $&t0 + (k + 0.75) * $&tper
  let sample = -99
  meas tran sample find v(bs) at=$&tk
  if sample lt -1
    echo "missing" >> bits_code63.txt
  else
    echo "$&sample" >> bits_code63.txt
  end
  let k = k + 1
end
.endc
.end
