#!/usr/bin/env python3
# ==========================================================================
# plots.py - datasheet plots from bench and model records
# ==========================================================================
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plasd2 import blocks
from plasd2.bitstream import BitstreamError, ideal_density
from plasd2.model import ModelError, coherent_frequency, run
from plasd2.search import (COUNTED_CYCLES, IGNORED_CYCLES, SETTLE_CYCLES, TOTAL_CYCLES,
                           WINDOW_CYCLES, CalibrationError, calibrate_model)
from plasd2.spectrum import BAND_HZ, CLOCK_HZ, SpectrumError, read_bits, sndr_db, spectrum_dbfs

# --------------------------------------------------------------------------
# Figure constants
# --------------------------------------------------------------------------
WIDTH_IN       = 8.0
HEIGHT_IN      = 5.0
DPI            = 100
TONE_HZ        = 250.0
DENSITY_SETTLE = 32
DENSITY_COUNT  = 128
DENSITY_LIMIT  = 0.03
NOISE_LIMIT_UV = 20.0
SAMPLED_TERMS  = ("sampling_uv", "integration_uv", "ota1_thermal_uv", "nramp_uv")
LOOP_REF_HZ    = 1e6
LOOP_BAND_DB   = 0.5
LOOP_BAND_DEG  = 3.0


class PlotError(RuntimeError):
    """Input that is missing, garbled or does not agree with its own log."""


# --------------------------------------------------------------------------
# Input files
# --------------------------------------------------------------------------
def find_file(place, name):
    """name in the folder place, or the only file of that name below it."""
    place = Path(place)
    if place.is_file():
        return place
    if not place.is_dir():
        raise PlotError(f"{place}: no such file or folder")
    if (place / name).is_file():
        return place / name
    found = sorted(place.rglob(name))
    if len(found) != 1:
        raise PlotError(f"{place}: {len(found)} files named {name}, expected exactly one")
    return found[0]


def log_figures(path):
    """Lines 'name = value' of a bench log."""
    figures = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)\s*$", Path(path).read_text()):
        try:
            figures[name] = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} = {text} is not a number") from None
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise PlotError(f"{source}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def wrdata_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise PlotError(f"{path}: no 'frequency' header")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise PlotError(f"{path}: a row is not numeric") from None
    if len(rows) < 10 or any(len(row) != columns for row in rows):
        raise PlotError(f"{path}: {len(rows)} rows, each must hold {columns} numbers")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: values not finite or frequencies not rising")
    return table


def parameters_of(place):
    path = find_file(place, "parameters.json")
    try:
        return path, blocks.load_parameters(path)
    except (ValueError, TypeError, KeyError, AttributeError, ModelError) as error:
        raise PlotError(f"{path}: {error}") from None


# --------------------------------------------------------------------------
# Figure
# --------------------------------------------------------------------------
def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                             squeeze=False)
    return fig, list(axes[:, 0])


def save(fig, args, title, source):
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, f"plots.py {args.command}: {args.run or source}", fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.png, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {args.png}")


# --------------------------------------------------------------------------
# Spectrum at -3 dBFS
# --------------------------------------------------------------------------
MODE_NAMES = {2: "second-order mode", 3: "third-order mode"}
BITS_FILES = {2: "bits.txt", 3: "bits_order3.txt"}


def plot_spectrum(args):
    path = find_file(args.input, BITS_FILES[args.order])
    bits = read_bits(path)
    tone_hz = coherent_frequency(TONE_HZ, bits.size)
    sndr = sndr_db(bits, tone_hz)
    frequencies, levels = spectrum_dbfs(bits)

    fig, (axis,) = figure()
    axis.semilogx(frequencies[1:], levels[1:], lw=0.5, color="C0")
    axis.axvspan(frequencies[1], BAND_HZ, color="C2", alpha=0.12, lw=0)
    axis.axvline(BAND_HZ, color="C2", lw=0.8)
    axis.text(BAND_HZ * 1.1, -20, "band edge 1 kHz", color="C2", fontsize=8)
    axis.text(frequencies[2], -15, f"SNDR {sndr:.1f} dB in 1 kHz\n{bits.size} samples",
              fontsize=9, va="top")
    axis.set_xlim(frequencies[1], CLOCK_HZ / 2)
    axis.set_ylim(-180, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBFS)")
    axis.grid(True, which="both", lw=0.3)
    save(fig, args, f"Bit-stream spectrum, {tone_hz:.0f} Hz at -3 dBFS, {MODE_NAMES[args.order]} (model)",
         str(path))


# --------------------------------------------------------------------------
# SNDR against amplitude
# --------------------------------------------------------------------------
def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    names = ("amplitude_dbfs", "sndr_db", "ideal_sndr_db", "sndr_order3_db", "ideal_sndr_order3_db")
    try:
        table = np.array([[float(row[name]) for name in names] for row in rows])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: rows must hold {', '.join(names)} as numbers") from None
    if len(table) < 5 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: {len(table)} rows, amplitudes must rise and values be finite")
    return table


def zero_crossing(amplitudes, values):
    """Amplitude where SNDR first reaches 0 dB, by interpolation."""
    for index in range(len(values) - 1):
        if values[index] < 0 <= values[index + 1]:
            a0, a1 = amplitudes[index], amplitudes[index + 1]
            return a0 + (a1 - a0) * -values[index] / (values[index + 1] - values[index])
    return None


def plot_sweep(args):
    table = read_sweep(args.input)
    amplitudes, modelled, ideal, modelled3, ideal3 = table.T

    fig, (axis,) = figure()
    axis.plot(amplitudes, ideal, color="C0", lw=0.7, ls=":", label="ideal second-order loop")
    axis.plot(amplitudes, ideal3, color="C1", lw=0.7, ls=":", label="ideal third-order loop")
    axis.plot(amplitudes, modelled, color="C0", lw=1.3, marker=".", ms=3,
              label="second-order mode, model with block parameters")
    axis.plot(amplitudes, modelled3, color="C1", lw=1.3, marker=".", ms=3,
              label="third-order mode, model with block parameters")
    axis.plot(-3, 78, "v", color="C3", ms=6)
    axis.annotate("78 dB at -3 dBFS (specification)", xy=(-3, 78), xytext=(-140, -100),
                  textcoords="offset points", color="C3", fontsize=8,
                  arrowprops={"arrowstyle": "->", "color": "C3", "lw": 0.8})
    axis.set_ylim(bottom=min(0, modelled.min(), modelled3.min()) - 5, top=110)

    lines = []
    for name, values in (("second-order", modelled), ("third-order", modelled3)):
        peak = int(np.argmax(values))
        text = f"{name}: peak {values[peak]:.1f} dB at {amplitudes[peak]:.0f} dBFS"
        crossing = zero_crossing(amplitudes, values)
        if crossing is not None:
            text += f", dynamic range {-crossing:.1f} dB"
        lines.append(text)
    axis.text(amplitudes[0] + 1, 95, "\n".join(lines), fontsize=9)
    axis.set_xlim(amplitudes[0], amplitudes[-1])
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 1 kHz (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(loc="lower right", fontsize=8)
    save(fig, args, "SNDR against input amplitude, 250 Hz tone (model)",
         str(args.input))


# --------------------------------------------------------------------------
# Ones density against DC input
# --------------------------------------------------------------------------
def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    points = []
    for row in rows:
        try:
            xin, density = float(row["xin"]), float(row["density"])
            ones, cycles = int(row["ones"]), int(row["cycles"])
            bench, run_name = row["bench"].strip(), row["run"].strip()
        except (KeyError, TypeError, ValueError, AttributeError):
            raise PlotError(f"{path}: a row lacks xin, density, ones, cycles, bench or run") from None
        if not (-1 <= xin <= 1) or cycles <= 0 or abs(ones / cycles - density) > 1e-4 \
                or not bench or not run_name:
            raise PlotError(f"{path}: row at xin = {xin} does not hold together")
        points.append((xin, density, bench))
    if not points:
        raise PlotError(f"{path}: no points")
    return points


def model_density(parameters, xin):
    bits = run(parameters, np.full(DENSITY_SETTLE + DENSITY_COUNT, float(xin))).bits
    return bits[DENSITY_SETTLE:].mean()


def plot_density(args):
    points = read_points(args.points)
    path, parameters = parameters_of(args.parameters)
    inputs = np.round(np.arange(-1.0, 1.0001, 0.01), 2)
    modelled = np.array([model_density(parameters, xin) for xin in inputs])
    ideal = ideal_density(inputs)

    fig, (top, bottom) = figure(2)
    top.plot(inputs, ideal, color="0.55", lw=1, label="ideal, 0.5 + 0.4 xin")
    top.step(inputs, modelled, where="mid", color="C0", lw=1, label="model, 128 cycles after 32")
    bottom.step(inputs, modelled - ideal, where="mid", color="C0", lw=1)
    for bench, marker in (("mod_dc", "o"), ("mod_fullscale", "s")):
        chosen = [(xin, density) for xin, density, name in points if name == bench]
        if chosen:
            xs, ys = np.array(chosen).T
            label = f"transistors, {bench}"
            top.plot(xs, ys, marker, color="C3", ms=6, mfc="none", label=label)
            bottom.plot(xs, ys - ideal_density(xs), marker, color="C3", ms=6, mfc="none")
    other = [(xin, density) for xin, density, name in points if name not in ("mod_dc", "mod_fullscale")]
    if other:
        xs, ys = np.array(other).T
        top.plot(xs, ys, "^", color="C1", ms=6, mfc="none", label="transistors, other")
        bottom.plot(xs, ys - ideal_density(xs), "^", color="C1", ms=6, mfc="none")

    for limit in (-DENSITY_LIMIT, DENSITY_LIMIT):
        bottom.axhline(limit, color="C3", lw=0.8, ls="--")
    bottom.text(-0.1, DENSITY_LIMIT + 0.006, "density rows at +-0.3 (specification)",
                color="C3", fontsize=7, ha="center")
    top.set_ylabel("ones density")
    top.set_ylim(0, 1)
    top.legend(loc="upper left", fontsize=8)
    bottom.set_ylabel("less ideal")
    bottom.set_ylim(-0.06, 0.06)
    bottom.set_xlabel("DC input (fraction of full scale)")
    bottom.set_xlim(-1, 1)
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    save(fig, args, "Ones density against DC input (model and transistors, tt)",
         f"{path}, {args.points}")


# --------------------------------------------------------------------------
# Calibration record of one seed
# --------------------------------------------------------------------------
def run_seed(folder):
    """Mismatch seed of a calibration run, from the .option line of its header."""
    header = folder / "header.spice"
    found = re.findall(r"(?m)^\.option seed=(\d+)\s*$", header.read_text()) if header.is_file() else []
    if len(found) != 1:
        raise PlotError(f"{folder}: no seed in header.spice, give --seed")
    return int(found[0])


def plot_calibration(args):
    path, parameters = parameters_of(args.input)
    seed = args.seed if args.seed is not None else run_seed(path.parent)
    result = calibrate_model(parameters, seed)
    record = result.record

    # A run folder's own bits must come out again, or the seed is not the run's.
    bits_path = path.parent / "calibration_bits.txt"
    if bits_path.is_file():
        kept = read_bits(bits_path)
        if kept.size != TOTAL_CYCLES or not np.array_equal(kept, record.bits):
            raise PlotError(f"{bits_path}: the bench's bits differ from the search with seed {seed}")

    cycles = np.arange(TOTAL_CYCLES)
    fig, (top, bottom) = figure(2)
    top.step(cycles, record.codes, where="post", color="C0", lw=1)
    for window, (code, total) in enumerate(record.windows):
        start = SETTLE_CYCLES + window * WINDOW_CYCLES
        top.text(start + WINDOW_CYCLES / 2, code + 2.5, str(code), ha="center", fontsize=8)
        bottom.axvspan(start, start + IGNORED_CYCLES, color="0.85", lw=0)
        bottom.plot(start + WINDOW_CYCLES - 1, total, "o", color="C1" if total > 0 else "C2", ms=4)
    top.set_ylabel("trim code")
    top.set_ylim(0, 68)
    top.set_yticks([0, 16, 32, 48, 63])
    bottom.plot(cycles, record.sums, color="C0", lw=0.4)
    bottom.axhline(0, color="0.3", lw=0.6)
    bottom.set_ylabel("weighted sum")
    bottom.set_xlabel(f"cycle (search of {TOTAL_CYCLES} cycles, {COUNTED_CYCLES} counted a window)")
    bottom.set_xlim(0, TOTAL_CYCLES)
    bottom.ticklabel_format(axis="y", style="sci", scilimits=(0, 0))
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    residual_mv = result.residual_offset_v * 1e3
    top.text(TOTAL_CYCLES * 0.99, 5, f"final code {record.code}, residual offset {residual_mv:+.3f} mV",
             ha="right", fontsize=9)
    save(fig, args, f"Start-up trim search, seed {seed} (model)",
         str(path))


# --------------------------------------------------------------------------
# ota1 loop gain
# --------------------------------------------------------------------------
def crossing(frequencies, magnitude_db):
    """First frequency where the loop gain falls through 0 dB."""
    for index in range(len(magnitude_db) - 1):
        if magnitude_db[index] >= 0 > magnitude_db[index + 1]:
            f0, f1 = np.log10(frequencies[index:index + 2])
            m0, m1 = magnitude_db[index:index + 2]
            return 10 ** (f0 + (f1 - f0) * m0 / (m0 - m1))
    raise PlotError("the loop gain never falls through 0 dB")


def loop_band(frequencies, magnitude_db, phase, gain_db, gain_phase):
    """Lowest frequency from which loop gain over OTA gain stays flat up to LOOP_REF_HZ."""
    if not frequencies[0] <= LOOP_REF_HZ <= frequencies[-1]:
        raise PlotError(f"the sweep does not hold {LOOP_REF_HZ:g} Hz")
    ratio_db = magnitude_db - gain_db
    ratio_phase = phase - gain_phase
    log_f = np.log10(frequencies)
    ref_db = np.interp(np.log10(LOOP_REF_HZ), log_f, ratio_db)
    ref_phase = np.interp(np.log10(LOOP_REF_HZ), log_f, ratio_phase)
    off = ((np.abs(ratio_db - ref_db) > LOOP_BAND_DB) | (np.abs(ratio_phase - ref_phase) > LOOP_BAND_DEG)) \
        & (frequencies <= LOOP_REF_HZ)
    if not off.any():
        return frequencies[0]
    return frequencies[np.nonzero(off)[0][-1] + 1]


def plot_loop(args):
    path = find_file(args.input, "loop_gain.txt")
    table = wrdata_table(path, 5)
    frequencies, magnitude_db, phase, gain_db, gain_phase = table.T
    band_hz = loop_band(frequencies, magnitude_db, phase, gain_db, gain_phase)
    unity_hz = crossing(frequencies, magnitude_db)
    margin = 180 + np.interp(np.log10(unity_hz), np.log10(frequencies), phase)

    # the plot must tell the same margin and band as the bench
    log = find_file(path.parent, "run.log")
    bench_margin, bench_unity, bench_band = need(log_figures(log),
                                                 ("phase_margin_deg", "unity_mhz", "loop_band_khz"), log)
    if abs(margin - bench_margin) > 0.5 or abs(unity_hz / 1e6 / bench_unity - 1) > 0.02:
        raise PlotError(f"{path}: {margin:.2f} deg at {unity_hz / 1e6:.3f} MHz, but the bench "
                        f"printed {bench_margin:.2f} deg at {bench_unity:.3f} MHz")
    if abs(band_hz / 1e3 / bench_band - 1) > 0.01:
        raise PlotError(f"{path}: band from {band_hz / 1e3:.3g} kHz, but the bench printed "
                        f"{bench_band:.3g} kHz")
    if band_hz >= unity_hz:
        raise PlotError(f"{path}: band from {band_hz / 1e3:.3g} kHz starts above unity gain")

    # the bench's own figures are printed, so the plot and the report read alike
    unity_hz, margin = bench_unity * 1e6, bench_margin
    shown = frequencies >= band_hz
    fig, (top, bottom) = figure(2)
    top.semilogx(frequencies[shown], magnitude_db[shown], color="C0", lw=1.2)
    top.axhline(0, color="0.3", lw=0.6)
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequencies[shown], phase[shown], color="C0", lw=1.2)
    bottom.axhline(-180, color="0.3", lw=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_yticks([-270, -225, -180, -135, -90])
    for axis in (top, bottom):
        axis.axvline(unity_hz, color="C3", lw=0.8, ls="--")
        axis.grid(True, which="both", lw=0.3)
    top.text(unity_hz * 1.15, 40, f"unity gain {unity_hz / 1e6:.2f} MHz", color="C3", fontsize=9)
    bottom.text(unity_hz * 1.15, -130, f"phase margin {margin:.1f} deg", color="C3", fontsize=9)
    top.text(band_hz * 1.1, -25, f"not shown below {band_hz / 1e3:.0f} kHz (ota1's own gate couplings)",
             fontsize=8, color="0.3")
    bottom.set_xlim(band_hz, frequencies[-1])
    save(fig, args, "ota1 differential loop gain in its phi2 loop, fast (ota1 extracted layout)",
         str(path))


# --------------------------------------------------------------------------
# Input-referred noise density
# --------------------------------------------------------------------------
def sampled_variance(log):
    """In-band power of the sampled terms, int2 bound and references, in uV^2."""
    text = Path(log).read_text()
    found = re.findall(r"(?m)^trimdac (\S+) uV, bias (\S+) uV, references (\S+) uV, "
                       r"int2 bound (\S+) uV\s*$", text)
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} lines of trimdac, bias, references and int2 terms")
    try:
        trim, bias, references, int2 = (float(value) for value in found[0])
    except ValueError:
        raise PlotError(f"{log}: a term of the trimdac line is not a number") from None
    figures = log_figures(log)
    sampled = need(figures, SAMPLED_TERMS, log)
    flicker, total = need(figures, ("ota1_flicker_uv", "input_uvrms"), log)
    return sum(value ** 2 for value in sampled) + references ** 2 + int2 ** 2, \
        flicker ** 2 + trim ** 2 + bias ** 2, total


def plot_noise(args):
    path = find_file(args.input, "noise_density.txt")
    frequencies, density = wrdata_table(path, 2).T
    log = find_file(path.parent, "run.log")
    sampled, continuous, total = sampled_variance(log)

    # The budget's continuous terms must equal the integral of the written density.
    density_uv = density * 1e6
    integrated = np.concatenate(([0.0], np.cumsum(np.diff(frequencies) *
                                                 (density_uv[1:] ** 2 + density_uv[:-1] ** 2) / 2)))
    if abs(integrated[-1] / continuous - 1) > 0.05:
        raise PlotError(f"{path}: integral {math.sqrt(integrated[-1]):.3f} uV against "
                        f"{math.sqrt(continuous):.3f} uV in the budget")

    # the sampled terms as a white density of the same in-band power
    floor_uv = math.sqrt(sampled / (frequencies[-1] - frequencies[0]))
    combined = np.sqrt(density_uv ** 2 + floor_uv ** 2)
    running = np.sqrt(integrated + sampled * (frequencies - frequencies[0])
                      / (frequencies[-1] - frequencies[0]))

    fig, (top, bottom) = figure(2)
    top.loglog(frequencies, density_uv * 1e3, color="C0", lw=1,
               label="ota1, trimdac, bias at the summing node x (1 + Cp/Cs1)")
    top.loglog(frequencies, np.full(frequencies.size, floor_uv * 1e3), color="C2", lw=1,
               label="sampled kT/C, ota1 thermal, nramp, int2, references (white)")
    top.loglog(frequencies, combined * 1e3, color="k", lw=1.4, label="total")
    top.set_ylabel("density (nV/sqrt(Hz))")
    top.set_ylim(min(density_uv.min(), floor_uv) * 1e3 / 1.5, combined.max() * 1e3 * 3)
    top.legend(loc="upper right", fontsize=7)
    bottom.semilogx(frequencies, running, color="k", lw=1.4)
    bottom.axhline(NOISE_LIMIT_UV, color="C3", lw=0.8, ls="--")
    bottom.text(frequencies[0] * 1.2, NOISE_LIMIT_UV + 0.8, "20 uV in 1 kHz (specification)",
                color="C3", fontsize=8)
    bottom.text(frequencies[0] * 1.2, 11, f"total {total:.2f} uVrms from 1 Hz to 1 kHz", fontsize=9)
    bottom.set_ylim(0, 25)
    bottom.set_ylabel("integrated (uVrms)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(frequencies[0], frequencies[-1])
    for axis in (top, bottom):
        axis.grid(True, which="both", lw=0.3)
    save(fig, args, "Input-referred noise, slow at 85 C (transistors, ota1 extracted)",
         str(path))


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots of plasd2.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, function, default_png, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.set_defaults(function=function)
        sub.add_argument("--png", default=str(ROOT / "doc" / default_png))
        sub.add_argument("--run", help="name of the run, printed under the plot")
        return sub

    sub = command("spectrum", plot_spectrum, "spectrum.png", "spectrum of an sndr run's bits.txt")
    sub.add_argument("input", help="sndr run folder or its bits file")
    sub.add_argument("--order", type=int, choices=(2, 3), default=2,
                     help="loop order, 3 for bits_order3.txt")
    sub = command("sweep", plot_sweep, "sndr_sweep.png", "SNDR against amplitude")
    sub.add_argument("input", help="CSV of scripts/sndr_sweep.py")
    sub = command("density", plot_density, "density.png", "ones density against DC input")
    sub.add_argument("points", help="CSV of transistor points")
    sub.add_argument("parameters", help="sndr run folder or its parameters.json")
    sub = command("calibration", plot_calibration, "calibration.png", "trim search of one seed")
    sub.add_argument("input", help="calibration run folder or a parameters.json")
    sub.add_argument("--seed", type=int, help="mismatch seed, read from header.spice if not given")
    sub = command("loop", plot_loop, "ota1_loop.png", "ota1 loop gain and phase")
    sub.add_argument("input", help="ota1_loop run folder or its loop_gain.txt")
    sub = command("noise", plot_noise, "noise.png", "input-referred noise density")
    sub.add_argument("input", help="noise run folder or its noise_density.txt")

    args = parser.parse_args()
    try:
        args.function(args)
    except (PlotError, BitstreamError, SpectrumError, ModelError, CalibrationError, OSError) as error:
        sys.exit(f"plots.py {args.command}: {error}")


if __name__ == "__main__":
    main()
