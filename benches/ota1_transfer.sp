ota1 transfer: gain against output in the phi2 loop
* ==========================================================================
* ota1_transfer.sp - ota1 gain against output voltage
* ==========================================================================
* ota1 in its phi2 integrating loop as in ota1_loop. The model of the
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
* Phases held at their phi2 levels, trim code 32
* --------------------------------------------------------------------------
vhigh    hi_s     0 {vdd}
vlow     lo_s     0 0
xrp1     lo_s     p1    0 rppd w=6u l=1u
xrp1b    hi_s     p1_b  0 rppd w=6u l=1u
xrp2     hi_s     p2    0 rppd w=6u l=1u
xrp2b    lo_s     p2_b  0 rppd w=6u l=1u
xrc0     lo_s     c0    0 rppd w=6u l=1u
xrc1     lo_s     c1    0 rppd w=6u l=1u
xrc2     lo_s     c2    0 rppd w=6u l=1u
xrc3     lo_s     c3    0 rppd w=6u l=1u
xrc4     lo_s     c4    0 rppd w=6u l=1u
xrc5     hi_s     c5    0 rppd w=6u l=1u

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda 0 trimdac
xota  gp gn outp outn trimp trimn ib_ota1 vcm p1 p1_b p2 p2_b vdda_ota 0 ota1
vnr   vdda ib_nr 0
vo2   vdda ib_ota2 0

* --------------------------------------------------------------------------
* Integrating network, one side each
* --------------------------------------------------------------------------
* Cs1 top plates on the references through the switch resistance
xrtp  vrefp tpp 0 rppd w=1u l=1u
xrtn  vrefn tpn 0 rppd w=1u l=1u
xcs1p1 tpp bpp cap_cmim w=12.86u l=12.86u
xcs1p2 tpp bpp cap_cmim w=12.86u l=12.86u
xcs1p3 tpp bpp cap_cmim w=12.86u l=12.86u
xcs1p4 tpp bpp cap_cmim w=12.86u l=12.86u
xcs1n1 tpn bpn cap_cmim w=12.86u l=12.86u
xcs1n2 tpn bpn cap_cmim w=12.86u l=12.86u
xcs1n3 tpn bpn cap_cmim w=12.86u l=12.86u
xcs1n4 tpn bpn cap_cmim w=12.86u l=12.86u
cw_bpp bpp 0 100f
cw_bpn bpn 0 100f

* bottom-plate switches closed in p2
xswp  bpp p2 sump 0 sg13_hv_nmos w=4u l=0.45u ng=1
xswn  bpn p2 sumn 0 sg13_hv_nmos w=4u l=0.45u ng=1

* Ci1 from each summing node to the opposite output
xci1p1  sump outn cap_cmim w=12.86u l=12.86u
xci1p2  sump outn cap_cmim w=12.86u l=12.86u
xci1p3  sump outn cap_cmim w=12.86u l=12.86u
xci1p4  sump outn cap_cmim w=12.86u l=12.86u
xci1p5  sump outn cap_cmim w=12.86u l=12.86u
xci1p6  sump outn cap_cmim w=12.86u l=12.86u
xci1p7  sump outn cap_cmim w=12.86u l=12.86u
xci1p8  sump outn cap_cmim w=12.86u l=12.86u
xci1p9  sump outn cap_cmim w=12.86u l=12.86u
xci1p10 sump outn cap_cmim w=12.86u l=12.86u
xci1p11 sump outn cap_cmim w=12.86u l=12.86u
xci1p12 sump outn cap_cmim w=12.86u l=12.86u
xci1p13 sump outn cap_cmim w=12.86u l=12.86u
xci1p14 sump outn cap_cmim w=12.86u l=12.86u
xci1p15 sump outn cap_cmim w=12.86u l=12.86u
xci1p16 sump outn cap_cmim w=12.86u l=12.86u
xci1n1  sumn outp cap_cmim w=12.86u l=12.86u
xci1n2  sumn outp cap_cmim w=12.86u l=12.86u
xci1n3  sumn outp cap_cmim w=12.86u l=12.86u
xci1n4  sumn outp cap_cmim w=12.86u l=12.86u
xci1n5  sumn outp cap_cmim w=12.86u l=12.86u
xci1n6  sumn outp cap_cmim w=12.86u l=12.86u
xci1n7  sumn outp cap_cmim w=12.86u l=12.86u
xci1n8  sumn outp cap_cmim w=12.86u l=12.86u
xci1n9  sumn outp cap_cmim w=12.86u l=12.86u
xci1n10 sumn outp cap_cmim w=12.86u l=12.86u
xci1n11 sumn outp cap_cmim w=12.86u l=12.86u
xci1n12 sumn outp cap_cmim w=12.86u l=12.86u
xci1n13 sumn outp cap_cmim w=12.86u l=12.86u
xci1n14 sumn outp cap_cmim w=12.86u l=12.86u
xci1n15 sumn outp cap_cmim w=12.86u l=12.86u
xci1n16 sumn outp cap_cmim w=12.86u l=12.86u
cw_sump sump 0 20f
cw_sumn sumn 0 20f

* output wiring and the off sampler2 switches
cw_outp outp 0 300f
cw_outn outn 0 300f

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
* vout_cm - vcm + v(vbp). Two 30 MOhm resistors behind inductors take the
* output common mode, and vcmfb adds v(vbp) - vcm. iavg returns the
* resistors' DC current to the outputs, so the operating point sees the
* unloaded OTA. The control block sets both sources from an operating
* point before the analyses.
lavp  outp  avp   1e9
lavn  outn  avn   1e9
xravp avp   ocm   0 rhigh w=0.5u l=10140u
xravn avn   ocm   0 rhigh w=0.5u l=10140u
iavg  outn  outp  dc 0
vcmfb cmset ocm   dc 0.58
lcm   cmset xota.cms 1e9

.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(sumn)=1.5

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(gp) v(gn) v(vcm) v(xota.vbp) i(lavp) i(lavn)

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
    let level = v(xota.vbp) - v(vcm)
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
        let level = v(xota.vbp) - v(vcm)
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
end
.endc
.end
