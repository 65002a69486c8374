ktc: sampled noise of sampler1 with and without noise reduction
* ==========================================================================
* ktc.sp - sampled kT/C noise, noise reduction against plain sampling
* ==========================================================================
* Two copies of sampler1 with nramp run side by side. xnr closes the
* noise-reduction loop every phi1; xpl never raises ps or pz and keeps nramp
* in reset, which is plain bottom-plate sampling of the same network.
*
* Transient devices are silent, so noise is injected by bench PWL sources
* built in .control from seeded sgauss draws. A trrandom source breaks the
* time step at every draw over the whole run, which at the 25 ps needed near
* the sampling instant costs hours; the PWL grid is dense only in the two
* windows that set the sampled charge (p1b fall and pz fall) and coarse
* elsewhere, with sigma = sqrt(S / (2 dt)) per segment so the low-frequency
* density is the same everywhere.
*
* The middle node of each Cc pair floats at DC, so rshunt gives the
* operating point a path; its 1 Tohm leaks nothing within a cycle.

.param tck   = 3906.25n
.param thalf = 1953.125n
.param ncyc  = 132

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vddd   vddd   0 {vddd}
xrddd  vddd   vss vss rppd w=0.5u l=20u
vss    vss    0 0

vcms   vcm_s  0 1.5
xrcm   vcm_s  vcm  vss rppd w=4u l=0.5u
vrps   vrefp_s 0 2.125
xrrp   vrefp_s vrefp vss rppd w=4u l=0.5u
vrns   vrefn_s 0 0.875
xrrn   vrefn_s vrefn vss rppd w=4u l=0.5u

* summing nodes and integrator outputs held at VCM
xrsnp  vcm_s  sum_nr_p vss rppd w=4u l=0.5u
xrsnn  vcm_s  sum_nr_n vss rppd w=4u l=0.5u
xrinp  vcm_s  int_nr_p vss rppd w=4u l=0.5u
xrinn  vcm_s  int_nr_n vss rppd w=4u l=0.5u
xrspp  vcm_s  sum_pl_p vss rppd w=4u l=0.5u
xrspn  vcm_s  sum_pl_n vss rppd w=4u l=0.5u
xripp  vcm_s  int_pl_p vss rppd w=4u l=0.5u
xripn  vcm_s  int_pl_n vss rppd w=4u l=0.5u

* bias current sink, 5 uA with about 10 Mohm in parallel
inr    ib_nr  vss 5u
xrnr   ib_nr  vss vss rhigh w=0.5u l=3700u
ipl    ib_pl  vss 5u
xrpl   ib_pl  vss vss rhigh w=0.5u l=3700u

* --------------------------------------------------------------------------
* Inputs at VCM through 1 kohm, noise in series
* --------------------------------------------------------------------------
vinnr  vin_nr 0 dc 1.5 ac 1
xrinnp vin_nr in_nr_pr vss rppd w=1u l=3.6u
xrinnn vin_nr in_nr_nr vss rppd w=1u l=3.6u
vn_nrp in_nr_pr in_nr_p pwl(0 0 1u 0)
vn_nrn in_nr_nr in_nr_n pwl(0 0 1u 0)

vinpl  vin_pl 0 1.5
xrinpp vin_pl in_pl_pr vss rppd w=1u l=3.6u
xrinpn vin_pl in_pl_nr vss rppd w=1u l=3.6u
vn_plp in_pl_pr in_pl_p pwl(0 0 1u 0)
vn_pln in_pl_nr in_pl_n pwl(0 0 1u 0)

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------
* The run starts inside p1b of the first phi1, so the operating point has
* every sampling switch closed and nramp in reset.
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
xdlo   vss    lo    vss rppd w=4u l=0.5u
xdhi   vdda   hi    vss rppd w=4u l=0.5u

* --------------------------------------------------------------------------
* Noise reduction on
* --------------------------------------------------------------------------
xnr in_nr_p in_nr_n vrefp vrefn vcm sum_nr_p sum_nr_n int_nr_p int_nr_n
+ nri_nr_p nri_nr_n nro_nr_p nro_nr_n p1i p1i_b lo hi p1b p1b_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b vdda vss sampler1
* ps switch noise and nramp noise (input referred) in series at the nramp
* input, both on grids far coarser than the input leg's, because a
* wide-band source there pushes unphysical current through the gate and
* wiring capacitance onto the bottom plate
vnps_p  nri_nr_p nrs_nr_p pwl(0 0 1u 0)
vnps_n  nri_nr_n nrs_nr_n pwl(0 0 1u 0)
vnamp_p nrs_nr_p nra_nr_p pwl(0 0 1u 0)
vnamp_n nrs_nr_n nra_nr_n pwl(0 0 1u 0)
xanr nra_nr_p nra_nr_n nro_nr_p nro_nr_n ib_nr vcm pr pr_b pch pch_b vdda vss
+ nramp

* --------------------------------------------------------------------------
* Plain bottom-plate sampling
* --------------------------------------------------------------------------
xpl in_pl_p in_pl_n vrefp vrefn vcm sum_pl_p sum_pl_n int_pl_p int_pl_n
+ nri_pl_p nri_pl_n nro_pl_p nro_pl_n p1i p1i_b lo hi p1b p1b_b lo hi lo hi
+ p2 p2_b p2p p2p_b p2n p2n_b vdda vss sampler1
xapl nri_pl_p nri_pl_n nro_pl_p nro_pl_n ib_pl vcm hi lo pch pch_b vdda vss
+ nramp

* --------------------------------------------------------------------------
* Replica for the nramp noise density
* --------------------------------------------------------------------------
* Open loop at the reset operating point. The inductors only hold the
* outputs at VCM for the .noise run and are open above a few hertz.
vrep_in rep_ip vcm_s dc 0 ac 1
xrep  rep_ip vcm_s rep_op rep_on ib_rep vcm_s lo hi hi lo vdda vss nramp
irep  ib_rep vss 5u
lrep_p rep_op vcm_s 1k
lrep_n rep_on vcm_s 1k

* Every net carries 10 fF to ground (cshunt), as in the whole-circuit
* decks. Without it the run on the joined extraction stops at its first
* time step. The 10 fF adds 1 % to each plate of Cs1 and takes 2 % off Cc
* through the middle node of each pair.
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-14

.csparam tck   = {tck}
.csparam thalf = {thalf}
.csparam ncyc  = {ncyc}

.control
set num_threads=1
set rndseed=4242

* ------------------------------------------------------------------------
* Noise densities
* ------------------------------------------------------------------------
* At t = 0 the input, bottom-plate and pz switches are closed. Below the
* RC corners each differential node pair shows only the series thermal
* noise of its switches (and of the 1 kohm source on the input side).
noise v(xnr.tpp, xnr.tpn) vinnr dec 1 100k 1meg
noise v(xnr.bpp, xnr.bpn) vinnr dec 1 100k 1meg
noise v(xnr.cxp, nro_nr_p) vinnr dec 1 100k 1meg
* thermal floor of nramp, taken well above its flicker corner
noise v(rep_op, rep_on) vrep_in dec 1 20meg 200meg
setplot const
let s_in  = noise1.onoise_spectrum[0]^2/2
let s_bp  = noise3.onoise_spectrum[0]^2/2
let s_pz  = noise5.onoise_spectrum[0]^2
let s_amp = noise7.inoise_spectrum[0]^2
if s_in le 0 | s_bp le 0 | s_pz le 0 | s_amp le 0
  echo "ktc: a noise density is not positive"
  quit 1
end
echo "density input leg $&s_in, bottom plate $&s_bp, pz $&s_pz, nramp $&s_amp V^2/Hz"

* ------------------------------------------------------------------------
* PWL noise grid, one cycle of segments repeated
* ------------------------------------------------------------------------
* Segments: 0 coarse to 38 ns, 1 fine across the p1b fall, 2 coarse while
* the loop runs, 3 fine across the pz fall, 4 sparse through phi2, where
* the input leg is open and nramp is in reset.
let seg_n  = vector(5)
let seg_t0 = vector(5)
let seg_dt = vector(5)
let seg_n[0]  = 9
let seg_t0[0] = 0
let seg_dt[0] = 4.5n
let seg_n[1]  = 150
let seg_t0[1] = 38n
let seg_dt[1] = 0.1n
let seg_t0[2] = 53n
let seg_dt[2] = 10n
let seg_n[2]  = floor((thalf - 4n - 53n)/10n)
let seg_n[3]  = 200
let seg_t0[3] = thalf - 4n
let seg_dt[3] = 0.03n
let seg_t0[4] = thalf + 2n
let seg_dt[4] = 50n
let seg_n[4]  = floor((tck - thalf - 2n)/50n)
let per = seg_n[0] + seg_n[1] + seg_n[2] + seg_n[3] + seg_n[4]
let npts = per*ncyc + 1

* interleave time and value: even slots time, odd slots a fresh draw
let k = vector(2*npts)
let odd = k - 2*floor(k/2)
let idx = floor(k/2)
let tgk = 0*k
let cyck = floor(idx/per)
let qk = idx - per*cyck
let start = 0
let s = 0
let tqk = 0*k
let dqk = 0*k
while s < 5
  let inseg = (qk ge start)*(qk lt start + seg_n[s])
  let tqk = tqk + inseg*(seg_t0[s] + (qk - start)*seg_dt[s])
  let dqk = dqk + inseg*seg_dt[s]
  let start = start + seg_n[s]
  let s = s + 1
end
let tgk = cyck*$&tck + tqk
* p1b opens near 51 ns and pz near thalf + 1 ns. The p1b and pz switch
* noise is added to the input leg while each switch is closed: all three
* sit in one series loop with Cs1, so one source carries their sum.
let onbk = tqk lt 51n
let onzk = (tqk ge 51n)*(tqk lt thalf + 1n)
let sk_pl = sqrt((s_in + onbk*s_bp)/(2*dqk))
let sk_nr = sqrt((s_in + onbk*s_bp + onzk*s_pz)/(2*dqk))
* ps is off at t = 0; its density is scaled from pz by the width ratio
let s_ps = 20*s_pz

let pw = (1 - odd)*tgk + odd*sk_nr*sgauss(k)
alter @vn_nrp[pwl] = pw
let pw = (1 - odd)*tgk + odd*sk_nr*sgauss(k)
alter @vn_nrn[pwl] = pw
let pw = (1 - odd)*tgk + odd*sk_pl*sgauss(k)
alter @vn_plp[pwl] = pw
let pw = (1 - odd)*tgk + odd*sk_pl*sgauss(k)
alter @vn_pln[pwl] = pw

* ps noise on a grid of its own, 1 ns over the last 45 ns before the pz
* fall. No resistance separates the source from the nrip wiring and the
* nramp input, so a 30 ps grid drove 1.3 mV samples straight onto the
* amplifier input and set most of the residual. The channel noise reaches
* those nodes through the switch's own 6 kohm (about 250 MHz with 0.1 pF).
let pn0 = floor((thalf - 40n)/10n)
let pt1 = pn0*10n
let pn1 = floor((thalf + 2n - pt1)/1n)
let pt2 = pt1 + pn1*1n
let pn2 = floor((tck - pt2)/50n)
let pper = pn0 + pn1 + pn2
let kp = vector(2*(pper*ncyc + 1))
let oddp = kp - 2*floor(kp/2)
let idxp = floor(kp/2)
let cycp = floor(idxp/pper)
let qp = idxp - pper*cycp
let in0 = qp lt pn0
let in1 = (qp ge pn0)*(qp lt pn0 + pn1)
let in2 = qp ge pn0 + pn1
let tqp = in0*qp*10n + in1*(pt1 + (qp - pn0)*1n) + in2*(pt2 + (qp - pn0 - pn1)*50n)
let dqp = in0*10n + in1*1n + in2*50n
let tgp = cycp*$&tck + tqp
let onzp = (tqp ge 51n)*(tqp lt thalf + 1n)
let sk_ps = onzp*sqrt(s_ps/(2*dqp))
let pw = (1 - oddp)*tgp + oddp*sk_ps*sgauss(kp)
alter @vnps_p[pwl] = pw
let pw = (1 - oddp)*tgp + oddp*sk_ps*sgauss(kp)
alter @vnps_n[pwl] = pw

let namp = floor(ncyc*tck/10n) + 1
let ka = vector(2*namp)
let odda = ka - 2*floor(ka/2)
let sk_amp = sqrt(s_amp/2/(2*10n))
let pw = (1 - odda)*floor(ka/2)*10n + odda*sk_amp*sgauss(ka)
alter @vnamp_p[pwl] = pw
let pw = (1 - odda)*floor(ka/2)*10n + odda*sk_amp*sgauss(ka)
alter @vnamp_n[pwl] = pw

* ------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------
let tstop = ncyc*$&tck
save xnr.tpp xnr.bpp xnr.tpn xnr.bpn xpl.tpp xpl.bpp xpl.tpn xpl.bpn
+ nro_nr_p nro_nr_n
tran 10p $&tstop 0 10n
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "ktc: transient stopped early"
  quit 1
end

* ------------------------------------------------------------------------
* Sampled charge after p1i opens, per cycle
* ------------------------------------------------------------------------
* Read between the p1i fall (done at +7 ns) and the p2 rise (+10 ns),
* while both plates float. The first four cycles are dropped. Deterministic terms that follow the
* chopper and DAC pattern repeat every second cycle, so the mean is taken
* out of even and odd cycles separately.
let nuse = ncyc - 4
let q_nr = vector(nuse)
let q_pl = vector(nuse)
let n = 0
while n < nuse
  let tm = (n + 4)*$&tck + $&thalf + 8.5n
  let a_nr = 1e9
  let a_pl = 1e9
  meas tran a_nr find v(xnr.tpp) at=$&tm
  meas tran b_nr find v(xnr.bpp) at=$&tm
  meas tran c_nr find v(xnr.tpn) at=$&tm
  meas tran d_nr find v(xnr.bpn) at=$&tm
  meas tran a_pl find v(xpl.tpp) at=$&tm
  meas tran b_pl find v(xpl.bpp) at=$&tm
  meas tran c_pl find v(xpl.tpn) at=$&tm
  meas tran d_pl find v(xpl.bpn) at=$&tm
  if a_nr > 1e8 | a_pl > 1e8
    echo "ktc: a plate reading failed"
    quit 1
  end
  let q_nr[n] = (a_nr - b_nr) - (c_nr - d_nr)
  let q_pl[n] = (a_pl - b_pl) - (c_pl - d_pl)
  let n = n + 1
end

let w = vector(nuse)
let par = w - 2*floor(w/2)
let m_nr_odd = mean(par*q_nr)/mean(par)
let m_nr_even = mean((1 - par)*q_nr)/mean(1 - par)
let m_pl_odd = mean(par*q_pl)/mean(par)
let m_pl_even = mean((1 - par)*q_pl)/mean(1 - par)
let r_nr = q_nr - par*m_nr_odd - (1 - par)*m_nr_even
let r_pl = q_pl - par*m_pl_odd - (1 - par)*m_pl_even
let var_nr = mean(r_nr^2)*nuse/(nuse - 2)
let var_pl = mean(r_pl^2)*nuse/(nuse - 2)
if var_nr le 0 | var_pl le 0
  echo "ktc: sampled variance is not positive"
  quit 1
end

let plain_uv = 1e6*sqrt(var_pl)
let nr_uv = 1e6*sqrt(var_nr)
let reduction_db = 10*log10(var_pl/var_nr)
* Integration phase taken as one more plain kT/Cs1 in both cases, equal to
* the plain sampled variance of this run.
let total_reduction_db = 10*log10(2*var_pl/(var_nr + var_pl))
echo "plain_uv = $&plain_uv"
echo "nr_uv = $&nr_uv"
echo "reduction_db = $&reduction_db"
echo "total_reduction_db = $&total_reduction_db"
.endc
.end
