# ==========================================================================
# benchpost.py - figures computed after a transistor run
# ==========================================================================
"""Figures that the whole-circuit decks leave to Python.

Run as ``python3 -m plasd2.benchpost BENCH`` from the project root, with
SIGNOFF_DIR pointing at the run folder (and SIGNOFF_XIN for mod_dc).  Every
figure is printed as ``name = value``; a missing or garbled file exits
non-zero so that the run gives no figure.

mod_dc then runs the model at the same corner on the same input and window
and prints density_delta.  The transistor figures are printed and flushed
first, so that a failed block deck of the model loses density_delta alone.
"""

import os
import re
import sys
from dataclasses import replace
from pathlib import Path

from plasd2 import blocks
from plasd2.bitstream import (FULL_SCALE_V, BitstreamError, decide, density, ideal_density,
                              read_samples, triangular_density)
from plasd2.model import MIDSCALE, run

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def cpu_seconds(log_text):
    """Analysis CPU time that ngspice's rusage printed into the run log."""
    found = CPU_LINE.findall(log_text)
    if not found:
        raise BitstreamError("the run log has no analysis time")
    return float(found[-1])


def bits_of(path):
    supply, values = read_samples(path, "bs")
    return decide(supply, values)


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------
def mod_dc(folder, xin):
    bits = bits_of(folder / "bits.txt")
    measured = density(bits)
    return {
        "bits": len(bits),
        "density": measured,
        "density_error": abs(measured - ideal_density(xin)),
        "cpu_s": cpu_seconds((folder / "run.log").read_text(errors="replace")),
    }


def cal_polarity(folder):
    low = triangular_density(bits_of(folder / "bits_code0.txt"))
    high = triangular_density(bits_of(folder / "bits_code63.txt"))
    return {
        "density_code0": low,
        "density_code63": high,
        "short_error": max(abs(low - 0.5), abs(high - 0.5)),
        "trim_step": low - high,
        "cpu_s": cpu_seconds((folder / "run.log").read_text(errors="replace")),
    }


def model_density(folder, xin, settle, counted):
    """Ones density of the model over the mod_dc window, from zero state.

    The model runs without noise, because ngspice's devices are silent in
    transient and the transistors' run has none.
    """
    offsets = blocks.trim_offsets_mv(folder, float(os.environ["SIGNOFF_VDD"]))
    sampled = blocks.sampled_offset(folder, MIDSCALE)
    parameters = replace(blocks.loop_parameters(folder), noise_v=0.0,
                         input_offset_v=blocks.input_offsets_v(offsets, sampled))
    blocks.save_parameters(parameters, folder / "parameters.json")
    bits = run(parameters, [xin * FULL_SCALE_V] * (settle + counted)).bits[settle:]
    return density(bits.tolist())


def corner_header(folder):
    """The corner's models, temperature and parameters for the model's decks.

    signoff names header.spice in SIGNOFF_HEADER for a post step but writes
    that file only for command benches, so when it is missing the same lines
    are taken from the top of the deck that signoff wrote for the run.
    """
    named = Path(os.environ.get("SIGNOFF_HEADER", folder / "header.spice"))
    if named.exists():
        return named
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        lines.append(line)
    else:
        raise BitstreamError(f"{folder / 'run.sp'}: no '.include cells.spice' after the corner's lines")
    header = folder / "corner.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def mod_dc_agreement(folder, xin, figures):
    """The deck's settle parameter is 32 unless a run sets it."""
    os.environ["SIGNOFF_HEADER"] = str(corner_header(folder))
    settle = int(float(os.environ.get("SIGNOFF_SETTLE", "32")))
    modelled = model_density(folder, xin, settle, int(figures["bits"]))
    measured = figures["density"]
    return {"model_density": modelled, "density_delta": abs(modelled - measured)}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("mod_dc", "cal_polarity"):
        print("usage: python3 -m plasd2.benchpost mod_dc|cal_polarity", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "mod_dc":
            xin = float(os.environ["SIGNOFF_XIN"])
            figures = mod_dc(folder, xin)
        else:
            figures = cal_polarity(folder)
    except (BitstreamError, OSError, KeyError, ValueError) as error:
        print(f"benchpost {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    if argv[1] == "mod_dc":
        try:
            agreement = mod_dc_agreement(folder, xin, figures)
        except (blocks.BlockError, OSError, KeyError, ValueError) as error:
            print(f"benchpost mod_dc: model: {error}", file=sys.stderr)
            return 0
        for name, value in agreement.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
