mod_fullscale: whole modulator at 0.9 of full scale, integrator peaks
* ==========================================================================
* mod_fullscale.sp - ones density and integrator peaks near full scale
* ==========================================================================
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/clocks.sp
.include ../circuits/plasd2.sp
.include fixture_top.sp

.param xin        = 0.9
.param code_start = 32
.param code_end   = 32
.param t_code     = 1
.param cal        = 0
.param order      = 0
.param settle     = 32
.param counted    = 128

.csparam tper    = {tper}
.csparam t0      = {t0}
.csparam settle  = {settle}
.csparam counted = {counted}
.csparam vddd_v  = {vddd}

* Every net carries 10 fF to ground (cshunt), and KLU solves, as in mod_dc.
.options method=gear reltol=1e-4 cshunt=1e-14 klu
.save v(bs) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vcm)
.tran 10p {t0 + (settle + counted) * tper} 0 10n

.control
set num_threads=1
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

* --------------------------------------------------------------------------
* Integrator peaks per side against VCM over the counted cycles
* --------------------------------------------------------------------------
let tfrom = $&t0 + $&settle * $&tper
let tto = $&t0 + ($&settle + $&counted) * $&tper
let int1_p = v(xdut.o1p) - v(vcm)
let int1_n = v(xdut.o1n) - v(vcm)
let int2_p = v(xdut.o2p) - v(vcm)
let int2_n = v(xdut.o2n) - v(vcm)
let i1p_max = -9
let i1p_min = 9
let i1n_max = -9
let i1n_min = 9
let i2p_max = -9
let i2p_min = 9
let i2n_max = -9
let i2n_min = 9
meas tran i1p_max max int1_p from=$&tfrom to=$&tto
meas tran i1p_min min int1_p from=$&tfrom to=$&tto
meas tran i1n_max max int1_n from=$&tfrom to=$&tto
meas tran i1n_min min int1_n from=$&tfrom to=$&tto
meas tran i2p_max max int2_p from=$&tfrom to=$&tto
meas tran i2p_min min int2_p from=$&tfrom to=$&tto
meas tran i2n_max max int2_n from=$&tfrom to=$&tto
meas tran i2n_min min int2_n from=$&tfrom to=$&tto
if (i1p_max > -9) and (i1p_min < 9) and (i1n_max > -9) and (i1n_min < 9) and (i2p_max > -9) and (i2p_min < 9) and (i2n_max > -9) and (i2n_min < 9)
  let int1p_high_mv = i1p_max * 1000
  let int1p_low_mv = i1p_min * 1000
  let int1n_high_mv = i1n_max * 1000
  let int1n_low_mv = i1n_min * 1000
  let int2p_high_mv = i2p_max * 1000
  let int2p_low_mv = i2p_min * 1000
  let int2n_high_mv = i2n_max * 1000
  let int2n_low_mv = i2n_min * 1000
  echo "int1p_high_mv = $&int1p_high_mv"
  echo "int1p_low_mv = $&int1p_low_mv"
  echo "int1n_high_mv = $&int1n_high_mv"
  echo "int1n_low_mv = $&int1n_low_mv"
  echo "int2p_high_mv = $&int2p_high_mv"
  echo "int2p_low_mv = $&int2p_low_mv"
  echo "int2n_high_mv = $&int2n_high_mv"
  echo "int2n_low_mv = $&int2n_low_mv"
end
.endc
.end
