nr_loop: noise-reduction loop gains and linear range of nramp
* ==========================================================================
* nr_loop.sp - nramp loop gains and linear range
* ==========================================================================
* Copy xa sits at the reset operating point with ps and pz closed, p1b open
* and nramp out of reset. The differential loop is broken at the nramp
* inputs by series injection sources; the nramp gates load the break, so
* the impedance ratio is large and the injection reads the loop gain
* directly. Inductors stand in for the reset switches at DC only and are
* open above a few hertz.
*
* The common-mode loop closes inside nramp, so it is read from the
* reference instead. The sense pairs respond to the output common mode
* minus vcm alone, so with H the response of the output common mode to
* nramp's own vcm pin, the loop gain is H/(1 - H).
*
* The middle node of each Cc pair floats at DC, so rshunt gives the
* operating point a path; its 1 Tohm leaks nothing within a cycle.

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vddd   vddd   0 {vddd}
xrddd  vddd   vss vss rppd w=0.5u l=20u
vss    vss    0 0

vcms    vcm_s   0 1.5
xrcm    vcm_s   vcm   vss rppd w=4u l=0.5u
vrps    vrefp_s 0 2.125
xrrp    vrefp_s vrefp vss rppd w=4u l=0.5u
vrns    vrefn_s 0 0.875
xrrn    vrefn_s vrefn vss rppd w=4u l=0.5u
xdlo    vss     lo    vss rppd w=4u l=0.5u
xdhi    vdda    hi    vss rppd w=4u l=0.5u

* ==========================================================================
* Loop gain at the reset operating point
* ==========================================================================
xrasp  vcm_s  a_sum_p vss rppd w=4u l=0.5u
xrasn  vcm_s  a_sum_n vss rppd w=4u l=0.5u
xraip  vcm_s  a_int_p vss rppd w=4u l=0.5u
xrain  vcm_s  a_int_n vss rppd w=4u l=0.5u
xrainp vcm_s  a_in_p  vss rppd w=1u l=3.6u
xrainn vcm_s  a_in_n  vss rppd w=1u l=3.6u
ia     a_ib   vss 5u
xria   a_ib   vss vss rhigh w=0.5u l=3700u

xa a_in_p a_in_n vrefp vrefn vcm a_sum_p a_sum_n a_int_p a_int_n
+ a_ret_p a_ret_n a_nro_p a_nro_n hi lo lo hi lo hi hi lo hi lo
+ lo hi lo hi lo hi vdda vss sampler1
vinj_p a_ret_p a_amp_p dc 0 ac 0.5
vinj_n a_ret_n a_amp_n dc 0 ac -0.5
vcma   a_vcm_s vcm_s dc 0 ac 0
xrcma  a_vcm_s a_vcm vss rppd w=4u l=0.5u
xaa a_amp_p a_amp_n a_nro_p a_nro_n a_ib a_vcm lo hi hi lo vdda vss nramp

la_rp  a_ret_p vcm_s 1meg
la_rn  a_ret_n vcm_s 1meg
la_op  a_nro_p vcm_s 1meg
la_on  a_nro_n vcm_s 1meg

* ==========================================================================
* Linear range
* ==========================================================================
* Copy xs runs open loop with its common-mode loop closed. The capacitive
* load has no part in a DC sweep, so the outputs are left unloaded.
vsw    s_sw      vcm_s   dc 0
xrsip  s_sw      s_in_p  vss rppd w=1u l=3.6u
xrsin  vcm_s     s_in_n  vss rppd w=1u l=3.6u
is     s_ib      vss     5u
xris   s_ib      vss     vss rhigh w=0.5u l=3700u
xs s_in_p s_in_n s_out_p s_out_n s_ib vcm lo hi hi lo vdda vss nramp

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* --------------------------------------------------------------------------
* Differential loop gain
* --------------------------------------------------------------------------
ac dec 40 1k 1g
let tloop = -(v(a_ret_p) - v(a_ret_n))/(v(a_amp_p) - v(a_amp_n))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac dc_loop_db find tdb at=1k
let f_unity = -1
meas ac f_unity when tdb=0 fall=1
if f_unity le 0
  echo "nr_loop: loop gain never crosses 0 dB"
  quit 1
end
meas ac ph_unity find tph at=$&f_unity
let ph_wrap = ph_unity - 360*floor((ph_unity + 180)/360)
let phase_margin_deg = 180 + ph_wrap
let unity_mhz = f_unity/1e6
echo "loop_gain_db = $&dc_loop_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* --------------------------------------------------------------------------
* Common-mode loop gain
* --------------------------------------------------------------------------
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @vcma[acmag] = 1
ac dec 40 1k 1g
let hcm = 0.5*(v(a_nro_p) + v(a_nro_n))/v(a_vcm)
let tcm = hcm/(1 - hcm)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac cm_loop_db find tcmdb at=1k
let fc_unity = -1
meas ac fc_unity when tcmdb=0 fall=1
if fc_unity le 0
  echo "nr_loop: common-mode loop gain never crosses 0 dB"
  quit 1
end
meas ac phc_unity find tcmph at=$&fc_unity
let phc_wrap = phc_unity - 360*floor((phc_unity + 180)/360)
let cm_phase_margin_deg = 180 + phc_wrap
let cm_unity_mhz = fc_unity/1e6
echo "cm_loop_gain_db = $&cm_loop_db"
echo "cm_unity_mhz = $&cm_unity_mhz"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"

* --------------------------------------------------------------------------
* Linear range of one 9 pF node
* --------------------------------------------------------------------------
* The widest excursion from VCM of either output while the open-loop gain
* stays within 3 dB of its peak.
dc vsw -4m 4m 2u
let vod = v(s_out_p) - v(s_out_n)
let gain_db = db(abs(deriv(vod)) + 1e-3)
let gain_peak_db = vecmax(gain_db)
let inside = gain_db ge (gain_peak_db - 3)
let dev_p = abs(v(s_out_p) - v(vcm))
let dev_n = abs(v(s_out_n) - v(vcm))
let range_p = vecmax(inside*dev_p)
let range_n = vecmax(inside*dev_n)
let linear_range_mv = 1000*range_p
if range_n < range_p
  let linear_range_mv = 1000*range_n
end
if gain_peak_db < 20 | linear_range_mv le 0
  echo "nr_loop: the DC sweep shows no linear range"
  quit 1
end
echo "open_loop_gain_db = $&gain_peak_db"
echo "linear_range_mv = $&linear_range_mv"
.endc
.end
