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
* The transient runs the first integrator with the real bias and trimdac
* for 64 cycles at trim code 0 and again at code 63, with a series source
* at one nramp input for a 3 sigma nramp offset.

.param tck    = 3906.25n
.param thalf  = 1953.125n
.param ncyc   = 64
.param vos    = 10m
.param code   = 0
.param t0     = 6u
.param tramp  = 3u
.param bitval(value, index) = {floor(value/pwr(2, index)) - 2*floor(value/pwr(2, index + 1))}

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
* Transient over 64 cycles with the first integrator
* ==========================================================================
* The transient copy has its own supply and references, ramped from zero,
* so the AC copy keeps its operating point and the integrator starts with
* empty capacitors. The phases start at t0.
vtdda  t_vdda    0       pwl(0 0 {tramp} {vdd})
vtcm   t_vcm_s   0       pwl(0 0 {tramp} 1.5)
vtrp   t_vrefp_s 0       pwl(0 0 {tramp} 2.125)
vtrn   t_vrefn_s 0       pwl(0 0 {tramp} 0.875)
xrtcm  t_vcm_s   t_vcm   vss rppd w=4u l=0.5u
xrtrp  t_vrefp_s t_vrefp vss rppd w=4u l=0.5u
xrtrn  t_vrefn_s t_vrefn vss rppd w=4u l=0.5u
xdtlo  vss       t_lo    vss rppd w=4u l=0.5u
xdthi  t_vdda    t_hi    vss rppd w=4u l=0.5u

* 10 uA into bias with about 5 MOhm across it
ibt    vss       t_ibias pwl(0 0 {tramp} 10u)
xribt  t_ibias   vss     vss rhigh w=0.5u l=3360u

* input held at VCM through 1 kOhm per leg
xrtinp t_vcm_s   t_in_p  vss rppd w=1u l=3.6u
xrtinn t_vcm_s   t_in_n  vss rppd w=1u l=3.6u

* --------------------------------------------------------------------------
* Trim code
* --------------------------------------------------------------------------
vc0    c0_s 0 pwl(0 0 {tramp} {vdd*bitval(code, 0)})
vc1    c1_s 0 pwl(0 0 {tramp} {vdd*bitval(code, 1)})
vc2    c2_s 0 pwl(0 0 {tramp} {vdd*bitval(code, 2)})
vc3    c3_s 0 pwl(0 0 {tramp} {vdd*bitval(code, 3)})
vc4    c4_s 0 pwl(0 0 {tramp} {vdd*bitval(code, 4)})
vc5    c5_s 0 pwl(0 0 {tramp} {vdd*bitval(code, 5)})
xdc0   c0_s c0 vss rppd w=4u l=0.5u
xdc1   c1_s c1 vss rppd w=4u l=0.5u
xdc2   c2_s c2 vss rppd w=4u l=0.5u
xdc3   c3_s c3 vss rppd w=4u l=0.5u
xdc4   c4_s c4 vss rppd w=4u l=0.5u
xdc5   c5_s c5 vss rppd w=4u l=0.5u

* --------------------------------------------------------------------------
* Phases, first cycle starting inside p1b at t0
* --------------------------------------------------------------------------
* d alternates every cycle, which keeps int1 bounded. The trimmed summing
* node offset still walks int1 by about 4 mV a cycle, so the first decision
* is taken against that walk: p2p first at code 0, p2n first at code 63.
vp1    p1_s    0 pulse({vdd} 0 {t0+thalf+5n} 2n 2n {thalf-2n} {tck})
vp1b_  p1bar_s 0 pulse(0 {vdd} {t0+thalf+5n} 2n 2n {thalf-2n} {tck})
vp1i   p1i_s   0 pulse({vdd} 0 {t0+thalf+5n} 2n 2n {thalf-2n} {tck})
vp1ib  p1ib_s  0 pulse(0 {vdd} {t0+thalf+5n} 2n 2n {thalf-2n} {tck})
vp1b   p1b_s   0 pulse({vdd} 0 {t0+50n} 2n 2n {tck-47n} {tck})
vp1bb  p1bb_s  0 pulse(0 {vdd} {t0+50n} 2n 2n {tck-47n} {tck})
vp2    p2_s    0 pulse(0 {vdd} {t0+thalf+10n} 2n 2n {thalf-12n} {tck})
vp2b   p2b_s   0 pulse({vdd} 0 {t0+thalf+10n} 2n 2n {thalf-12n} {tck})
vp2p   p2p_s   0 pulse(0 {vdd} {t0+thalf+10n+tck*bitval(code, 5)} 2n 2n {thalf-12n} {2*tck})
vp2pb  p2pb_s  0 pulse({vdd} 0 {t0+thalf+10n+tck*bitval(code, 5)} 2n 2n {thalf-12n} {2*tck})
vp2n   p2n_s   0 pulse(0 {vdd} {t0+thalf+10n+tck*(1-bitval(code, 5))} 2n 2n {thalf-12n} {2*tck})
vp2nb  p2nb_s  0 pulse({vdd} 0 {t0+thalf+10n+tck*(1-bitval(code, 5))} 2n 2n {thalf-12n} {2*tck})
vpch   pch_s   0 pulse(0 {vdd} {t0+thalf+500n} 2n 2n {tck-2n} {2*tck})
vpchb  pchb_s  0 pulse({vdd} 0 {t0+thalf+500n} 2n 2n {tck-2n} {2*tck})
vpz    pz_s    0 pulse({vdd} 0 {t0+thalf} 2n 2n {thalf+3n} {tck})
vpzb   pzb_s   0 pulse(0 {vdd} {t0+thalf} 2n 2n {thalf+3n} {tck})
vps    ps_s    0 pulse(0 {vdd} {t0+55n} 2n 2n {thalf-57n} {tck})
vpsb   psb_s   0 pulse({vdd} 0 {t0+55n} 2n 2n {thalf-57n} {tck})
vpr    pr_s    0 pulse({vdd} 0 {t0+50n} 2n 2n {thalf-42n} {tck})
vprb   prb_s   0 pulse(0 {vdd} {t0+50n} 2n 2n {thalf-42n} {tck})

xdp1   p1_s    p1    vss rppd w=4u l=0.5u
xdp1b_ p1bar_s p1_b  vss rppd w=4u l=0.5u
xdp1i  p1i_s   p1i   vss rppd w=4u l=0.5u
xdp1ib p1ib_s  p1i_b vss rppd w=4u l=0.5u
xdp1b  p1b_s   p1b   vss rppd w=4u l=0.5u
xdp1bb p1bb_s  p1b_b vss rppd w=4u l=0.5u
xdp2   p2_s    p2    vss rppd w=4u l=0.5u
xdp2b  p2b_s   p2_b  vss rppd w=4u l=0.5u
xdp2p  p2p_s   p2p   vss rppd w=4u l=0.5u
xdp2pb p2pb_s  p2p_b vss rppd w=4u l=0.5u
xdp2n  p2n_s   p2n   vss rppd w=4u l=0.5u
xdp2nb p2nb_s  p2n_b vss rppd w=4u l=0.5u
xdpch  pch_s   pch   vss rppd w=4u l=0.5u
xdpchb pchb_s  pch_b vss rppd w=4u l=0.5u
xdpz   pz_s    pz    vss rppd w=4u l=0.5u
xdpzb  pzb_s   pz_b  vss rppd w=4u l=0.5u
xdps   ps_s    ps    vss rppd w=4u l=0.5u
xdpsb  psb_s   ps_b  vss rppd w=4u l=0.5u
xdpr   pr_s    pr    vss rppd w=4u l=0.5u
xdprb  prb_s   pr_b  vss rppd w=4u l=0.5u

* --------------------------------------------------------------------------
* First integrator, bias and trim
* --------------------------------------------------------------------------
* int1 is written out from its three blocks so that the offset source can
* sit between the sampler and the nramp input. Keep it wired as in int1.sp.
xbias  t_ibias ib_ota1 t_vdda ib_nr ib_trim t_vdda vss bias
xtrim  c0 c1 c2 c3 c4 c5 trimp trimn ib_trim t_vrefp t_vrefn t_vdda vss trimdac

xt t_in_p t_in_n t_vrefp t_vrefn t_vcm t_sum_p t_sum_n o1p o1n
+ t_nri_p t_nri_n t_nro_p t_nro_n p1i p1i_b t_lo t_hi p1b p1b_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b t_vdda vss sampler1
xto t_sum_p t_sum_n o1n o1p trimp trimn ib_ota1 t_vcm p1 p1_b p2 p2_b t_vdda vss ota1

* nramp offset, 3 sigma. One sign is enough because codes 0 and 63 put the
* summing-node offset on either side of it.
vos    t_nri_p t_amp_p {vos}
xta t_amp_p t_nri_n t_nro_p t_nro_n ib_nr t_vcm pr pr_b pch pch_b t_vdda vss nramp

* int2 sampling load, 0.5 pF per side
xl2p1  o1p vss cap_cmim w=12.86u l=12.86u
xl2p2  o1p vss cap_cmim w=12.86u l=12.86u
xl2n1  o1n vss cap_cmim w=12.86u l=12.86u
xl2n2  o1n vss cap_cmim w=12.86u l=12.86u
cw_o1p o1p vss 30f
cw_o1n o1n vss 30f

* cshunt puts 10 fF on every net. Without it the whole-circuit decks stop
* with a time step too small at the clock edges.
.options method=gear reltol=1e-4 cshunt=1e-14 rshunt=1e12

.csparam tck   = {tck}
.csparam thalf = {thalf}
.csparam ncyc  = {ncyc}
.csparam t0    = {t0}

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
* Excursion of the 9 pF nodes at the pz fall, trim codes 0 and 63
* --------------------------------------------------------------------------
setplot const
let tstop = t0 + ncyc*tck
set peak = 0
foreach code 0 63
  if $code > 0
    alterparam code = $code
    reset
  end
  save t_nro_p t_nro_n t_vcm o1p o1n

* The bias inductors stall the transient; shrunk, they just pin xa at VCM.
* Both are set again after every reset.
  alter la_rp 1u
  alter la_rn 1u
  alter la_op 1u
  alter la_on 1u
  tran 10p $&tstop 0 10n
  rusage time
  let tend = time[length(time) - 1]
  if tend < 0.999*tstop
    echo "nr_loop: transient at code $code stopped early"
    quit 1
  end

  let dev_p = abs(v(t_nro_p) - v(t_vcm))
  let dev_n = abs(v(t_nro_n) - v(t_vcm))
  let swing_p = abs(v(o1p) - v(t_vcm))
  let swing_n = abs(v(o1n) - v(t_vcm))
  let worst = 0
  let peak = $peak
  let n = 0
  while n < ncyc
    let tm = t0 + n*tck + thalf
    let e_p = -1
    let e_n = -1
    let s_p = -1
    let s_n = -1
    meas tran e_p find dev_p at=$&tm
    meas tran e_n find dev_n at=$&tm
    meas tran s_p find swing_p at=$&tm
    meas tran s_n find swing_n at=$&tm
    if e_p < 0 | e_n < 0 | s_p < 0 | s_n < 0
      echo "nr_loop: a node reading failed at code $code"
      quit 1
    end
    if e_p > worst
      let worst = e_p
    end
    if e_n > worst
      let worst = e_n
    end
    if s_p > peak
      let peak = s_p
    end
    if s_n > peak
      let peak = s_n
    end
    let n = n + 1
  end
  let worst_mv = 1000*worst
  set excursion_$code = "$&worst_mv"
  set peak = "$&peak"
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
setplot const
let excursion_code0_mv = $excursion_0
let excursion_code63_mv = $excursion_63
let excursion_mv = excursion_code0_mv
if excursion_code63_mv > excursion_mv
  let excursion_mv = excursion_code63_mv
end
let int1_peak_mv = 1000*$peak
echo "excursion_code0_mv = $&excursion_code0_mv"
echo "excursion_code63_mv = $&excursion_code63_mv"
echo "excursion_mv = $&excursion_mv"
echo "int1_peak_mv = $&int1_peak_mv"
.endc
.end
