trimdac sweep with ota1 in the phi2 loop
* ==========================================================================
* trim_sweep.sp - settled ota1 input difference against trim code
* ==========================================================================
* The outputs return to the summing nodes through large inductors, so the
* operating point holds the summing-node difference at which the loop
* settles, which is the trimmed input offset of ota1.

.param code = 32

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
* Phases held at their phi2 levels, trim code from the parameter
* --------------------------------------------------------------------------
vhigh    hi_s     0 {vdd}
vlow     lo_s     0 0
xrp1     lo_s     p1    0 rppd w=6u l=1u
xrp1b    hi_s     p1_b  0 rppd w=6u l=1u
xrp2     hi_s     p2    0 rppd w=6u l=1u
xrp2b    lo_s     p2_b  0 rppd w=6u l=1u
vc0      c0_s     0 {vdd*(floor(code/1)-2*floor(code/2))}
xrc0     c0_s     c0    0 rppd w=6u l=1u
vc1      c1_s     0 {vdd*(floor(code/2)-2*floor(code/4))}
xrc1     c1_s     c1    0 rppd w=6u l=1u
vc2      c2_s     0 {vdd*(floor(code/4)-2*floor(code/8))}
xrc2     c2_s     c2    0 rppd w=6u l=1u
vc3      c3_s     0 {vdd*(floor(code/8)-2*floor(code/16))}
xrc3     c3_s     c3    0 rppd w=6u l=1u
vc4      c4_s     0 {vdd*(floor(code/16)-2*floor(code/32))}
xrc4     c4_s     c4    0 rppd w=6u l=1u
vc5      c5_s     0 {vdd*(floor(code/32)-2*floor(code/64))}
xrc5     c5_s     c5    0 rppd w=6u l=1u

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
* DC loop
* --------------------------------------------------------------------------
lfp   outn sump 1e9
lfn   outp sumn 1e9
vgp   gp sump 0
vgn   gn sumn 0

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

* Without the nodeset the fast corner can converge to a nonphysical point
* with the outputs at vdda and the ib node above the supply.
.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(sumn)=1.5

.options method=gear reltol=1e-4
.save v(sump) v(sumn) v(outp) v(outn) v(vcm) v(xota.vbp) i(lavp) i(lavn)

.control
set num_threads=1
set noaskquit

foreach c 0 1 31 32 33 62 63
  alterparam code = $c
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
  let offset = (v(sump) - v(sumn)) * 1000
  echo "code $c offset $&offset mV"
  set off_$c = "$&offset"
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
let lsb = ($off_0 - $off_63) / 63
let range = $off_0 - $off_63
let dnl_1 = ($off_0 - $off_1) / lsb - 1
let dnl_32 = ($off_31 - $off_32) / lsb - 1
let dnl_33 = ($off_32 - $off_33) / lsb - 1
let dnl_63 = ($off_62 - $off_63) / lsb - 1
if lsb > 0
  echo "offset_code0_mv = $off_0"
  echo "offset_code32_mv = $off_32"
  echo "offset_code63_mv = $off_63"
  echo "lsb_mv = $&lsb"
  echo "trim_range_mv = $&range"
  echo "dnl_code1_lsb = $&dnl_1"
  echo "dnl_code32_lsb = $&dnl_32"
  echo "dnl_code33_lsb = $&dnl_33"
  echo "dnl_code63_lsb = $&dnl_63"
end
.endc

.end
