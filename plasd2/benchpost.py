# ==========================================================================
# benchpost.py - figures computed after a transistor run
# ==========================================================================
"""Figures that the whole-circuit decks leave to Python.

Run as ``python3 -m plasd2.benchpost BENCH`` from the project root, with
SIGNOFF_DIR pointing at the run folder (and SIGNOFF_XIN for mod_dc and
mod_dc3).  Every figure is printed as ``name = value``; a missing or garbled
file exits non-zero so that the run gives no figure.

mod_dc and mod_dc3 (mod_dc's deck with order high) then run the model at
the same corner on the same input and window and print density_delta.  The
transistor figures are printed and flushed first, so that a failed block
deck of the model loses density_delta alone.
"""

import os
import re
import sys
from dataclasses import replace
from pathlib import Path

from plasd2 import blocks
from plasd2.bitstream import (FULL_SCALE_V, BitstreamError, decide, density, ideal_density,
                              read_samples, triangular_density)
from plasd2.model import MIDSCALE, ideal_parameters, run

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
def settle_cycles():
    """The deck's settle parameter is 32 unless a run sets it."""
    return int(float(os.environ.get("SIGNOFF_SETTLE", "32")))


def mod_dc(folder, xin):
    bits = bits_of(folder / "bits.txt")
    measured = density(bits)
    cpu = cpu_seconds((folder / "run.log").read_text(errors="replace"))
    return {
        "bits": len(bits),
        "density": measured,
        "density_error": abs(measured - ideal_density(xin)),
        "cpu_s": cpu,
        "cpu_per_cycle_s": cpu / (settle_cycles() + len(bits)),
    }


def ideal_loop_density(xin, settle, counted, order=2):
    """Ones density of the ideal loop over the counted cycles, from zero state."""
    bits = run(ideal_parameters(order=order), [xin * FULL_SCALE_V] * (settle + counted)).bits[settle:]
    return density(bits.tolist())


def mod_dc3(folder, xin):
    """The third-order run, judged against the ideal third-order loop over
    the same cycles, since 64 cycles hold a few decisions of quantization
    error at any input."""
    order = os.environ.get("SIGNOFF_ORDER")
    if order is not None and float(order) != 1:
        raise ValueError(f"mod_dc3 ran with order = {order}, not 1")
    bits = bits_of(folder / "bits.txt")
    measured = density(bits)
    ideal = ideal_loop_density(xin, settle_cycles(), len(bits), order=3)
    cpu = cpu_seconds((folder / "run.log").read_text(errors="replace"))
    return {
        "bits": len(bits),
        "density": measured,
        "ideal_density": ideal,
        "density_error": abs(measured - ideal),
        "cpu_s": cpu,
        "cpu_per_cycle_s": cpu / (settle_cycles() + len(bits)),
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


def model_density(folder, xin, settle, counted, order=2):
    """Ones density of the model over the mod_dc window, from zero state.

    The model runs without noise, because ngspice's devices are silent in
    transient and the transistors' run has none.
    """
    offsets = blocks.trim_offsets_mv(folder, float(os.environ["SIGNOFF_VDD"]))
    sampled = blocks.sampled_offset(folder, MIDSCALE)
    parameters = replace(blocks.loop_parameters(folder, order=order), noise_v=0.0,
                         input_offset_v=blocks.input_offsets_v(offsets, sampled))
    blocks.save_parameters(parameters, folder / ("parameters.json" if order == 2 else "parameters_order3.json"))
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


def mod_dc_agreement(folder, xin, figures, order=2):
    os.environ["SIGNOFF_HEADER"] = str(corner_header(folder))
    modelled = model_density(folder, xin, settle_cycles(), int(figures["bits"]), order)
    measured = figures["density"]
    return {"model_density": modelled, "density_delta": abs(modelled - measured)}


BENCHES = ("mod_dc", "mod_dc3", "cal_polarity")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m plasd2.benchpost {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "mod_dc":
            xin = float(os.environ["SIGNOFF_XIN"])
            figures = mod_dc(folder, xin)
        elif argv[1] == "mod_dc3":
            xin = float(os.environ["SIGNOFF_XIN"])
            figures = mod_dc3(folder, xin)
        else:
            figures = cal_polarity(folder)
    except (BitstreamError, OSError, KeyError, ValueError) as error:
        print(f"benchpost {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    if argv[1] in ("mod_dc", "mod_dc3"):
        try:
            agreement = mod_dc_agreement(folder, xin, figures, order=3 if argv[1] == "mod_dc3" else 2)
        except (blocks.BlockError, OSError, KeyError, ValueError) as error:
            print(f"benchpost {argv[1]}: model: {error}", file=sys.stderr)
            return 0
        for name, value in agreement.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
