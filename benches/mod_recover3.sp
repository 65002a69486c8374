mod_recover3: whole third-order modulator after an overload input
* ==========================================================================
* mod_recover3.sp - third-order loop recovering from a 1.3 V input
* ==========================================================================
.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/clocks.sp
.include ../circuits/plasd2.sp
.include fixture_sources.sp

.param code_start = 32
.param code_end   = 32
.param t_code     = 1
.param cal        = 0
.param order      = 1
.param x_high     = 1.3
.param x_low      = 0.5
.param high       = 64
.param low        = 192
.param t_step     = {t0 + (high - 0.25) * tper}

.csparam tper    = {tper}
.csparam t0      = {t0}
.csparam high    = {high}
.csparam counted = {high + low}
.csparam vddd_v  = {vddd}

* --------------------------------------------------------------------------
* Input, 1 kOhm in each leg
* --------------------------------------------------------------------------
* Cycles 0 to high - 1 sample x_high, the later ones x_low. The input steps
* late in phi2 of cycle high - 1, while p1 is low.
vin_p src_inp 0 pwl(0 0 {tramp} {1.5 + 0.5 * x_high} {t_step} {1.5 + 0.5 * x_high} {t_step + 2n} {1.5 + 0.5 * x_low})
vin_n src_inn 0 pwl(0 0 {tramp} {1.5 - 0.5 * x_high} {t_step} {1.5 - 0.5 * x_high} {t_step + 2n} {1.5 - 0.5 * x_low})
xr_inp src_inp vinp 0 rppd w=2u l=7.42u
xr_inn src_inn vinn 0 rppd w=2u l=7.42u

* --------------------------------------------------------------------------
* Modulator, bit stream into one logic input
* --------------------------------------------------------------------------
xdut vinp vinn vrefp vrefn vcm ibias clk trim0 trim1 trim2 trim3 trim4 trim5
+ cal_short order bs vdda vddd 0 plasd2
xload bs_load bs vddd 0 sg13g2_inv_1

* Every net carries 10 fF to ground (cshunt), and KLU solves, as in mod_dc.
.options method=gear reltol=1e-4 cshunt=1e-14 klu
.save v(bs)
.tran 10p {t0 + (high + low) * tper} 0 10n

.control
set num_threads=1
run
rusage time

* --------------------------------------------------------------------------
* Bit stream of every cycle from the first rising edge on
* --------------------------------------------------------------------------
echo "$&high" > step.txt
echo "bs" > bits.txt
echo "$&vddd_v" >> bits.txt
echo "$&counted" >> bits.txt
let k = 0
while k < $&counted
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
.endc
.end
