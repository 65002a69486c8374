ota2 transfer: gain against output in the phi2 loop
* ==========================================================================
* ota2_transfer.sp - ota2 gain against output voltage
* ==========================================================================
* ota2 in its phi2 integrating loop as in ota2_loop. The model of the
* modulator reads the small-signal gain at each output level of the sweep.

.param vs = 0

* --------------------------------------------------------------------------
* Supplies, references and bias current
* --------------------------------------------------------------------------
vdda     vdda     0 {vdd}
vdda1    vdda_ota vdda 0
vddd     vddd     0 {vddd}

vcm_src  vcm_s    0 1.5
vrefp_src vrefp_s 0 2.125
vrefn_src vrefn_s 0 0.875
xrcm     vcm_s    vcm   0 rppd w=6u l=1u
xrrp     vrefp_s  vrefp 0 rppd w=6u l=1u
xrrn     vrefn_s  vrefn 0 rppd w=6u l=1u

* 10 uA with about 5 MOhm of output resistance
ibias    vdda     ibias 10u
xrbias   vdda     ibias 0 rhigh w=0.5u l=1690u

* --------------------------------------------------------------------------
* Phases held at their phi2 levels
* --------------------------------------------------------------------------
vhigh    hi_s     0 {vdd}
vlow     lo_s     0 0
xrp1     lo_s     p1    0 rppd w=6u l=1u
xrp1b    hi_s     p1_b  0 rppd w=6u l=1u
xrp2     hi_s     p2    0 rppd w=6u l=1u
xrp2b    lo_s     p2_b  0 rppd w=6u l=1u

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
xota  gp gn outp outn ib_ota2 vcm p1 p1_b p2 p2_b vdda_ota 0 ota2
vnr   vdda ib_nr 0
vo1   vdda ib_ota1 0
vtr   vdda ib_trim 0

* --------------------------------------------------------------------------
* Integrating network, one side each
* --------------------------------------------------------------------------
* Cs2 top plates on vcm and Cd2 top plates on the references, each
* through its switch resistance
xrtp  vcm   tpp 0 rppd w=1u l=1u
xrtn  vcm   tpn 0 rppd w=1u l=1u
xrdp  vrefp tdp 0 rppd w=1u l=1u
xrdn  vrefn tdn 0 rppd w=1u l=1u
xcs2p1 tpp bpp cap_cmim w=12.86u l=12.86u
xcs2p2 tpp bpp cap_cmim w=12.86u l=12.86u
xcd2p  tdp bpp cap_cmim w=12.86u l=12.86u
xcs2n1 tpn bpn cap_cmim w=12.86u l=12.86u
xcs2n2 tpn bpn cap_cmim w=12.86u l=12.86u
xcd2n  tdn bpn cap_cmim w=12.86u l=12.86u
cw_bpp bpp 0 30f
cw_bpn bpn 0 30f

* bottom-plate switches closed in p2
xswp  bpp p2 sump 0 sg13_hv_nmos w=2u l=0.45u ng=1
xswn  bpn p2 sumn 0 sg13_hv_nmos w=2u l=0.45u ng=1

* Ci2 from each summing node to the opposite output
xci2p1 sump outn cap_cmim w=12.86u l=12.86u
xci2p2 sump outn cap_cmim w=12.86u l=12.86u
xci2p3 sump outn cap_cmim w=12.86u l=12.86u
xci2p4 sump outn cap_cmim w=12.86u l=12.86u
xci2p5 sump outn cap_cmim w=12.86u l=12.86u
xci2p6 sump outn cap_cmim w=12.86u l=12.86u
xci2p7 sump outn cap_cmim w=12.86u l=12.86u
xci2p8 sump outn cap_cmim w=12.86u l=12.86u
xci2n1 sumn outp cap_cmim w=12.86u l=12.86u
xci2n2 sumn outp cap_cmim w=12.86u l=12.86u
xci2n3 sumn outp cap_cmim w=12.86u l=12.86u
xci2n4 sumn outp cap_cmim w=12.86u l=12.86u
xci2n5 sumn outp cap_cmim w=12.86u l=12.86u
xci2n6 sumn outp cap_cmim w=12.86u l=12.86u
xci2n7 sumn outp cap_cmim w=12.86u l=12.86u
xci2n8 sumn outp cap_cmim w=12.86u l=12.86u
cw_sump sump 0 20f
cw_sumn sumn 0 20f

* output wiring and the comparator gates
cw_outp outp 0 330f
cw_outn outn 0 330f

* --------------------------------------------------------------------------
* Gain probes
* --------------------------------------------------------------------------
vtp   gp sump dc 0 ac 0.5
vtn   gn sumn dc 0 ac 0.5 180

* --------------------------------------------------------------------------
* DC operating point
* --------------------------------------------------------------------------
* The outputs return to the summing nodes with a shift of vs, which sets
* outp - vcm = vs.
vfp   fbp outn dc {vs}
vfn   fbn outp dc {-vs}
lfp   fbp sump 1e9
lfn   fbn sumn 1e9

* The CMFB sense node is held where the switched capacitors settle,
* vout_cm - vcm + v(ib). Two 30 MOhm resistors behind inductors take the
* output common mode, and vcmfb adds v(ib) - vcm. iavg returns the
* resistors' DC current to the outputs, so the operating point sees the
* unloaded OTA. The control block sets both sources from an operating
* point before the analyses.
lavp  outp  avp   1e9
lavn  outn  avn   1e9
xravp avp   ocm   0 rhigh w=0.5u l=10140u
xravn avn   ocm   0 rhigh w=0.5u l=10140u
iavg  outn  outp  dc 0
vcmfb cmset ocm   dc 0.5
lcm   cmset xota.cms 1e9

.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(sumn)=1.5

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(gp) v(gn) v(vcm) v(ib_ota2) i(lavp) i(lavn) i(vtp) i(vtn)

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------
* Gain against output, outp - vcm = vs
* ------------------------------------------------------------------------
* The levels beyond 0.6 V per side come last, so that the points of the
* second-order range are computed exactly as they were before.
set levels = ( -0.6 -0.45 -0.3 -0.15 0 0.15 0.3 0.45 0.6 -0.8 -0.7 0.7 0.8 )
foreach level_vs $levels
  alterparam vs = $level_vs
  reset
  repeat 2
    op
    let level = v(ib_ota2) - v(vcm)
    let load = (i(lavp) - i(lavn)) / 2
    alter @vcmfb[dc] = $&level
    alter @iavg[dc] = $&load
    destroy $curplot
  end
  op
  let vout = v(outp) - v(outn)
  set vout_text = "$&vout"
  destroy $curplot
  ac lin 1 10 10
  let gain = mag((v(outp) - v(outn)) / (v(gp) - v(gn)))
  echo "point $vout_text $&gain"
  if $level_vs = 0
    set rest_text = "$&gain"
  end
  if $level_vs = 0.8
    set high_vout = "$vout_text"
    set high_gain = "$&gain"
  end
  if $level_vs = -0.8
    set low_vout = "$vout_text"
    set low_gain = "$&gain"
  end
  destroy $curplot
end

* ------------------------------------------------------------------------
* Clip level of each output
* ------------------------------------------------------------------------
* An output clips where its small-signal gain has fallen 40 dB below the
* gain at rest, interpolated in log gain between the two levels around it.
* Each side steps outward from 0.8 V per side and stops at the first level
* below that gain. A side whose gain never falls that far gives the largest
* output reached, so its clip lies at or beyond that level. The model's
* trim search needs the gain at rest alone and turns this off.
set clip_search = 1
if $clip_search = 1
  foreach side 1 -1
    if $side = 1
      set last_vout = "$high_vout"
      set last_gain = "$high_gain"
    else
      set last_vout = "$low_vout"
      set last_gain = "$low_gain"
    end
    set clip_text = "$last_vout"
    foreach magnitude 1.0 1.15 1.3 1.45
      let level = $side * $magnitude
      alterparam vs = $&level
      reset
      repeat 2
        op
        let level = v(ib_ota2) - v(vcm)
        let load = (i(lavp) - i(lavn)) / 2
        alter @vcmfb[dc] = $&level
        alter @iavg[dc] = $&load
        destroy $curplot
      end
      op
      let vout = v(outp) - v(outn)
      set vout_text = "$&vout"
      destroy $curplot
      ac lin 1 10 10
      let gain = mag((v(outp) - v(outn)) / (v(gp) - v(gn)))
      echo "clip_point $vout_text $&gain"
      if gain < $rest_text / 100
        let clip = ($last_vout) + (($vout_text) - ($last_vout)) * (ln($last_gain) - ln($rest_text / 100)) / (ln($last_gain) - ln(gain))
        set clip_text = "$&clip"
        destroy $curplot
        break
      end
      set last_vout = "$vout_text"
      set last_gain = "$&gain"
      set clip_text = "$vout_text"
      destroy $curplot
    end
    echo "clip $side $clip_text"
  end

  * input capacitance per side at rest, from the differential gate current
  * at 100 kHz, which the model carries between int2 and int3
  alterparam vs = 0
  reset
  repeat 2
    op
    let level = v(ib_ota2) - v(vcm)
    let load = (i(lavp) - i(lavn)) / 2
    alter @vcmfb[dc] = $&level
    alter @iavg[dc] = $&load
    destroy $curplot
  end
  ac lin 1 100k 100k
  let cin = imag((i(vtn) - i(vtp)) / (v(gp) - v(gn))) / (2 * pi * 100e3) * 1e15
  echo "input_ff $&cin"
  destroy $curplot
end
.endc
.end
