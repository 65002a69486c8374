# ==========================================================================
# blocks.py - block simulations that set the model's parameters
# ==========================================================================
"""Short ngspice decks of the blocks, run at the caller's corner.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the parameters
come from the corner, the mismatch sample and the netlists (schematic or
extracted) that signoff gives the bench.  A deck that fails, or a figure that
can't be read, raises BlockError, so a model never runs on a made-up value.
"""

import json
import math
import os
import re
import subprocess
from dataclasses import asdict, replace
from pathlib import Path

from plasd2.bitstream import REFERENCE_V
from plasd2.model import CODES, MIDSCALE, Integrator, LoopParameters, ideal_parameters

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# --------------------------------------------------------------------------
# Loop constants
# --------------------------------------------------------------------------
OSR           = 128
CI1_F         = 4e-12      # first integrating capacitor per side
CI2_F         = 2e-12
CI3_F         = 2e-12
INT1_STEP_V   = 0.5        # input that int1_step samples
INT2_STEP_V   = 0.6        # int1 output that int2_step samples
SETTLE_BAND   = 0.0005
CS1_OVER_CI1  = 0.25
SPAN2_V       = 1.2        # differential output span of the second-order gain tables
STEP3_DECK    = "int2_step3"


class BlockError(RuntimeError):
    """A block simulation that failed or printed no figure."""


# --------------------------------------------------------------------------
# Running a deck
# --------------------------------------------------------------------------
def environment():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BlockError(f"{missing} is not set: run through signoff") from None


def with_includes(deck_text):
    """A bench deck with the corner's header and netlist after its title line."""
    header, netlist = environment()
    title, _, body = deck_text.partition("\n")
    body = re.sub(r"(?m)^\.include \.\./(\S+)$", lambda match: f'.include "{ROOT / match[1]}"', body)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def simulate(folder, name, deck_text):
    """Run one deck in folder; return its log, or raise on any ngspice failure."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failure = re.search(r"(?im)^.*(error|timestep too small|aborted|meas.*failed).*$", log)
    if done.returncode or failure:
        raise BlockError(f"{name}: {failure[0].strip() if failure else f'ngspice exit {done.returncode}'}")
    return log


SWEEP_LINE = re.compile(r"(?m)^set levels = \(.*\)$")
CLIP_LINE  = re.compile(r"(?m)^set clip_search = 1$")


def bench_deck(folder, bench, rest_only=False):
    """Run a deck of benches/ with the corner's includes.

    rest_only cuts an amplifier deck's gain sweep to its point at rest.
    """
    path = BENCHES / f"{bench}.sp"
    if not path.exists():
        raise BlockError(f"{bench}: benches/{bench}.sp does not exist")
    text = path.read_text()
    if rest_only:
        text, count = SWEEP_LINE.subn("set levels = ( 0 )", text)
        if count != 1:
            raise BlockError(f"{bench}: {count} 'set levels' lines")
        text, count = CLIP_LINE.subn("set clip_search = 0", text)
        if count != 1:
            raise BlockError(f"{bench}: {count} 'set clip_search' lines")
    return simulate(folder, bench, with_includes(text))


class DeckLogs:
    """Logs of the bench decks in one folder, each deck run once."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.logs = {}

    def __call__(self, bench):
        if bench not in self.logs:
            self.logs[bench] = bench_deck(self.folder, bench)
        return self.logs[bench]


def figure(log, name, source):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise BlockError(f"{source}: {len(found)} lines '{name} = value'")
    value = float(found[0])
    if not math.isfinite(value):
        raise BlockError(f"{source}: {name} = {found[0]}")
    return value


def numbers(text, source):
    try:
        values = [float(word) for word in text.split()]
    except ValueError:
        raise BlockError(f"{source}: unreadable line '{text}'") from None
    if not all(math.isfinite(value) for value in values):
        raise BlockError(f"{source}: '{text}'")
    return values


# --------------------------------------------------------------------------
# Amplifiers in their integrating loops
# --------------------------------------------------------------------------
def error_table(points):
    """Summing-node voltage that holds each output, e(v) = integral of dv / A(v).

    points are (differential output, small-signal gain) pairs of the sweep;
    the integral runs from zero output, so e(0) = 0 and the offset stays out.
    """
    points = sorted(points)
    outputs = [output for output, _ in points]
    if len(outputs) < 3 or any(high <= low for low, high in zip(outputs, outputs[1:])):
        raise BlockError(f"gain sweep of {len(points)} points does not rise")
    if any(gain <= 0 for _, gain in points):
        raise BlockError("gain sweep holds a gain that is not positive")
    cumulative = [0.0]
    for (v0, a0), (v1, a1) in zip(points, points[1:]):
        cumulative.append(cumulative[-1] + (v1 - v0) * (1 / a0 + 1 / a1) / 2)

    # zero output by interpolation between the two points around it
    index = max(i for i, v in enumerate(outputs) if v <= 0) if outputs[0] <= 0 else 0
    index = min(index, len(outputs) - 2)
    v0, v1 = outputs[index], outputs[index + 1]
    at_zero = cumulative[index] + (cumulative[index + 1] - cumulative[index]) * (0 - v0) / (v1 - v0)
    return tuple(outputs), tuple(value - at_zero for value in cumulative)


def rest_table(points):
    """Straight error table of the gain at rest, e(v) = v / A."""
    gain = gain_at_rest(points)
    if not gain > 0:
        raise BlockError(f"gain at rest {gain}")
    return (-1.0, 1.0), (-1.0 / gain, 1.0 / gain)


def gain_points(log, source, least=3):
    points = [tuple(numbers(text, source)) for text in re.findall(r"(?m)^point (.+)$", log)]
    if len(points) < least or any(len(point) != 2 for point in points):
        raise BlockError(f"{source}: {len(points)} gain points")
    return points


def gain_at_rest(points):
    return min(points, key=lambda point: abs(point[0]))[1]


def second_order_points(points):
    """The points of the second-order range, +-0.6 V per side, as the sweep first held."""
    return [point for point in points if abs(point[0]) <= SPAN2_V * 1.02]


def clip_level(log, source):
    """Differential output at which the amplifier clips, the larger of its two sides.

    The larger side is taken because a lower clip pulls an overloaded loop
    back sooner, so the model's recovery rests on the side that helps least.
    """
    found = {}
    for side, value in re.findall(r"(?m)^clip (\S+) (\S+)\s*$", log):
        if side not in ("1", "-1") or side in found:
            raise BlockError(f"{source}: clip line of side '{side}'")
        found[side] = numbers(value, source)[0]
    if sorted(found) != ["-1", "1"]:
        raise BlockError(f"{source}: {len(found)} of 2 clip lines")
    if not (found["1"] > 0 > found["-1"]):
        raise BlockError(f"{source}: clip levels {found['1']:g} and {found['-1']:g} V")
    return max(found["1"], -found["-1"])


def input_capacitance_f(log, source):
    found = re.findall(r"(?m)^input_ff (\S+)\s*$", log)
    if len(found) != 1:
        raise BlockError(f"{source}: {len(found)} lines 'input_ff value'")
    value = numbers(found[0], source)[0]
    if not value > 0:
        raise BlockError(f"{source}: input capacitance {value:g} fF")
    return value * 1e-15


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise BlockError(f"unreadable value '{text}'")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def net_wiring_f(netlist_text, cell, net):
    """Capacitors of a subcircuit from one net to any other, as the netlist gives them."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not body:
        raise BlockError(f"the netlist holds no subcircuit {cell}")
    total = 0.0
    for line in body[0].splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and net in (words[1].lower(), words[2].lower()):
            total += spice_value(words[3])
    return total


def ota2_input_f(log):
    """ota2's input node per side: the amplifier's gates and the wiring of both samplers."""
    _, netlist = environment()
    text = Path(netlist).read_text()
    return (input_capacitance_f(log, "ota2_transfer")
            + net_wiring_f(text, "sampler2", "sump") + net_wiring_f(text, "sampler3", "sump"))


def step_lines(log, source, prefix=""):
    """The steps with the decision high and low, and the settling of the
    last one, from a step deck, from the lines that start with prefix."""
    lead = f"{prefix} " if prefix else ""
    steps = re.findall(rf"(?m)^{lead}steps (.+)$", log)
    settle = re.findall(rf"(?m)^{lead}settle (.+)$", log)
    if len(steps) != 1 or len(settle) != 1:
        raise BlockError(f"{source}: {len(steps)} lines '{lead}steps ...' and "
                         f"{len(settle)} lines '{lead}settle ...'")
    values = numbers(steps[0], source)
    if len(values) != 2:
        raise BlockError(f"{source}: steps line '{steps[0]}'")
    first, second = values
    settle_values = numbers(settle[0].replace("phase", ""), source)
    if len(settle_values) != 2 or not 0 < settle_values[0] < settle_values[1]:
        raise BlockError(f"{source}: settle line '{settle[0]}'")
    return first, second, settle_values[0], settle_values[1]


def settling_error(settle_ns, phase_ns):
    """Fraction of a step left at the end of phi2.

    The step is taken to settle exponentially, so from the time it took to
    come within 0.05 % the fraction left after the whole phase follows as
    0.0005 ** (phase / settle).
    """
    return SETTLE_BAND ** (phase_ns / settle_ns)


def integrator(logs, amplifier, step_deck, sampled_v):
    """An integrator from its amplifier's gain sweep and its step deck.

    The step deck holds the sampled input at sampled_v and gives one phi2
    with the decision high (r u - rd D) and one with it low (r u + rd D),
    D being the reference.
    """
    points = gain_points(logs(f"{amplifier}_transfer"), f"{amplifier}_transfer")
    output_v, error_v = error_table(second_order_points(points))

    high, low, settle_ns, phase_ns = step_lines(logs(step_deck), step_deck)
    ratio = (high + low) / (2 * sampled_v)
    dac_ratio = (low - high) / (2 * REFERENCE_V)
    if not (ratio > 0 and dac_ratio > 0):
        raise BlockError(f"{step_deck}: steps {high:.5g} and {low:.5g} V do not fit an integrator")

    # the steps carry the closed loop's gain error, which the model adds itself
    correction = 1 + (1 + ratio) / gain_at_rest(points)
    return dict(input_ratio=ratio * correction, dac_ratio=dac_ratio * correction,
                output_v=output_v, error_v=error_v,
                settling_error=settling_error(settle_ns, phase_ns))


def int1_integrator(logs, parasitic_f):
    """int1: ota1's gain against output, sampler1's Cs1/Ci1 and settling."""
    return Integrator(parasitic_ratio=parasitic_f / CI1_F,
                      **integrator(logs, "ota1", "int1_step", INT1_STEP_V))


def int2_integrator(logs):
    """int2: ota2's gain against output, sampler2's Cs2/Ci2, Cd2/Ci2 and settling.

    The summing-node parasitic of int2 is left at zero: it enters only as
    (1 + rp)/A beside a leak that is already below 1e-4 per cycle.
    """
    return Integrator(**integrator(logs, "ota2", "int2_step", INT2_STEP_V))


# --------------------------------------------------------------------------
# Third-order mode
# --------------------------------------------------------------------------
def wide_amplifier(logs, amplifier):
    """Error table over the whole sweep (+-0.8 V per side) and the clip level.

    The points of the clip search that lie inside the clip level extend the
    table, so that the gain falls towards the clip as the deck found it.
    """
    source = f"{amplifier}_transfer"
    log = logs(source)
    points = gain_points(log, source)
    clip_v = clip_level(log, source)
    beyond = [tuple(numbers(text, source)) for text in re.findall(r"(?m)^clip_point (.+)$", log)]
    if any(len(point) != 2 for point in beyond):
        raise BlockError(f"{source}: garbled clip_point line")
    outputs = {output for output, _ in points}
    table = points + [point for point in beyond if abs(point[0]) < clip_v and point[0] not in outputs]
    output_v, error_v = error_table(table)
    return points, dict(output_v=output_v, error_v=error_v, clip_v=clip_v)


def shared_ratios(log, prefix, points):
    """Ratio and settling of an integrator whose sampling capacitor is also its DAC.

    Input and DAC charge pass through the same capacitor, so the two ratios
    are one, taken from the DAC step (rd D on either side of r u) and
    corrected for the closed loop's gain error as in integrator().
    """
    high, low, settle_ns, phase_ns = step_lines(log, STEP3_DECK, prefix)
    ratio = (low - high) / (2 * REFERENCE_V)
    if not ratio > 0:
        raise BlockError(f"{STEP3_DECK}: {prefix} steps {high:.5g} and {low:.5g} V do not fit an integrator")
    ratio *= 1 + (1 + ratio) / gain_at_rest(points)
    return dict(input_ratio=ratio, dac_ratio=ratio,
                settling_error=settling_error(settle_ns, phase_ns))


def third_order_integrators(logs, parasitic_f):
    """int1, int2 and int3 of the third-order mode.

    int1 is the second-order int1 with ota1's gain over the wider swing and
    its clip.  int2 and int3 share ota2, whose input capacitance carries
    each one's summing-node voltage into the other.
    """
    ota1_points, ota1 = wide_amplifier(logs, "ota1")
    ota2_points, ota2 = wide_amplifier(logs, "ota2")
    int1 = replace(int1_integrator(logs, parasitic_f), **ota1)

    step_log = logs(STEP3_DECK)
    input_f = ota2_input_f(logs("ota2_transfer"))
    int2 = Integrator(memory_ratio=input_f / CI2_F, **ota2, **shared_ratios(step_log, "int2", ota2_points))
    int3 = Integrator(memory_ratio=input_f / CI3_F, **ota2, **shared_ratios(step_log, "int3", ota2_points))
    return int1, int2, int3


# --------------------------------------------------------------------------
# Noise, comparator and trim
# --------------------------------------------------------------------------
def noise(folder):
    """Input-referred noise of the noise bench in band and the summing-node Cp."""
    log = bench_deck(folder, "noise")
    return {"input_uvrms": figure(log, "input_uvrms", "noise"),
            "cp_ff": figure(log, "cp_ff", "noise")}


def comparator_offset_v(folder):
    log = bench_deck(folder, "comparator_offset")
    return figure(log, "offset_mv", "comparator_offset") * 1e-3


# --------------------------------------------------------------------------
# Decks of the trim offsets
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

* sampler2 in the second-order mode: p2s as p1, p2i high, p3i and p3s low
xr_ph_hi s_hi ph_hi 0 rppd w=10u l=1.65u
xr_ph_lo s_lo ph_lo 0 rppd w=10u l=1.65u

* --------------------------------------------------------------------------
* First integrator, trim, bias and sampler2 as load
* --------------------------------------------------------------------------
xbias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda 0 bias
vib2  vdda ib_ota2 0
xtrim c0 c1 c2 c3 c4 c5 trimp trimn ib_trim vrefp vrefn vdda 0 trimdac
xint1 vinp vinn vrefp vrefn vcm o1p o1n trimp trimn ib_ota1 ib_nr
+ p1 p1_b p1i p1i_b p1s p1s_b p1b p1b_b pr pr_b ps ps_b pz pz_b
+ p2 p2_b p2p p2p_b p2n p2n_b pch pch_b vdda 0 int1
xload o1p o1n vrefp vrefn vcm sum2p sum2n int2p int2n ph_lo ph_hi p1 p1_b p1b p1b_b
+ p2 p2_b p2p p2p_b p2n p2n_b p1 p1_b ph_hi ph_lo ph_lo ph_hi ph_lo ph_hi
+ vdda 0 sampler2
xr_sum2p sum2p vcm 0 rppd w=10u l=1.65u
xr_sum2n sum2n vcm 0 rppd w=10u l=1.65u
xr_int2p int2p vcm 0 rppd w=10u l=1.65u
xr_int2n int2n vcm 0 rppd w=10u l=1.65u

.ic v(xint1.sump)=1.5 v(xint1.sumn)=1.5 v(o1p)=1.5 v(o1n)=1.5
.options method=gear reltol=1e-4 cshunt=1e-14 klu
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
# Trim offsets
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


def sampled_offset(folder, code):
    """Input that gives the same drift of int1 over two cycles, in mV."""
    period = 3.90625e-6
    early, late = 0.5e-6 + 2 * period - 5e-9, 0.5e-6 + 4 * period - 5e-9
    header, netlist = environment()
    deck = INJECTION.format(header=header, netlist=netlist, root=ROOT, code=code, code_resistors=code_resistors(code),
                            phase_resistors=phase_resistors(),
                            end=f"{late + 5e-9:.6g}", early=f"{early:.6g}", late=f"{late:.6g}")
    log = simulate(folder, f"injection_code{code}", deck)
    drift = re.findall(r"(?m)^drift (\S+)\s*$", log)
    if len(drift) != 1 or re.search(r"(?im)^.*meas.*failed", log):
        raise BlockError(f"injection_code{code}: no drift measured")
    return float(drift[0]) / (2 * CS1_OVER_CI1)


def offsets_of(log_text):
    found = {int(code): float(value) for code, value in
             re.findall(r"^code (\d+) offset (\S+)\s*$", log_text, re.M)}
    if sorted(found) != list(range(CODES)):
        raise BlockError(f"offset: offsets found at {len(found)} of {CODES} codes")
    return [found[code] for code in range(CODES)]


def input_offsets_v(offsets_mv, sampled_mv):
    """Input offset that the loop sees at each code, in volts.

    It is the DC offset of the code plus the switches' charge injection,
    which the sampled offset gives at midscale and which is taken as the
    same at every code.
    """
    injection = sampled_mv - offsets_mv[MIDSCALE]
    return tuple((offset + injection) * 1e-3 for offset in offsets_mv)


def trim_offsets_mv(folder, vdd):
    """DC input-referred offset of ota1 with trimdac at each of the 64 codes, in mV."""
    header, netlist = environment()
    deck = DECK.format(header=header, netlist=netlist,
                       code_sources=code_sources(), capacitors=capacitor_lines(),
                       set_code_mid=set_code(MIDSCALE, vdd), sweep=sweep(vdd))
    return offsets_of(simulate(folder, "offset", deck))


# --------------------------------------------------------------------------
# Whole parameter set
# --------------------------------------------------------------------------
def loop_parameters(folder, input_offset_v=None, order=2):
    """Model parameters of one loop at the caller's corner from the short decks above."""
    return mode_parameters(folder, input_offset_v, orders=(order,))[order]


def mode_parameters(folder, input_offset_v=None, orders=(2, 3), logs=None):
    """Model parameters of each loop order, every deck run once (also across
    calls that share logs)."""
    folder = Path(folder)
    logs = logs if logs is not None else DeckLogs(folder)
    terms = noise(folder)
    offsets = tuple(input_offset_v) if input_offset_v is not None else (0.0,) * CODES
    common = dict(noise_v=noise_volts(terms), comparator_offset_v=comparator_offset_v(folder),
                  input_offset_v=offsets)
    parasitic_f = terms["cp_ff"] * 1e-15

    parameters = {}
    for order in orders:
        if order == 2:
            parameters[2] = LoopParameters(int1=int1_integrator(logs, parasitic_f),
                                           int2=int2_integrator(logs), **common)
        elif order == 3:
            int1, int2, int3 = third_order_integrators(logs, parasitic_f)
            parameters[3] = LoopParameters(int1=int1, int2=int2, int3=int3, order=3, **common)
        else:
            raise BlockError(f"order {order} is neither 2 nor 3")
    return parameters


def noise_volts(terms):
    """White input noise per cycle of the same in-band power (1/OSR of it)."""
    return terms["input_uvrms"] * 1e-6 * math.sqrt(OSR)


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load_parameters(path):
    data = json.loads(Path(path).read_text())
    integrators = {}
    for name in ("int1", "int2", "int3"):
        fields = data.pop(name, None)
        if fields is None and name == "int3":
            continue
        fields = {key: value for key, value in fields.items() if key != "balance_v"}
        integrators[name] = Integrator(**fields)
    return LoopParameters(**integrators, **data)


def search_parameters(folder):
    """Loop parameters for the trim search, offsets left to the caller.

    The search needs the sample's noise and the amplifiers' gain at rest.
    The capacitor ratios stay those of the plan, and the comparator offset
    and the gain against output are left out, because none of them moves
    the DC density of the loop and so the input offset that the search
    nulls. This keeps a mismatch sample under a CPU minute.
    """
    terms = noise(folder)
    ideal = ideal_parameters()
    integrators = []
    for amplifier, plan in (("ota1", ideal.int1), ("ota2", ideal.int2)):
        points = gain_points(bench_deck(folder, f"{amplifier}_transfer", rest_only=True),
                             f"{amplifier}_transfer", least=1)
        output_v, error_v = rest_table(points)
        integrators.append(replace(plan, output_v=output_v, error_v=error_v))
    return replace(ideal, int1=integrators[0], int2=integrators[1], noise_v=noise_volts(terms))
