#!/usr/bin/env python3
# ==========================================================================
# dec_plots.py - datasheet plots of the decimator
# ==========================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plasd2.decimator import (FULL_SCALE_WORD, PASS_HZ, STOP_HZ, WORD_RATE_HZ, DecimatorError,
                              chain_response, figures, read_words)
from plasd2.model import ModelError, coherent_frequency
from plasd2.spectrum import SpectrumError, sndr_db, spectrum_dbfs

# --------------------------------------------------------------------------
# Figure constants
# --------------------------------------------------------------------------
WIDTH_IN     = 8.0
HEIGHT_IN    = 5.0
DPI          = 100
TONE_HZ      = 250.0
SINGLE_HZ    = 2000.0
RESPONSE_HZ  = 8000.0
POINTS       = 4001


class PlotError(RuntimeError):
    """Input that is missing or garbled."""


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, squeeze=False)
    return fig, list(axes[:, 0])


def save(fig, args, title, source):
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, f"dec_plots.py {args.command}: {args.run or source}", fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.png, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {args.png}")


def edges(axis, top):
    for frequency, name in ((PASS_HZ, "1 kHz"), (STOP_HZ, "1.5 kHz")):
        axis.axvline(frequency, color="C2", lw=0.8)
        axis.text(frequency + 40, top, name, color="C2", fontsize=8, va="top")


# --------------------------------------------------------------------------
# Response from the coefficients
# --------------------------------------------------------------------------
def plot_response(args):
    chain = figures()
    frequencies = np.linspace(0, RESPONSE_HZ, POINTS)
    levels = 20 * np.log10(np.maximum(chain_response(frequencies), 1e-12))
    passband = np.linspace(0, PASS_HZ, POINTS)
    ripple = 20 * np.log10(chain_response(passband))

    fig, (top, bottom) = figure(2)
    top.plot(frequencies, levels, color="C0", lw=1)
    top.axhline(-chain["stopband_db"], color="C3", lw=0.8, ls="--")
    edges(top, 0)
    top.text(4300, -chain["stopband_db"] + 3,
             f"stopband {chain['stopband_db']:.1f} dB from 1.5 to 4 kHz\n"
             f"alias rejection {chain['alias_rejection_db']:.1f} dB "
             f"(worst at {chain['alias_worst_hz'] / 1e3:.1f} kHz)", fontsize=8)
    top.set_xlim(0, RESPONSE_HZ)
    top.set_ylim(-140, 5)
    top.set_xlabel("frequency (Hz)")
    top.set_ylabel("gain (dB)")

    bottom.plot(passband, ripple * 1e3, color="C0", lw=1)
    bottom.set_xlim(0, PASS_HZ)
    bottom.set_ylim(-10, 10)
    bottom.text(30, 7, f"passband ripple {chain['passband_ripple_db']:.4f} dB peak to peak, 0 to 1 kHz",
                fontsize=8)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("passband gain (mdB)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    save(fig, args, "Decimator response, comb by 32 and 63-tap FIR by 2 (coefficients)",
         "plasd2/dec_coefficients.txt")


# --------------------------------------------------------------------------
# Word spectrum at -3 dBFS
# --------------------------------------------------------------------------
def words_file(place):
    place = Path(place)
    if place.is_file():
        return place
    found = sorted(place.rglob("words.txt")) if place.is_dir() else []
    if len(found) != 1:
        raise PlotError(f"{place}: {len(found)} files named words.txt, expected exactly one")
    return found[0]


def plot_spectrum(args):
    path = words_file(args.input)
    words = read_words(path)
    values = np.array([word.value for word in words], dtype=float)
    if any(later.index - earlier.index != 1 for earlier, later in zip(words, words[1:])):
        raise PlotError(f"{path}: the words are not consecutive")
    tone_hz = coherent_frequency(TONE_HZ, values.size, clock_hz=WORD_RATE_HZ)
    in_band = sndr_db(values, tone_hz, clock_hz=WORD_RATE_HZ)
    single = sndr_db(values, tone_hz, clock_hz=WORD_RATE_HZ, band_hz=SINGLE_HZ)
    frequencies, levels = spectrum_dbfs(values, clock_hz=WORD_RATE_HZ, full_scale=FULL_SCALE_WORD)

    fig, (axis,) = figure()
    axis.plot(frequencies[1:], levels[1:], lw=0.5, color="C0")
    axis.axvspan(0, PASS_HZ, color="C2", alpha=0.12, lw=0)
    edges(axis, -8)
    axis.text(1100, -20, f"SNDR {in_band:.1f} dB in 1 kHz\n{single:.1f} dB in 2 kHz (single words)\n"
              f"{values.size} words from word {words[0].index}", fontsize=9, va="top")
    axis.set_xlim(0, WORD_RATE_HZ / 2)
    axis.set_ylim(-180, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBFS)")
    axis.grid(True, lw=0.3)
    save(fig, args, f"Word spectrum, {tone_hz:.0f} Hz at -3 dBFS (model, integer decimator)", str(path))


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots of the plasd2 decimator.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, function, default_png, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.set_defaults(function=function)
        sub.add_argument("--png", default=str(ROOT / "doc" / default_png))
        sub.add_argument("--run", help="name of the run, printed under the plot")
        return sub

    command("response", plot_response, "decimator_response.png", "response of comb and FIR")
    sub = command("spectrum", plot_spectrum, "decimator_spectrum.png", "spectrum of an sndr run's words")
    sub.add_argument("input", help="sndr run folder or its words.txt")

    args = parser.parse_args()
    try:
        args.function(args)
    except (PlotError, DecimatorError, SpectrumError, ModelError, OSError) as error:
        sys.exit(f"dec_plots.py {args.command}: {error}")


if __name__ == "__main__":
    main()
