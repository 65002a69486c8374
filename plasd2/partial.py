# ==========================================================================
# partial.py - density of a whole-circuit run up to its stop
# ==========================================================================
"""Partial-window figures of mod_dc runs that ngspice stopped early.

Run as ``python3 -m plasd2.partial FOLDER ...`` from the project root, with
the sign-off's run folders of mod_dc and mod_dc3.  For each run it prints the
counted cycles that finished (or, for a run that stopped before its first
counted cycle, the settling cycles that finished), the transistors' ones
density over them
against the ideal loop's over the same cycles and input (the third-order
loop where the run's order parameter is 1), and the model's density at the
run's corner over the same cycles.  It exits non-zero when a run can't be
read, a model deck fails, or the transistors differ from the ideal loop by
more than the density row's 0.03.  Its figures feed no sign-off row.
"""

import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plasd2 import benchpost, blocks
from plasd2.bitstream import BitstreamError, decide, density, ideal_density, sample_words

DENSITY_LIMIT = 0.03
WORK          = Path("build/slow_partial")

PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M | re.I)
STOP_LINE  = re.compile(r"timestep too small[^\n]*?\btime\s*=\s*([0-9.eE+-]+)", re.I)


@dataclass
class Partial:
    name: str
    xin: float
    settle: int
    counted: int
    stop_s: float
    bits: list
    ideal: float
    model: float
    order: int = 2
    start: int = 0
    window: str = "counted"

    @property
    def measured(self):
        return density(self.bits)

    @property
    def error(self):
        return abs(self.measured - self.ideal)

    @property
    def delta(self):
        return abs(self.model - self.measured)


# --------------------------------------------------------------------------
# Reading a stopped run
# --------------------------------------------------------------------------
def read_finished_samples(path, header="bs", what="counted", allow_none=False):
    """Sampled voltages of the cycles that finished before a stop.

    The bench writes 'missing' for every sample past the end of the run, so
    missing samples may only follow the finished ones.  Anything else is an
    error, as is a file with no finished sample at all unless allow_none.
    """
    supply, count, samples = sample_words(path, header)
    finished = 0
    while finished < count and samples[finished] != "missing":
        finished += 1
    if any(word != "missing" for word in samples[finished:]):
        raise BitstreamError(f"{path}: a sample follows a missing one")
    if finished == 0 and not allow_none:
        raise BitstreamError(f"{path}: no {what} cycle finished")
    try:
        values = [float(word) for word in samples[:finished]]
    except ValueError as error:
        raise BitstreamError(f"{path}: {error}") from None
    return supply, count, values


def deck_parameters(run_deck):
    """The run's parameters, the corner's lines above the deck's defaults."""
    text = Path(run_deck).read_text()
    head, marker, body = text.partition(".include cells.spice")
    if not marker:
        raise BitstreamError(f"{run_deck}: no '.include cells.spice'")
    values = {name.lower(): value for name, value in PARAM_LINE.findall(body)}
    values.update({name.lower(): value for name, value in PARAM_LINE.findall(head)})
    try:
        found = {name: float(values[name]) for name in ("xin", "vdd", "settle", "counted")}
        if "order" in values:
            found["order"] = float(values["order"])
    except KeyError as missing:
        raise BitstreamError(f"{run_deck}: no .param {missing.args[0]}") from None
    except ValueError as error:
        raise BitstreamError(f"{run_deck}: {error}") from None
    if found.get("order", 0) not in (0, 1):
        raise BitstreamError(f"{run_deck}: order {found['order']:g} is neither 0 nor 1")
    return found


def loop_order(parameters):
    """Loop order of a run: its order parameter high selects the third-order loop."""
    return 3 if parameters.get("order", 0) == 1 else 2


def stop_time(log_text):
    """Time of ngspice's stop in seconds, or None when the run went to its end.

    A stop whose time the log does not give is an error, and so is a log
    that no run wrote.
    """
    if "Total analysis time" not in log_text and "timestep too small" not in log_text.lower():
        raise BitstreamError("the run log shows neither an end nor a stop of the run")
    if "timestep too small" not in log_text.lower():
        return None
    found = STOP_LINE.findall(log_text)
    if not found:
        raise BitstreamError("the run log names a stop but not its time")
    return float(found[-1])


# --------------------------------------------------------------------------
# One run
# --------------------------------------------------------------------------
def spice_init(folder):
    """The sign-off's .spiceinit (kit models, one thread), above the run folder.

    ngspice reads it from the working directory of each model deck, so the
    model's decks load the same compiled models as the run.
    """
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.exists():
            return candidate
    raise BitstreamError(f"{folder}: no spice/.spiceinit above the run folder")


def judge(folder):
    """Figures of one run folder; the model's decks run in build/slow_partial."""
    folder = Path(folder).resolve()
    parameters = deck_parameters(folder / "run.sp")
    supply, counted, values = read_finished_samples(folder / "bits.txt", allow_none=True)
    if int(parameters["counted"]) != counted:
        raise BitstreamError(f"{folder}: bits.txt announces {counted} cycles, the deck {parameters['counted']:g}")
    settle = int(parameters["settle"])
    stop_s = stop_time((folder / "run.log").read_text(errors="replace"))
    if stop_s is None and len(values) < counted:
        raise BitstreamError(f"{folder}: samples are missing from a run that went to its end")

    # A run that stopped before its first counted cycle is judged over the
    # settling cycles that finished, from the first clock edge on.
    start, window = settle, "counted"
    if not values:
        supply, _, values = read_finished_samples(folder / "settle_bits.txt", what="settling")
        start, window = 0, "settling"
    bits = decide(supply, values)

    work = (WORK / folder.name).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text((folder / "run.sp").read_text())
    (work / ".spiceinit").write_text(spice_init(folder).read_text())
    os.environ.pop("SIGNOFF_HEADER", None)
    os.environ["SIGNOFF_HEADER"] = str(benchpost.corner_header(work))
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    os.environ["SIGNOFF_VDD"] = f"{parameters['vdd']:g}"
    order = loop_order(parameters)
    modelled = benchpost.model_density(work, parameters["xin"], start, len(bits), order)

    return Partial(name=folder.name, xin=parameters["xin"], settle=settle, counted=counted, order=order,
                   stop_s=stop_s, bits=bits, start=start, window=window,
                   ideal=benchpost.ideal_loop_density(parameters["xin"], start, len(bits), order), model=modelled)


def report(partial):
    stop = ("ran to its end" if partial.stop_s is None
            else f"stopped at {partial.stop_s * 1e6:.1f} us")
    ones = sum(partial.bits)
    if partial.window == "counted":
        finished = f"{len(partial.bits)} of {partial.counted} counted cycles finished"
    else:
        finished = (f"no counted cycle finished, so the {len(partial.bits)} of {partial.settle} "
                    f"settling cycles that finished are judged, from the first clock edge")
    return "\n".join([
        f"{partial.name}: order {partial.order}, xin = {partial.xin:+g}, {stop}, {finished}",
        f"  transistors  {ones} ones of {len(partial.bits)}, density {partial.measured:.5f}",
        f"  ideal loop   density {partial.ideal:.5f} over the same cycles "
        f"(nominal {ideal_density(partial.xin):.5f}), error {partial.error:.5f}, limit {DENSITY_LIMIT}",
        f"  model        density {partial.model:.5f}, differs from the transistors by {partial.delta:.5f}",
    ])


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m plasd2.partial RUN_FOLDER ...", file=sys.stderr)
        return 2
    status = 0
    with ProcessPoolExecutor(max_workers=min(2, len(argv) - 1)) as pool:
        futures = [(folder, pool.submit(judge, folder)) for folder in argv[1:]]
        for folder, future in futures:
            try:
                partial = future.result()
            except (BitstreamError, blocks.BlockError, OSError, ValueError) as error:
                print(f"{folder}: cannot be judged: {error}")
                status = 1
                continue
            print(report(partial))
            if partial.error > DENSITY_LIMIT:
                print(f"  FAIL: the density differs from the ideal loop by more than {DENSITY_LIMIT}")
                status = 1
    print("slow_partial " + ("failed" if status else "passed"))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
