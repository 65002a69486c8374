nr_loop: noise-reduction loop stability and 9 pF node excursion
* ==========================================================================
* nr_loop.sp - nramp loop gain and Cnr excursion over 64 cycles
* ==========================================================================
* Copy xa sits at the reset operating point with ps and pz closed, p1b open
* and nramp out of reset. The loop is broken at the nramp inputs by series
* injection sources; the nramp gates load the break, so the impedance ratio
* is large and the injection reads the loop gain directly. Inductors stand
* in for the reset switches at DC only and are open above a few hertz.
*
* The middle node of each Cc pair floats at DC, so rshunt gives the
* operating point a path; its 1 Tohm leaks nothing within a cycle.
*
* Copy xt runs the phases for 64 cycles with the summing nodes held at VCM
* and a series source at one nramp input for a 3 sigma nramp offset.

.param tck    = 3906.25n
.param thalf  = 1953.125n
.param ncyc   = 64
.param vos    = 10m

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
xaa a_amp_p a_amp_n a_nro_p a_nro_n a_ib vcm lo hi hi lo vdda vss nramp

la_rp  a_ret_p vcm_s 1meg
la_rn  a_ret_n vcm_s 1meg
la_op  a_nro_p vcm_s 1meg
la_on  a_nro_n vcm_s 1meg

* ==========================================================================
* Transient over 64 cycles
* ==========================================================================
xrtsp  vcm_s  t_sum_p vss rppd w=4u l=0.5u
xrtsn  vcm_s  t_sum_n vss rppd w=4u l=0.5u
xrtip  vcm_s  t_int_p vss rppd w=4u l=0.5u
xrtin  vcm_s  t_int_n vss rppd w=4u l=0.5u
xrtinp vcm_s  t_in_p  vss rppd w=1u l=3.6u
xrtinn vcm_s  t_in_n  vss rppd w=1u l=3.6u
it     t_ib   vss 5u
xrit   t_ib   vss vss rhigh w=0.5u l=3700u

* phases, starting inside p1b of the first phi1
vp1i   p1i_s   0 pulse({vdd} 0 {thalf+5n} 2n 2n {thalf-2n} {tck})
vp1ib  p1ib_s  0 pulse(0 {vdd} {thalf+5n} 2n 2n {thalf-2n} {tck})
vp1b   p1b_s   0 pulse({vdd} 0 50n 2n 2n {tck-47n} {tck})
vp1bb  p1bb_s  0 pulse(0 {vdd} 50n 2n 2n {tck-47n} {tck})
vp2    p2_s    0 pulse(0 {vdd} {thalf+10n} 2n 2n {thalf-12n} {tck})
vp2b   p2b_s   0 pulse({vdd} 0 {thalf+10n} 2n 2n {thalf-12n} {tck})
vp2p   p2p_s   0 pulse(0 {vdd} {thalf+10n} 2n 2n {thalf-12n} {2*tck})
vp2pb  p2pb_s  0 pulse({vdd} 0 {thalf+10n} 2n 2n {thalf-12n} {2*tck})
vp2n   p2n_s   0 pulse(0 {vdd} {tck+thalf+10n} 2n 2n {thalf-12n} {2*tck})
vp2nb  p2nb_s  0 pulse({vdd} 0 {tck+thalf+10n} 2n 2n {thalf-12n} {2*tck})
vpch   pch_s   0 pulse(0 {vdd} {thalf+500n} 2n 2n {tck-2n} {2*tck})
vpchb  pchb_s  0 pulse({vdd} 0 {thalf+500n} 2n 2n {tck-2n} {2*tck})
vpz    pz_s    0 pulse({vdd} 0 {thalf} 2n 2n {thalf+3n} {tck})
vpzb   pzb_s   0 pulse(0 {vdd} {thalf} 2n 2n {thalf+3n} {tck})
vps    ps_s    0 pulse(0 {vdd} 55n 2n 2n {thalf-57n} {tck})
vpsb   psb_s   0 pulse({vdd} 0 55n 2n 2n {thalf-57n} {tck})
vpr    pr_s    0 pulse({vdd} 0 50n 2n 2n {thalf-42n} {tck})
vprb   prb_s   0 pulse(0 {vdd} 50n 2n 2n {thalf-42n} {tck})

xdp1i  p1i_s  p1i   vss rppd w=4u l=0.5u
xdp1ib p1ib_s p1i_b vss rppd w=4u l=0.5u
xdp1b  p1b_s  p1b   vss rppd w=4u l=0.5u
xdp1bb p1bb_s p1b_b vss rppd w=4u l=0.5u
xdp2   p2_s   p2    vss rppd w=4u l=0.5u
xdp2b  p2b_s  p2_b  vss rppd w=4u l=0.5u
xdp2p  p2p_s  p2p   vss rppd w=4u l=0.5u
xdp2pb p2pb_s p2p_b vss rppd w=4u l=0.5u
xdp2n  p2n_s  p2n   vss rppd w=4u l=0.5u
xdp2nb p2nb_s p2n_b vss rppd w=4u l=0.5u
xdpch  pch_s  pch   vss rppd w=4u l=0.5u
xdpchb pchb_s pch_b vss rppd w=4u l=0.5u
xdpz   pz_s   pz    vss rppd w=4u l=0.5u
xdpzb  pzb_s  pz_b  vss rppd w=4u l=0.5u
xdps   ps_s   ps    vss rppd w=4u l=0.5u
xdpsb  psb_s  ps_b  vss rppd w=4u l=0.5u
xdpr   pr_s   pr    vss rppd w=4u l=0.5u
xdprb  prb_s  pr_b  vss rppd w=4u l=0.5u

xt t_in_p t_in_n vrefp vrefn vcm t_sum_p t_sum_n t_int_p t_int_n
+ t_nri_p t_nri_n t_nro_p t_nro_n p1i p1i_b lo hi p1b p1b_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b vdda vss sampler1
* nramp offset, 3 sigma
vos    t_nri_p t_amp_p {vos}
xta t_amp_p t_nri_n t_nro_p t_nro_n t_ib vcm pr pr_b pch pch_b vdda vss nramp

.options method=gear reltol=1e-4 rshunt=1e12

.csparam tck   = {tck}
.csparam thalf = {thalf}
.csparam ncyc  = {ncyc}

.control
set num_threads=1

* --------------------------------------------------------------------------
* Loop gain
* --------------------------------------------------------------------------
ac dec 40 10k 1g
let tloop = -(v(a_ret_p) - v(a_ret_n))/(v(a_amp_p) - v(a_amp_n))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac dc_loop_db find tdb at=10k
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
* Excursion of the 9 pF nodes at the pz fall
* --------------------------------------------------------------------------
* The bias inductors stall the transient; shrunk, they just pin xa at VCM.
alter la_rp 1u
alter la_rn 1u
alter la_op 1u
alter la_on 1u
setplot const
let tstop = ncyc*tck
save t_nro_p t_nro_n vcm
tran 10p $&tstop 0 10n
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "nr_loop: transient stopped early"
  quit 1
end
let dev_p = abs(v(t_nro_p) - v(vcm))
let dev_n = abs(v(t_nro_n) - v(vcm))
let worst = 0
let n = 0
while n < ncyc
  let tm = n*tck + thalf
  let e_p = -1
  let e_n = -1
  meas tran e_p find dev_p at=$&tm
  meas tran e_n find dev_n at=$&tm
  if e_p < 0 | e_n < 0
    echo "nr_loop: a node reading failed"
    quit 1
  end
  if e_p > worst
    let worst = e_p
  end
  if e_n > worst
    let worst = e_n
  end
  let n = n + 1
end
let excursion_mv = 1000*worst
echo "excursion_mv = $&excursion_mv"
.endc
.end
