* ==========================================================================
* fixture_top.sp - DC input and load around the whole modulator
* ==========================================================================
* Needs the parameter xin besides those of the sources.

.include fixture_sources.sp

* --------------------------------------------------------------------------
* Input, 1 kOhm in each leg
* --------------------------------------------------------------------------
vin_p src_inp 0 pwl(0 0 {tramp} {1.5 + 0.5 * xin})
vin_n src_inn 0 pwl(0 0 {tramp} {1.5 - 0.5 * xin})
xr_inp src_inp vinp 0 rppd w=2u l=7.42u
xr_inn src_inn vinn 0 rppd w=2u l=7.42u

* --------------------------------------------------------------------------
* Modulator, bit stream into one logic input
* --------------------------------------------------------------------------
xdut vinp vinn vrefp vrefn vcm ibias clk trim0 trim1 trim2 trim3 trim4 trim5
+ cal_short order bs vdda vddd 0 plasd2
xload bs_load bs vddd 0 sg13g2_inv_1
