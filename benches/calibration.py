# ==========================================================================
# calibration.py - ota1 offset against trim code, one mismatch sample
# ==========================================================================
"""Transistor half of the calibration bench, run by signoff once per sample."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

CODES = 64
MIDSCALE = 32
CS1_OVER_CI1 = 0.25

# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------
# ota1 with trimdac and bias in the phi2 loop of trim_sweep: Cs1 top plates
# on the references, bottom-plate switches closed, and each output returned
# to its summing node through a large inductor, so that the operating point
# holds the summing-node difference at which the loop settles.
DECK = """\
calibration offset: ota1 input offset at the 64 trim codes
.include "{header}"
.include "{netlist}"

* --------------------------------------------------------------------------
* Supplies, references and bias current
* --------------------------------------------------------------------------
vdda      vdda     0 {{vdd}}
vddd      vddd     0 {{vddd}}
vcm_src   vcm_s    0 1.5
vrefp_src vrefp_s  0 2.125
vrefn_src vrefn_s  0 0.875
xrcm      vcm_s    vcm   0 rppd w=6u l=1u
xrrp      vrefp_s  vrefp 0 rppd w=6u l=1u
xrrn      vrefn_s  vrefn 0 rppd w=6u l=1u
ibias     vdda     ibias 10u
xrbias    vdda     ibias 0 rhigh w=0.5u l=1690u

* --------------------------------------------------------------------------
* Phases at their phi2 levels, trim code on six sources
* --------------------------------------------------------------------------
vhigh     hi_s     0 {{vdd}}
vlow      lo_s     0 0
xrp1      lo_s     p1    0 rppd w=6u l=1u
xrp1b     hi_s     p1_b  0 rppd w=6u l=1u
xrp2      hi_s     p2    0 rppd w=6u l=1u
xrp2b     lo_s     p2_b  0 rppd w=6u l=1u
{code_sources}
* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda 0 trimdac
xota  gp gn outp outn trimp trimn ib_ota1 vcm p1 p1_b p2 p2_b vdda 0 ota1
vnr   vdda ib_nr   0
vo2   vdda ib_ota2 0

* --------------------------------------------------------------------------
* Integrating network
* --------------------------------------------------------------------------
xrtp  vrefp tpp 0 rppd w=1u l=1u
xrtn  vrefn tpn 0 rppd w=1u l=1u
{capacitors}
cw_bpp  bpp  0 100f
cw_bpn  bpn  0 100f
xswp  bpp p2 sump 0 sg13_hv_nmos w=20u l=0.45u ng=4
xswn  bpn p2 sumn 0 sg13_hv_nmos w=20u l=0.45u ng=4
cw_sump sump 0 30f
cw_sumn sumn 0 30f
cw_outp outp 0 300f
cw_outn outn 0 300f

* --------------------------------------------------------------------------
* DC loop and common-mode feedback level
* --------------------------------------------------------------------------
lfp   outn sump 1e9
lfn   outp sumn 1e9
vgp   gp   sump 0
vgn   gn   sumn 0
lavp  outp avp  1e9
lavn  outn avn  1e9
xravp avp  ocm  0 rhigh w=0.5u l=10140u
xravn avn  ocm  0 rhigh w=0.5u l=10140u
iavg  outn outp dc 0
vcmfb cmset ocm dc 0.58
lcm   cmset xota.cms 1e9

.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(sumn)=1.5
.options method=gear reltol=1e-4
.save v(sump) v(sumn) v(vcm) v(xota.vbp) i(lavp) i(lavn)

.control
set num_threads=1
set noaskquit

* common-mode feedback level at midscale
{set_code_mid}
repeat 2
  op
  let level = v(xota.vbp) - v(vcm)
  let load = (i(lavp) - i(lavn)) / 2
  alter @vcmfb[dc] = $&level
  alter @iavg[dc] = $&load
  destroy $curplot
end

* offset at every code
{sweep}
.endc
.end
"""

# The sampled offset: int1 with its real loads, input shorted to VCM through
# the calibration switches and the DAC alternating every cycle, so that the
# DAC charge cancels over two cycles and the remaining drift of the output
# comes from the offsets and the switches' charge injection.
INJECTION = """\
calibration injection: int1 drift with the input shorted, trim code {code}
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/int1.sp"

.param tper      = 3.90625u
.param t0        = 0.5u
.param gap       = 10n
.param p1b_width = 40n
.param edge      = 2n
.param half      = {{tper / 2}}

* --------------------------------------------------------------------------
* Supplies, references, bias current and shorted input
* --------------------------------------------------------------------------
vsup_a   vdda     0 {{vdd}}
vref_p   src_refp 0 2.125
vref_n   src_refn 0 0.875
vref_cm  src_cm   0 1.5
xr_refp  src_refp vrefp 0 rppd w=10u l=1.65u
xr_refn  src_refn vrefn 0 rppd w=10u l=1.65u
xr_cm    src_cm   vcm   0 rppd w=10u l=1.65u
isrc_bias vdda ibias 10u
xr_bias   vdda ibias 0 rhigh w=0.5u l=3360u
vin      src_in   0 1.5
xr_inp   src_in   vinp 0 rppd w=2u l=7.42u
xr_inn   src_in   vinn 0 rppd w=2u l=7.42u

* --------------------------------------------------------------------------
* Phases at VDDA levels through 50 Ohm, p1s in place of p1i
* --------------------------------------------------------------------------
vp1     s_p1     0 pulse(0 {{vdd}} {{t0 + gap}} {{edge}} {{edge}} {{half - edge}} {{tper}})
vp1_b   s_p1_b   0 pulse({{vdd}} 0 {{t0 + gap}} {{edge}} {{edge}} {{half - edge}} {{tper}})
vp1s    s_p1s    0 pulse(0 {{vdd}} {{t0 + gap}} {{edge}} {{edge}} {{half - edge}} {{tper}})
vp1s_b  s_p1s_b  0 pulse({{vdd}} 0 {{t0 + gap}} {{edge}} {{edge}} {{half - edge}} {{tper}})
vp1i    s_p1i    0 0
vp1i_b  s_p1i_b  0 {{vdd}}
vp1b    s_p1b    0 pulse(0 {{vdd}} {{t0 + gap}} {{edge}} {{edge}} {{p1b_width - edge}} {{tper}})
vp1b_b  s_p1b_b  0 pulse({{vdd}} 0 {{t0 + gap}} {{edge}} {{edge}} {{p1b_width - edge}} {{tper}})
vpr     s_pr     0 pulse({{vdd}} 0 {{t0 + gap + p1b_width}} {{edge}} {{edge}} {{half + gap - p1b_width - edge}} {{tper}})
vpr_b   s_pr_b   0 pulse(0 {{vdd}} {{t0 + gap + p1b_width}} {{edge}} {{edge}} {{half + gap - p1b_width - edge}} {{tper}})
vps     s_ps     0 pulse(0 {{vdd}} {{t0 + 2 * gap + p1b_width}} {{edge}} {{edge}} {{half - 2 * gap - p1b_width - edge}} {{tper}})
vps_b   s_ps_b   0 pulse({{vdd}} 0 {{t0 + 2 * gap + p1b_width}} {{edge}} {{edge}} {{half - 2 * gap - p1b_width - edge}} {{tper}})
vpz     s_pz     0 pulse(0 {{vdd}} {{t0 + gap}} {{edge}} {{edge}} {{half - gap - edge}} {{tper}})
vpz_b   s_pz_b   0 pulse({{vdd}} 0 {{t0 + gap}} {{edge}} {{edge}} {{half - gap - edge}} {{tper}})
vp2     s_p2     0 pulse(0 {{vdd}} {{t0 + half + 2 * gap}} {{edge}} {{edge}} {{half - 2 * gap - edge}} {{tper}})
vp2_b   s_p2_b   0 pulse({{vdd}} 0 {{t0 + half + 2 * gap}} {{edge}} {{edge}} {{half - 2 * gap - edge}} {{tper}})
vp2n    s_p2n    0 pulse(0 {{vdd}} {{t0 + half + 2 * gap}} {{edge}} {{edge}} {{half - 2 * gap - edge}} {{2 * tper}})
vp2n_b  s_p2n_b  0 pulse({{vdd}} 0 {{t0 + half + 2 * gap}} {{edge}} {{edge}} {{half - 2 * gap - edge}} {{2 * tper}})
vp2p    s_p2p    0 pulse(0 {{vdd}} {{t0 + tper + half + 2 * gap}} {{edge}} {{edge}} {{half - 2 * gap - edge}} {{2 * tper}})
vp2p_b  s_p2p_b  0 pulse({{vdd}} 0 {{t0 + tper + half + 2 * gap}} {{edge}} {{edge}} {{half - 2 * gap - edge}} {{2 * tper}})
vpch    s_pch    0 pulse(0 {{vdd}} {{t0 + half + 3 * gap}} {{edge}} {{edge}} {{tper - edge}} {{2 * tper}})
vpch_b  s_pch_b  0 pulse({{vdd}} 0 {{t0 + half + 3 * gap}} {{edge}} {{edge}} {{tper - edge}} {{2 * tper}})
{phase_resistors}
* --------------------------------------------------------------------------
* Trim code
* --------------------------------------------------------------------------
vcode_lo s_lo 0 0
vcode_hi s_hi 0 {{vdd}}
{code_resistors}

* --------------------------------------------------------------------------
* First integrator, trim, bias and sampler2 as load
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
vib2  vdda ib_ota2 0
xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda 0 trimdac
xint1 vinp vinn vrefp vrefn vcm o1p o1n trimp trimn ib_ota1 ib_nr
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pch pch_b vdda 0 int1
xload o1p o1n vrefp vrefn vcm sum2p sum2n int2p int2n p1 p1_b p1b p1b_b
+ p2 p2_b p2p p2p_b p2n p2n_b vdda 0 sampler2
xr_sum2p sum2p vcm 0 rppd w=10u l=1.65u
xr_sum2n sum2n vcm 0 rppd w=10u l=1.65u
xr_int2p int2p vcm 0 rppd w=10u l=1.65u
xr_int2n int2n vcm 0 rppd w=10u l=1.65u

.ic v(xint1.sump)=1.5 v(xint1.sumn)=1.5 v(o1p)=1.5 v(o1n)=1.5
.options method=gear reltol=1e-4 cshunt=1e-14
.save v(o1p) v(o1n)

.control
set num_threads=1
tran 10n {end}
let vout = v(o1p) - v(o1n)
meas tran early find vout at={early}
meas tran late find vout at={late}
let drift = (late - early) * 1000
echo "drift $&drift"
.endc
.end
"""


def capacitor_lines():
    """Cs1 (4 units) and Ci1 (16 units) per side, as sampler1 holds them."""
    unit = "cap_cmim w=12.86u l=12.86u"
    lines = [f"xcs1p{n} tpp bpp {unit}" for n in range(1, 5)]
    lines += [f"xcs1n{n} tpn bpn {unit}" for n in range(1, 5)]
    lines += [f"xci1p{n} sump outn {unit}" for n in range(1, 17)]
    lines += [f"xci1n{n} sumn outp {unit}" for n in range(1, 17)]
    return "\n".join(lines)


def code_sources():
    lines = []
    for bit in range(6):
        lines.append(f"vc{bit}      c{bit}_s   0 0")
        lines.append(f"xrc{bit}     c{bit}_s   c{bit}  0 rppd w=6u l=1u")
    return "\n".join(lines) + "\n"


def set_code(code, vdd):
    return "\n".join(f"alter vc{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(6))


def sweep(vdd):
    """Bits 0 and 1 by a nested .dc, which starts each point from the last."""
    blocks = []
    for upper in range(0, CODES, 4):
        blocks.append(set_code(upper, vdd))
        blocks.append(f"dc vc0 0 {vdd:g} {vdd:g} vc1 0 {vdd:g} {vdd:g}")
        blocks.append("let offset = (v(sump) - v(sumn)) * 1000")
        for low in range(4):
            blocks.append(f"let point = offset[{low}]")
            blocks.append(f'echo "code {upper + low} offset $&point"')
        blocks.append("destroy $curplot")
    return "\n".join(blocks)


# --------------------------------------------------------------------------
# Run and figures
# --------------------------------------------------------------------------
def code_resistors(code):
    return "\n".join(f"xr_c{bit}    {'s_hi' if (code >> bit) & 1 else 's_lo'} c{bit} 0 rppd w=10u l=1.65u"
                     for bit in range(6))


def phase_resistors():
    names = ["p1", "p1i", "p1s", "p1b", "pr", "ps", "pz", "p2", "p2p", "p2n", "pch"]
    lines = []
    for name in names:
        for node in (name, name + "_b"):
            lines.append(f"xr_{node:6s} s_{node:6s} {node:6s} 0 rppd w=10u l=1.65u")
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failure = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", log)
    if done.returncode or failure:
        sys.exit(f"calibration: ngspice failed in {name}: {failure[0] if failure else done.returncode}")
    return log


def sampled_offset(folder, code):
    """Input that gives the same drift of int1 over two cycles, in mV."""
    period = 3.90625e-6
    early, late = 0.5e-6 + 2 * period - 5e-9, 0.5e-6 + 4 * period - 5e-9
    deck = INJECTION.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                            root=Path.cwd(), code=code, code_resistors=code_resistors(code),
                            phase_resistors=phase_resistors(),
                            end=f"{late + 5e-9:.6g}", early=f"{early:.6g}", late=f"{late:.6g}")
    log = simulate(folder, f"injection_code{code}", deck)
    drift = re.findall(r"(?m)^drift (\S+)\s*$", log)
    if len(drift) != 1 or re.search(r"(?im)^.*meas.*failed", log):
        sys.exit(f"calibration: no drift measured at code {code}")
    return float(drift[0]) / (2 * CS1_OVER_CI1)


def offsets_of(log_text):
    found = {int(code): float(value) for code, value in
             re.findall(r"^code (\d+) offset (\S+)\s*$", log_text, re.M)}
    if sorted(found) != list(range(CODES)):
        sys.exit(f"calibration: offsets found at {len(found)} of {CODES} codes")
    return [found[code] for code in range(CODES)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       code_sources=code_sources(), capacitors=capacitor_lines(),
                       set_code_mid=set_code(MIDSCALE, vdd), sweep=sweep(vdd))
    log = simulate(folder, "offset", deck)
    offsets = offsets_of(log)

    sampled = sampled_offset(folder, MIDSCALE)
    steps = [offsets[code] - offsets[code + 1] for code in range(CODES - 1)]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset_before_mv = {offsets[MIDSCALE]:.4f}")
    print(f"trim_step_mv = {max(steps):.4f}")
    print(f"trim_range_mv = {offsets[0] - offsets[-1]:.4f}")
    print(f"offset_sampled_mv = {sampled:.4f}")
    print(f"injection_mv = {sampled - offsets[MIDSCALE]:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
