noise: input-referred noise estimate of the modulator at the deck temperature
* ==========================================================================
* noise.sp - input-referred noise budget from .noise and kT/C
* ==========================================================================
* The first integrator is held in its phi2 state with ota1, trimdac and
* bias as transistors. The .noise input is a source in series with the p
* side reference, so a unit source is a unit differential input. ngspice
* has no periodic noise analysis, so the sampled terms are estimates.
*
* The integrator gets its DC point from 1e15 H inductors across Ci1 and
* from the outputs into the CMFB sense node. They resonate with Ci1 near
* 2.5 mHz, far below the band, and add no noise. Resistors in the same
* place (1 Tohm) lost to the kit's leakage at 85 C, which moved the output
* common mode by up to 0.85 V.

* --------------------------------------------------------------------------
* Supplies, references and bias current
* --------------------------------------------------------------------------
vdda      vdda     0 {vdd}
vddd      vddd     0 {vddd}
xrddd     vddd     0 0 rppd w=0.5u l=20u

vcm_src   vcm_s    0 1.5
vrefp_src vrefp_s  0 2.125
vrefn_src vrefn_s  0 0.875
xrvcm     vcm_s    vcm   0 rppd w=6u l=1u
xrrp      vrefp_s  vrefp 0 rppd w=6u l=1u
xrrn      vrefn_s  vrefn 0 rppd w=6u l=1u

* 10 uA with about 5 Mohm of output resistance
ibias     vdda     ibias 10u
xrbias    vdda     ibias 0 rhigh w=0.5u l=1690u

* --------------------------------------------------------------------------
* Phases at their phi2 levels, decision high, trim code 32
* --------------------------------------------------------------------------
vhigh     hi_s     0 {vdd}
vlow      lo_s     0 0
xrp1      lo_s     p1    0 rppd w=6u l=1u
xrp1b     hi_s     p1_b  0 rppd w=6u l=1u
xrp2      hi_s     p2    0 rppd w=6u l=1u
xrp2b     lo_s     p2_b  0 rppd w=6u l=1u
xroff     lo_s     off   0 rppd w=6u l=1u
xroffb    hi_s     off_b 0 rppd w=6u l=1u
xrc0      lo_s     c0    0 rppd w=6u l=1u
xrc1      lo_s     c1    0 rppd w=6u l=1u
xrc2      lo_s     c2    0 rppd w=6u l=1u
xrc3      lo_s     c3    0 rppd w=6u l=1u
xrc4      lo_s     c4    0 rppd w=6u l=1u
xrc5      hi_s     c5    0 rppd w=6u l=1u

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda 0 trimdac
xota  sump sumn intn intp trimp trimn ib_ota1 vcm p1 p1_b p2 p2_b vdda 0 ota1
vnr   vdda ib_nr 0
vo2   vdda ib_ota2 0

* --------------------------------------------------------------------------
* Reference switches and Cs1
* --------------------------------------------------------------------------
* the noise input, in series with the p side reference only
vsig   vrefp  refp  dc 0 ac 1

xrfpn  refp  p2    tpp 0    sg13_hv_nmos w=10u l=0.45u ng=2
xrfpp  refp  p2_b  tpp vdda sg13_hv_pmos w=20u l=0.45u ng=4
xrfnn  vrefn p2    tpn 0    sg13_hv_nmos w=10u l=0.45u ng=2
xrfnp  vrefn p2_b  tpn vdda sg13_hv_pmos w=20u l=0.45u ng=4

xcs1p1 bpp tpp cap_cmim w=12.86u l=12.86u
xcs1p2 bpp tpp cap_cmim w=12.86u l=12.86u
xcs1p3 bpp tpp cap_cmim w=12.86u l=12.86u
xcs1p4 bpp tpp cap_cmim w=12.86u l=12.86u
xcs1n1 bpn tpn cap_cmim w=12.86u l=12.86u
xcs1n2 bpn tpn cap_cmim w=12.86u l=12.86u
xcs1n3 bpn tpn cap_cmim w=12.86u l=12.86u
xcs1n4 bpn tpn cap_cmim w=12.86u l=12.86u
cw_tpp tpp 0 20f
cw_tpn tpn 0 20f

* --------------------------------------------------------------------------
* Bottom plates
* --------------------------------------------------------------------------
* p2 switch on, p1b and ps switches off towards VCM, 4 fF for Cc in series
* with its floating node
xbsp   bpp  p2   sump 0 sg13_hv_nmos w=20u  l=0.45u ng=4
xbsn   bpn  p2   sumn 0 sg13_hv_nmos w=20u  l=0.45u ng=4
xbvp   bpp  off  vcm  0 sg13_hv_nmos w=20u  l=0.45u ng=4
xbvn   bpn  off  vcm  0 sg13_hv_nmos w=20u  l=0.45u ng=4
xbrp   bpp  off  vcm  0 sg13_hv_nmos w=0.5u l=0.45u
xbrn   bpn  off  vcm  0 sg13_hv_nmos w=0.5u l=0.45u
cw_bpp bpp  0 19f
cw_bpn bpn  0 19f

* --------------------------------------------------------------------------
* Ci1 and the int2 load
* --------------------------------------------------------------------------
xci1p1  sump intp cap_cmim w=12.86u l=12.86u
xci1p2  sump intp cap_cmim w=12.86u l=12.86u
xci1p3  sump intp cap_cmim w=12.86u l=12.86u
xci1p4  sump intp cap_cmim w=12.86u l=12.86u
xci1p5  sump intp cap_cmim w=12.86u l=12.86u
xci1p6  sump intp cap_cmim w=12.86u l=12.86u
xci1p7  sump intp cap_cmim w=12.86u l=12.86u
xci1p8  sump intp cap_cmim w=12.86u l=12.86u
xci1p9  sump intp cap_cmim w=12.86u l=12.86u
xci1p10 sump intp cap_cmim w=12.86u l=12.86u
xci1p11 sump intp cap_cmim w=12.86u l=12.86u
xci1p12 sump intp cap_cmim w=12.86u l=12.86u
xci1p13 sump intp cap_cmim w=12.86u l=12.86u
xci1p14 sump intp cap_cmim w=12.86u l=12.86u
xci1p15 sump intp cap_cmim w=12.86u l=12.86u
xci1p16 sump intp cap_cmim w=12.86u l=12.86u
xci1n1  sumn intn cap_cmim w=12.86u l=12.86u
xci1n2  sumn intn cap_cmim w=12.86u l=12.86u
xci1n3  sumn intn cap_cmim w=12.86u l=12.86u
xci1n4  sumn intn cap_cmim w=12.86u l=12.86u
xci1n5  sumn intn cap_cmim w=12.86u l=12.86u
xci1n6  sumn intn cap_cmim w=12.86u l=12.86u
xci1n7  sumn intn cap_cmim w=12.86u l=12.86u
xci1n8  sumn intn cap_cmim w=12.86u l=12.86u
xci1n9  sumn intn cap_cmim w=12.86u l=12.86u
xci1n10 sumn intn cap_cmim w=12.86u l=12.86u
xci1n11 sumn intn cap_cmim w=12.86u l=12.86u
xci1n12 sumn intn cap_cmim w=12.86u l=12.86u
xci1n13 sumn intn cap_cmim w=12.86u l=12.86u
xci1n14 sumn intn cap_cmim w=12.86u l=12.86u
xci1n15 sumn intn cap_cmim w=12.86u l=12.86u
xci1n16 sumn intn cap_cmim w=12.86u l=12.86u
cw_sump sump 0 30f
cw_sumn sumn 0 30f

* int2 samples in phi1, so in phi2 it loads int1 with its open input
* switches and their wiring
xl2pn  intp off   vcm 0    sg13_hv_nmos w=4u l=0.45u ng=1
xl2pp  intp off_b vcm vdda sg13_hv_pmos w=8u l=0.45u ng=2
xl2nn  intn off   vcm 0    sg13_hv_nmos w=4u l=0.45u ng=1
xl2np  intn off_b vcm vdda sg13_hv_pmos w=8u l=0.45u ng=2
cw_intp intp 0 250f
cw_intn intn 0 250f

* --------------------------------------------------------------------------
* DC operating point
* --------------------------------------------------------------------------
* The CMFB sense node settles at vout_cm - vcm + v(vbp) in operation.
* vshift carries vbp - vcm, set in .control from a first operating point.
ldcp   sump intp  1e15
ldcn   sumn intn  1e15
lcmp   intp cmavg 1e15
lcmn   intn cmavg 1e15
vshift xota.cms cmavg dc 0.6

.nodeset v(intp)=1.5 v(intn)=1.5 v(sump)=1.5 v(sumn)=1.5

* --------------------------------------------------------------------------
* Bottom-plate parasitic replica
* --------------------------------------------------------------------------
* Same devices as bpp with every switch open, driven from an AC source to
* read Cp.
vcpx   bpx_s 0 dc 1.5 ac 1
vcpm   bpx_s bpx 0
xcxv   bpx  off  vcm  0 sg13_hv_nmos w=20u  l=0.45u ng=4
xcxs   bpx  off  vcm  0 sg13_hv_nmos w=20u  l=0.45u ng=4
xcxr   bpx  off  vcm  0 sg13_hv_nmos w=0.5u l=0.45u
cw_bpx bpx  0 19f

.options method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------
* Device groups
* ------------------------------------------------------------------------
* Noise-carrying devices by group, as named in the flattened netlist. The
* sources of each device are summed one by one because the per-device
* total that ngspice reports for the kit's OSDI devices inside subcircuits
* can exceed the sum of its sources by orders of magnitude.
set mos_sources = ( flicker idid igig rbulk rgate rwell ibd ibs rjund rjuns )
set trim_pmos = ( xmt0 xmt1 xmra xmrb xmpd xmu0 xmu1 xmu2 xmu3 xmu4 xmu5 xi0p xi1p xi2p xi3p xi4p xi5p )
set trim_nmos = ( xmna xmnb xmref xmx xs0p xs0n xs1p xs1n xs2p xs2n xs3p xs3n xs4p xs4n xs5p xs5n xi0n xi1n xi2n xi3n xi4n xi5n )
set trim_res  = ( xra xrb xrc )
set bias_nmos = ( xmd xmdc xm1 xm1c xm2 xm2c xm3 xm3c xm4 xm4c )
set bench_bias = ( xrbias )
set bench_refs = ( xrvcm xrrp xrrn )

* ------------------------------------------------------------------------
* Operating point, then the CMFB shift
* ------------------------------------------------------------------------
op
let shift = v(xota.vbp) - v(vcm)
alter vshift dc = $&shift
op
let vocm = (v(intp) + v(intn)) / 2
let vodm = v(intp) - v(intn)
echo "integrator output common mode $&vocm V, difference $&vodm V"

* ------------------------------------------------------------------------
* Signal gain and the bottom-plate parasitic
* ------------------------------------------------------------------------
ac dec 1 1 1e6
let gain = mag(v(intp) - v(intn))
let g1 = gain[0]
let g2 = gain[3]
let gain_1hz_db = 20 * log10(g1)
let gain_1khz_db = 20 * log10(g2)
let cpv = mag(i(vcpm)) / (2 * pi * frequency)
let cp = cpv[6]
let cp_ff = cp * 1e15
set g1_v = "$&g1"
set g2_v = "$&g2"
set cp_v = "$&cp"
alter @vcpx[acmag] = 0

* ------------------------------------------------------------------------
* References, output at the integrator
* ------------------------------------------------------------------------
noise v(intp, intn) vsig dec 20 1 1e3 1
let refs = 0
foreach d $bench_refs
  let refs = refs + "onoise_total_n.{$d}.nr1_body 1/f noise"^2 + "onoise_total_n.{$d}.nr1_body thermal noise"^2
  let refs = refs + "onoise_total_n.{$d}.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.{$d}.nr1_end 2 resistance thermal noise"^2
end
let refs = refs / $g2_v^2
set refs_v = "$&refs"

* ------------------------------------------------------------------------
* In-band summing-node noise
* ------------------------------------------------------------------------
* The loop holds the summing node at minus the OTA input noise, and the
* bottom plates carry (Cs1 + Cp) times that voltage into Ci1 each cycle.
* The continuous-time output would count it with the noise gain of the
* capacitive amplifier instead, about five times too high.
noise v(sump, sumn) vsig dec 20 1 1e3 1
* Input-referred density for the datasheet plot, (1 + Cp/Cs1) times the
* summing-node spectrum, which sits in the plot before the integrated one.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum * (1 + $cp_v / 1e-12)
setplot next
let trim_lf = 0
foreach d $trim_pmos
  foreach k $mos_sources
    let trim_lf = trim_lf + "onoise_total_n.xtrim.{$d}.nsg13_hv_pmos_{$k}"^2
  end
end
foreach d $trim_nmos
  foreach k $mos_sources
    let trim_lf = trim_lf + "onoise_total_n.xtrim.{$d}.nsg13_hv_nmos_{$k}"^2
  end
end
foreach d $trim_res
  let trim_lf = trim_lf + "onoise_total_n.xtrim.{$d}.nr1_body 1/f noise"^2 + "onoise_total_n.xtrim.{$d}.nr1_body thermal noise"^2
  let trim_lf = trim_lf + "onoise_total_n.xtrim.{$d}.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.xtrim.{$d}.nr1_end 2 resistance thermal noise"^2
end
let bias_lf = 0
foreach d $bench_bias
  let bias_lf = bias_lf + "onoise_total_n.{$d}.nr1_body 1/f noise"^2 + "onoise_total_n.{$d}.nr1_body thermal noise"^2
  let bias_lf = bias_lf + "onoise_total_n.{$d}.nr1_end 1 resistance thermal noise"^2 + "onoise_total_n.{$d}.nr1_end 2 resistance thermal noise"^2
end
foreach d $bias_nmos
  foreach k $mos_sources
    let bias_lf = bias_lf + "onoise_total_n.xbias.{$d}.nsg13_hv_nmos_{$k}"^2
  end
end
let sum_lf = onoise_total^2

* The drawn ota1 is simulated from its extracted netlist, whose devices are
* renumbered, so its share is the summing-node total less the trimdac and
* bias terms named above. The references and switches stay in it, so the
* term errs high.
let ota_lf = sum_lf - trim_lf - bias_lf
set ota_lf_v = "$&ota_lf"
set trim_lf_v = "$&trim_lf"
set bias_lf_v = "$&bias_lf"
set sum_lf_v = "$&sum_lf"

* ------------------------------------------------------------------------
* Wideband summing-node noise of ota1, sampled at the end of phi2
* ------------------------------------------------------------------------
* The whole summing-node noise is taken, because the extracted ota1 has no
* device names to sum. The switches in it are counted again by the
* integration kT/C term. The band runs to the switch bandwidth near 1 GHz,
* and ngspice adds the induced gate noise of the pair without its
* correlation to the drain noise, so the term errs high.
noise v(sump, sumn) vsig dec 20 1e3 1e9 1
let sum_hf = onoise_total^2
let ota_hf = sum_hf
set sum_hf_v = "$&sum_hf"

* ------------------------------------------------------------------------
* Budget
* ------------------------------------------------------------------------
let tk      = $temp + 273.15
let kt      = 1.380649e-23 * tk
let osr     = 128
let fs      = 256e3
let fb      = 1e3
let cs1     = 1e-12
let cc      = 0.125e-12
let cnr     = 9e-12
let cs2     = 0.5e-12
let cd2     = 0.25e-12
let a1      = 0.25
let g1      = $g1_v
let g2      = $g2_v
let cp      = $cp_v
let fcp     = 1 + cp / cs1
let refs    = $refs_v
let ota_lf  = $ota_lf_v
let trim_lf = $trim_lf_v
let bias_lf = $bias_lf_v
let sum_lf  = $sum_lf_v
let gain_1hz_db  = 20 * log10(g1)
let gain_1khz_db = 20 * log10(g2)
let cp_ff   = cp * 1e15

* Both kT/C terms are plain bottom-plate sampling of Cs1 on two sides, so
* the sampling term is an upper bound that takes no credit for the noise
* reduction.
let sampling = sqrt(2 * kt / cs1 / osr)
let integration = sqrt(2 * kt / cs1 / osr)
let ota_thermal = fcp * sqrt(ota_hf / osr)
let ota_flicker = fcp * sqrt(ota_lf)

* nramp by formula: kT beta / Cnr on each bottom plate, two sides, with an
* excess factor of 2 for the active load
let beta = cc / (cc + cs1 + cp)
let nramp = sqrt(2 * 2 * kt * beta / cnr / osr)

* int2 by bound: kT/C of Cs2 and Cd2 in both phases on two sides, doubled
* for ota2, referred through the first integrator's gain a1/(z - 1)
let int2_var = 2 * 2 * 2 * kt * (cs2 + cd2) / cs2^2
let shaping = (2 / fs) * (2 / a1)^2 * (pi / fs)^2 * fb^3 / 3
let int2 = sqrt(int2_var * shaping)
let other = sqrt(fcp^2 * (trim_lf + bias_lf) + refs + int2^2)

let total = sqrt(sampling^2 + integration^2 + ota_thermal^2 + ota_flicker^2 + nramp^2 + other^2)

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
let sampling_uv     = sampling * 1e6
let integration_uv  = integration * 1e6
let ota1_thermal_uv = ota_thermal * 1e6
let ota1_flicker_uv = ota_flicker * 1e6
let nramp_uv        = nramp * 1e6
let other_uv        = other * 1e6
let input_uvrms     = total * 1e6
let trim_uv         = fcp * sqrt(trim_lf) * 1e6
let bias_uv         = fcp * sqrt(bias_lf) * 1e6
let refs_uv         = sqrt(refs) * 1e6
let int2_uv         = int2 * 1e6
let sum_node_uv     = sqrt(sum_lf) * 1e6
echo "deck temperature $temp C"
echo "trimdac $&trim_uv uV, bias $&bias_uv uV, references $&refs_uv uV, int2 bound $&int2_uv uV"
let grouped_uv = sqrt(ota_lf + trim_lf + bias_lf) * 1e6
let sum_wide_uv = sqrt(sum_hf) * 1e6
let ota_wide_uv = sqrt(ota_hf) * 1e6
echo "summing node in band: all $&sum_node_uv uV, grouped $&grouped_uv uV"
echo "summing node 1 kHz to 1 GHz: all $&sum_wide_uv uV, ota1 $&ota_wide_uv uV"

* A NaN fails every comparison, so each value must pass a positive test.
let good = 0
if cp_ff > 0
  if g1 > 0
    if g2 > 0
      if ota_thermal > 0
        if ota_flicker > 0
          if other > 0
            if total > 0
              let good = 1
            end
          end
        end
      end
    end
  end
end
if good > 0
  echo "cp_ff = $&cp_ff"
  echo "gain_1hz_db = $&gain_1hz_db"
  echo "gain_1khz_db = $&gain_1khz_db"
  echo "sampling_uv = $&sampling_uv"
  echo "integration_uv = $&integration_uv"
  echo "ota1_thermal_uv = $&ota1_thermal_uv"
  echo "ota1_flicker_uv = $&ota1_flicker_uv"
  echo "nramp_uv = $&nramp_uv"
  echo "other_uv = $&other_uv"
  echo "input_uvrms = $&input_uvrms"
end
.endc

.end
