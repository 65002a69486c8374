#!/usr/bin/env python3
# ==========================================================================
# sndr_budget.py - model SNDR with one impairment at a time
# ==========================================================================
import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.sndr import LEVEL_DBFS, SAMPLES, SEED, SETTLE, TONE_HZ
from plasd2 import blocks
from plasd2.bitstream import FULL_SCALE_V
from plasd2.model import CLOCK_HZ, ModelError, coherent_frequency, ideal_parameters, run, tone
from plasd2.spectrum import SpectrumError, sndr_db

# --------------------------------------------------------------------------
# Impairments
# --------------------------------------------------------------------------
RECORDS  = 32

# The in-band error of a single-bit loop moves by 3 to 4 dB with the start
# phase and with any change of its trajectory.  The dither row adds 1 uV per
# cycle (0.09 uV in band), far below the noise, to show that scatter alone.
DITHER_V = 1e-6

INTEGRATOR_FIELDS = {
    "gain":     ("output_v", "error_v", "parasitic_ratio"),
    "settling": ("settling_error",),
    "ratios":   ("input_ratio", "dac_ratio"),
}
LOOP_FIELDS = {
    "noise":             ("noise_v",),
    "comparator_offset": ("comparator_offset_v",),
    "input_offset":      ("input_offset_v",),
}
ROWS = ("ideal", "dither", "noise", "gain", "settling", "ratios", "comparator_offset", "input_offset",
        "all_but_noise", "model")


def impairment_sets(parameters):
    """Loop parameters of every row: the ideal loop with one impairment of the model, or all."""
    ideal = ideal_parameters()
    sets = {"ideal": ideal, "dither": replace(ideal, noise_v=DITHER_V)}
    for name, fields in LOOP_FIELDS.items():
        sets[name] = replace(ideal, **{field: getattr(parameters, field) for field in fields})
    for name, fields in INTEGRATOR_FIELDS.items():
        integrators = {}
        for side in ("int1", "int2"):
            model_side, ideal_side = getattr(parameters, side), getattr(ideal, side)
            integrators[side] = replace(ideal_side, **{field: getattr(model_side, field) for field in fields})
        sets[name] = replace(ideal, **integrators)
    sets["all_but_noise"] = replace(parameters, noise_v=0.0)
    sets["model"] = parameters
    return {name: sets[name] for name in ROWS}


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------
def record_inputs(samples, records):
    """The bench's tone and copies of it started later by up to half a period, one seed each.

    Record 0 is exactly the sndr bench's record.  A half-period shift turns the
    tone over, so the shifts cover every start phase of a symmetric loop.
    """
    frequency = coherent_frequency(TONE_HZ, samples)
    period = CLOCK_HZ / frequency
    shifts = [round(index * period / (2 * records)) for index in range(records)]
    return frequency, [(shift, SEED + index) for index, shift in enumerate(shifts)]


def record_sndr(job):
    parameters, samples, shift, seed = job
    frequency = coherent_frequency(TONE_HZ, samples)
    inputs = tone(LEVEL_DBFS, frequency, SETTLE + samples + shift)[shift:]
    return sndr_db(run(parameters, inputs, seed=seed).bits[SETTLE:], frequency)


def mean_sndr(values):
    """SNDR of the mean error power over records of the same signal."""
    return float(-10 * np.log10(np.mean(10 ** (-np.asarray(values) / 10))))


def error_uv(sndr):
    signal_rms = FULL_SCALE_V * 10 ** (LEVEL_DBFS / 20) / math.sqrt(2)
    return signal_rms / 10 ** (sndr / 20) * 1e6


def budget(corners, samples=SAMPLES, records=RECORDS, jobs=1):
    """Per corner and row: the bench record, the mean, lowest and highest over the records,
    and the mean with the model's noise added."""
    _, starts = record_inputs(samples, records)
    plans = {}
    for corner, parameters in corners:
        for row, alone in impairment_sets(parameters).items():
            noisy = replace(alone, noise_v=parameters.noise_v)
            plans[corner, row] = (alone, noisy)

    # identical runs (the model with its noise, for one) are made once
    jobs_of = {}
    for alone, noisy in plans.values():
        for item in (alone, noisy):
            for shift, seed in starts:
                jobs_of.setdefault((item, shift, seed), (item, samples, shift, seed))
    keys = list(jobs_of)
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            values = list(pool.map(record_sndr, [jobs_of[key] for key in keys], chunksize=4))
    else:
        values = [record_sndr(jobs_of[key]) for key in keys]
    result = dict(zip(keys, values))

    rows = []
    for (corner, row), (alone, noisy) in plans.items():
        alone_values = [result[alone, shift, seed] for shift, seed in starts]
        noisy_values = [result[noisy, shift, seed] for shift, seed in starts]
        rows.append(dict(corner=corner, row=row, record_db=alone_values[0],
                         mean_db=mean_sndr(alone_values), lowest_db=min(alone_values),
                         highest_db=max(alone_values), noisy_db=mean_sndr(noisy_values)))
    return rows


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------
def table(rows):
    """One line per corner and row, with differences from the ideal loop and from noise alone."""
    reference = {}
    for row in rows:
        reference.setdefault(row["corner"], {})[row["row"]] = row
    lines = ["| corner | impairment | record dB | vs ideal dB | mean dB | vs ideal dB | lowest dB "
             "| highest dB | error uV | with noise dB | vs noise dB |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        ideal = reference[row["corner"]]["ideal"]
        noise = reference[row["corner"]]["noise"]
        lines.append(
            f"| {row['corner']} | {row['row']} | {row['record_db']:.2f} "
            f"| {row['record_db'] - ideal['record_db']:+.2f} | {row['mean_db']:.2f} "
            f"| {row['mean_db'] - ideal['mean_db']:+.2f} | {row['lowest_db']:.2f} | {row['highest_db']:.2f} "
            f"| {error_uv(row['mean_db']):.1f} "
            f"| {row['noisy_db']:.2f} | {row['noisy_db'] - noise['noisy_db']:+.2f} |")
    return "\n".join(lines)


def parameters_path(argument):
    path = Path(argument)
    return path / "parameters.json" if path.is_dir() else path


def main():
    parser = argparse.ArgumentParser(description="Model SNDR of the sndr bench with each impairment alone.")
    parser.add_argument("runs", nargs="+", help="sndr run folders or their parameters.json, one per corner")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples per record after settling")
    parser.add_argument("--records", type=int, default=RECORDS, help="start phases and seeds in the mean")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.records < 1 or args.jobs < 1:
        sys.exit("sndr_budget: --records and --jobs must be at least 1")

    corners = []
    for argument in args.runs:
        path = parameters_path(argument)
        try:
            corners.append((path.parent.name, blocks.load_parameters(path)))
        except (OSError, ValueError, TypeError, KeyError, AttributeError, ModelError) as error:
            sys.exit(f"sndr_budget: {path}: {error}")
    names = [corner for corner, _ in corners]
    if len(set(names)) != len(names):
        sys.exit(f"sndr_budget: two runs of one corner in {', '.join(names)}")

    try:
        rows = budget(corners, args.samples, args.records, args.jobs)
    except (ModelError, SpectrumError) as error:
        sys.exit(f"sndr_budget: {error}")

    frequency, _ = record_inputs(args.samples, args.records)
    print(f"{TONE_HZ:g} Hz bin ({frequency:.3f} Hz) at {LEVEL_DBFS:g} dBFS, {args.samples} samples "
          f"after {SETTLE}, record 0 with seed {SEED}, mean over {args.records} records")
    print(table(rows))


if __name__ == "__main__":
    main()
