* ==========================================================================
* fixture_sources.sp - supplies, references, bias, clock and trim
* ==========================================================================
* Needs the parameters code_start, code_end, t_code, cal and order.

.param tper  = 3.90625u
.param t0    = 6u
.param tramp = 3u
.param bitval(code, index) = {floor(code / pwr(2, index)) - 2 * floor(code / pwr(2, index + 1))}

* --------------------------------------------------------------------------
* Supplies, ramped from zero
* --------------------------------------------------------------------------
vsup_a vdda 0 pwl(0 0 {tramp} {vdd})
vsup_d vddd 0 pwl(0 0 {tramp} {vddd})

* --------------------------------------------------------------------------
* References through 50 Ohm, bias current with 10 MOhm
* --------------------------------------------------------------------------
vref_p  src_refp 0 pwl(0 0 {tramp} 2.125)
vref_n  src_refn 0 pwl(0 0 {tramp} 0.875)
vref_cm src_cm   0 pwl(0 0 {tramp} 1.5)
xr_refp src_refp vrefp 0 rppd w=10u l=1.65u
xr_refn src_refn vrefn 0 rppd w=10u l=1.65u
xr_cm   src_cm   vcm   0 rppd w=10u l=1.65u

isrc_bias 0 ibias pwl(0 0 {tramp} 10u)
xr_bias   ibias 0 0 rhigh w=0.5u l=3360u

* --------------------------------------------------------------------------
* Clock with 2 ns edges through 50 Ohm, first rising edge at t0
* --------------------------------------------------------------------------
vclk src_clk 0 pulse(0 {vddd} {t0} 2n 2n {tper / 2 - 2n} {tper})
xr_clk src_clk clk 0 rppd w=10u l=1.65u

* --------------------------------------------------------------------------
* Trim code, input short and loop order, as the logic drives them
* --------------------------------------------------------------------------
vtrim0 trim0 0 pwl(0 0 {tramp} {vddd * bitval(code_start, 0)} {t_code} {vddd * bitval(code_start, 0)} {t_code + 2n} {vddd * bitval(code_end, 0)})
vtrim1 trim1 0 pwl(0 0 {tramp} {vddd * bitval(code_start, 1)} {t_code} {vddd * bitval(code_start, 1)} {t_code + 2n} {vddd * bitval(code_end, 1)})
vtrim2 trim2 0 pwl(0 0 {tramp} {vddd * bitval(code_start, 2)} {t_code} {vddd * bitval(code_start, 2)} {t_code + 2n} {vddd * bitval(code_end, 2)})
vtrim3 trim3 0 pwl(0 0 {tramp} {vddd * bitval(code_start, 3)} {t_code} {vddd * bitval(code_start, 3)} {t_code + 2n} {vddd * bitval(code_end, 3)})
vtrim4 trim4 0 pwl(0 0 {tramp} {vddd * bitval(code_start, 4)} {t_code} {vddd * bitval(code_start, 4)} {t_code + 2n} {vddd * bitval(code_end, 4)})
vtrim5 trim5 0 pwl(0 0 {tramp} {vddd * bitval(code_start, 5)} {t_code} {vddd * bitval(code_start, 5)} {t_code + 2n} {vddd * bitval(code_end, 5)})
vcal   cal_short 0 pwl(0 0 {tramp} {vddd * cal})
vorder order     0 pwl(0 0 {tramp} {vddd * order})
