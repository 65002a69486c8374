#!/usr/bin/env python3
# ==========================================================================
# sndr_sweep.py - model SNDR against input amplitude in both modes
# ==========================================================================
import argparse
import csv
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plasd2 import blocks
from plasd2.model import ModelError, coherent_frequency, ideal_parameters, run, tone
from plasd2.spectrum import SpectrumError, sndr_db

# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------
SAMPLES  = 2 ** 16
SETTLE   = 1024
TONE_HZ  = 250.0
SEED     = 1


def point(job):
    """SNDR of the model and of the ideal loop in each mode at one amplitude."""
    second, third, amplitude_dbfs = job
    frequency = coherent_frequency(TONE_HZ, SAMPLES)
    inputs = tone(amplitude_dbfs, frequency, SETTLE + SAMPLES)
    values = [amplitude_dbfs]
    for parameters, order in ((second, 2), (third, 3)):
        modelled = run(parameters, inputs, seed=SEED).bits[SETTLE:]
        ideal = run(ideal_parameters(order=order), inputs, seed=SEED).bits[SETTLE:]
        values += [sndr_db(modelled, frequency), sndr_db(ideal, frequency)]
    return values


def parameters_of(path, order):
    try:
        parameters = blocks.load_parameters(path)
    except (OSError, ValueError, TypeError, KeyError, AttributeError, ModelError) as error:
        sys.exit(f"sndr_sweep: {path}: {error}")
    if parameters.order != order:
        sys.exit(f"sndr_sweep: {path} holds the loop of order {parameters.order}, not {order}")
    return parameters


def main():
    parser = argparse.ArgumentParser(description="Model SNDR against amplitude in both modes, ideal loops beside it.")
    parser.add_argument("parameters", help="parameters.json of an sndr run")
    parser.add_argument("--order3", help="parameters of the third-order mode, parameters_order3.json "
                                         "beside the first if not given")
    parser.add_argument("--csv", default="build/records/sndr_sweep.csv")
    parser.add_argument("--lowest", type=float, default=-100.0, help="lowest amplitude in dBFS")
    parser.add_argument("--step", type=float, default=1.0, help="amplitude step in dB")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    second = parameters_of(args.parameters, 2)
    third = parameters_of(args.order3 or Path(args.parameters).with_name("parameters_order3.json"), 3)
    if not args.lowest < 0 < args.step:
        sys.exit("sndr_sweep: the lowest amplitude must be below 0 dBFS and the step positive")

    amplitudes = np.round(np.arange(args.lowest, 1e-9, args.step), 6)
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(point, [(second, third, float(level)) for level in amplitudes]))
    except (ModelError, SpectrumError) as error:
        sys.exit(f"sndr_sweep: {error}")

    path = Path(args.csv)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["amplitude_dbfs", "sndr_db", "ideal_sndr_db", "sndr_order3_db", "ideal_sndr_order3_db"])
        for amplitude, *values in rows:
            writer.writerow([f"{amplitude:g}"] + [f"{value:.3f}" for value in values])

    print(f"wrote {path}: {len(rows)} amplitudes from {amplitudes[0]:g} to {amplitudes[-1]:g} dBFS")
    for column, suffix in ((1, ""), (3, "_order3")):
        best = max(rows, key=lambda row: row[column])
        at_minus3 = dict((row[0], row[column]) for row in rows).get(-3.0, float("nan"))
        print(f"peak_sndr{suffix}_db = {best[column]:.3f} at {best[0]:g} dBFS")
        print(f"sndr{suffix}_at_minus3_db = {at_minus3:.3f}")


if __name__ == "__main__":
    main()
