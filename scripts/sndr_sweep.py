#!/usr/bin/env python3
# ==========================================================================
# sndr_sweep.py - model SNDR against input amplitude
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
    parameters, amplitude_dbfs = job
    frequency = coherent_frequency(TONE_HZ, SAMPLES)
    inputs = tone(amplitude_dbfs, frequency, SETTLE + SAMPLES)
    modelled = run(parameters, inputs, seed=SEED).bits[SETTLE:]
    ideal = run(ideal_parameters(), inputs, seed=SEED).bits[SETTLE:]
    return amplitude_dbfs, sndr_db(modelled, frequency), sndr_db(ideal, frequency)


def main():
    parser = argparse.ArgumentParser(description="Model SNDR against amplitude, ideal loop beside it.")
    parser.add_argument("parameters", help="parameters.json of an sndr run")
    parser.add_argument("--csv", default="build/records/sndr_sweep.csv")
    parser.add_argument("--lowest", type=float, default=-100.0, help="lowest amplitude in dBFS")
    parser.add_argument("--step", type=float, default=1.0, help="amplitude step in dB")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    try:
        parameters = blocks.load_parameters(args.parameters)
    except (OSError, ValueError, TypeError, KeyError, AttributeError, ModelError) as error:
        sys.exit(f"sndr_sweep: {args.parameters}: {error}")
    if not args.lowest < 0 < args.step:
        sys.exit("sndr_sweep: the lowest amplitude must be below 0 dBFS and the step positive")

    amplitudes = np.round(np.arange(args.lowest, 1e-9, args.step), 6)
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(point, [(parameters, float(level)) for level in amplitudes]))
    except (ModelError, SpectrumError) as error:
        sys.exit(f"sndr_sweep: {error}")

    path = Path(args.csv)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["amplitude_dbfs", "sndr_db", "ideal_sndr_db"])
        for amplitude, modelled, ideal in rows:
            writer.writerow([f"{amplitude:g}", f"{modelled:.3f}", f"{ideal:.3f}"])

    best = max(rows, key=lambda row: row[1])
    print(f"wrote {path}: {len(rows)} amplitudes from {amplitudes[0]:g} to {amplitudes[-1]:g} dBFS")
    print(f"peak_sndr_db = {best[1]:.3f} at {best[0]:g} dBFS")
    print(f"sndr_at_minus3_db = {dict((row[0], row[1]) for row in rows).get(-3.0, float('nan')):.3f}")


if __name__ == "__main__":
    main()
