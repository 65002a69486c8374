nr_excursion: 9 pF node excursion of nramp at the pz fall
* ==========================================================================
* nr_excursion.sp - nramp output excursion over a few cycles
* ==========================================================================
* nramp senses the bottom plates of sampler1, which carries Cs1, Cc and
* both 9 pF Cnr arrays. The differential input ramps at the steepest
* in-band slope, that of a 1 kHz sine of full-scale amplitude at its zero
* crossing, so the tracking charge adds to the offset and common-mode
* terms that mismatch brings.

.param tck   = 3906.25n
.param thalf = 1953.125n
.param ncyc  = 4
.param slope = {2*3.14159265*1000*1.25}

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
vdda   vdda    0 {vdd}
vddd   vddd    0 {vddd}
xrddd  vddd    vss vss rppd w=0.5u l=20u
vss    vss     0 0

vcms   vcm_s   0 1.5
xrcm   vcm_s   vcm   vss rppd w=4u l=0.5u
vrps   vrefp_s 0 2.125
xrrp   vrefp_s vrefp vss rppd w=4u l=0.5u
vrns   vrefn_s 0 0.875
xrrn   vrefn_s vrefn vss rppd w=4u l=0.5u

* summing nodes and integrator outputs held at VCM
xrsp   vcm_s   sum_p vss rppd w=4u l=0.5u
xrsn   vcm_s   sum_n vss rppd w=4u l=0.5u
xrip   vcm_s   int_p vss rppd w=4u l=0.5u
xrin   vcm_s   int_n vss rppd w=4u l=0.5u

* 5 uA bias sink with about 10 Mohm in parallel
ibnr   ib      vss 5u
xribnr ib      vss vss rhigh w=0.5u l=3700u

* --------------------------------------------------------------------------
* Input ramp through 1 kohm per leg
* --------------------------------------------------------------------------
* The ramp is centred on VCM over the run.
vinp   in_p_s  0 pwl(0 {1.5 - slope*ncyc*tck/4} {ncyc*tck} {1.5 + slope*ncyc*tck/4})
vinn   in_n_s  0 pwl(0 {1.5 + slope*ncyc*tck/4} {ncyc*tck} {1.5 - slope*ncyc*tck/4})
xrinp  in_p_s  in_p  vss rppd w=1u l=3.6u
xrinn  in_n_s  in_n  vss rppd w=1u l=3.6u

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------
* The run starts inside p1b of the first phi1, with every sampling switch
* closed and nramp in reset.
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

* 50 ohm drive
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
xdlo   vss     lo    vss rppd w=4u l=0.5u
xdhi   vdda    hi    vss rppd w=4u l=0.5u

* --------------------------------------------------------------------------
* Sampler and nramp
* --------------------------------------------------------------------------
xs in_p in_n vrefp vrefn vcm sum_p sum_n int_p int_n
+ nri_p nri_n nro_p nro_n p1i p1i_b lo hi p1b p1b_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b vdda vss sampler1
xa nri_p nri_n nro_p nro_n ib vcm pr pr_b pch pch_b vdda vss nramp

* The middle node of each Cc pair floats at DC, so rshunt gives the
* operating point a path; its 1 Tohm leaks nothing within a cycle.
.options method=gear reltol=1e-4 rshunt=1e12

.csparam tck   = {tck}
.csparam thalf = {thalf}
.csparam ncyc  = {ncyc}

.control
set num_threads=1
let tstop = ncyc*$&tck
save nro_p nro_n vcm vdda#branch
tran 10p $&tstop 0 10n
rusage time
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "nr_excursion: transient stopped early"
  quit 1
end

* --------------------------------------------------------------------------
* Excursion at each pz fall
* --------------------------------------------------------------------------
let dev_p = abs(v(nro_p) - v(vcm))
let dev_n = abs(v(nro_n) - v(vcm))
let worst = 0
let n = 0
while n < ncyc
  let tm = n*$&tck + $&thalf
  let e_p = -1
  let e_n = -1
  meas tran e_p find dev_p at=$&tm
  meas tran e_n find dev_n at=$&tm
  if e_p < 0 | e_n < 0
    echo "nr_excursion: a node reading failed in cycle $&n"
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

* --------------------------------------------------------------------------
* Supply current over the last cycle
* --------------------------------------------------------------------------
* vdda feeds nramp alone: the switch gates are driven from their own
* sources.
let t_from = (ncyc - 1)*$&tck
let supply = 1
meas tran supply avg vdda#branch from=$&t_from to=$&tstop
if supply ge 0
  echo "nr_excursion: no supply current reading"
  quit 1
end
let supply_ua = -1e6*supply
echo "supply_ua = $&supply_ua"
.endc
.end
