# ==========================================================================
# test_plot_loop.py - band of the ota1 loop-gain plot
# ==========================================================================
import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"

spec = importlib.util.spec_from_file_location("plots", SCRIPTS / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

FREQUENCIES = 10 * 10 ** (np.arange(161) / 20)
GAIN        = 10 ** (94.8 / 20)
POLE_HZ     = 200.0
BETA        = 0.47


def gain(frequencies):
    return GAIN / (1 + 1j * frequencies / POLE_HZ)


def columns(loop, amplifier):
    return (FREQUENCIES, 20 * np.log10(abs(loop)), np.degrees(np.unwrap(np.angle(loop))),
            20 * np.log10(abs(amplifier)), np.degrees(np.unwrap(np.angle(amplifier))))


# --------------------------------------------------------------------------
# Band edge
# --------------------------------------------------------------------------
def test_clean_loop_is_shown_from_the_first_frequency():
    amplifier = gain(FREQUENCIES)
    assert plots.loop_band(*columns(BETA * amplifier, amplifier)) == FREQUENCIES[0]


def test_coupling_to_the_gates_moves_the_band_up():
    amplifier = gain(FREQUENCIES)
    coupling = -9 / GAIN
    loop = BETA * amplifier / (1 + coupling * amplifier)
    band = plots.loop_band(*columns(loop, amplifier))

    # the coupling term falls below 3 deg where |a * coupling| is about 0.05
    assert 20e3 < band < 60e3
    ratio = loop / amplifier
    shown = (FREQUENCIES >= band) & (FREQUENCIES <= plots.LOOP_REF_HZ)
    assert np.all(abs(20 * np.log10(abs(ratio[shown] / BETA))) <= plots.LOOP_BAND_DB)


def test_sweep_without_the_reference_frequency_is_refused():
    amplifier = gain(FREQUENCIES)
    table = [column[:80] for column in columns(BETA * amplifier, amplifier)]
    with pytest.raises(plots.PlotError, match="does not hold"):
        plots.loop_band(*table)


# --------------------------------------------------------------------------
# Run folder
# --------------------------------------------------------------------------
def write_run(folder, loop, amplifier, band_khz, unity_mhz, margin):
    rows = np.column_stack(columns(loop, amplifier))
    lines = [" frequency db(tdm) tdm_ph gain gain_ph"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "loop_gain.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"loop_band_khz = {band_khz}\nunity_mhz = {unity_mhz}\n"
                                    f"phase_margin_deg = {margin}\n")


def loop_with_second_pole():
    """Loop, amplifier, unity gain in MHz and phase margin of a two-pole loop."""
    amplifier = gain(FREQUENCIES) / (1 + 1j * FREQUENCIES / 40e6)
    loop = BETA * amplifier
    unity = plots.crossing(FREQUENCIES, 20 * np.log10(abs(loop)))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margin = 180 + np.interp(np.log10(unity), np.log10(FREQUENCIES), phase)
    return loop, amplifier, unity / 1e6, margin


def test_plot_is_drawn_from_a_run_that_agrees(tmp_path):
    loop, amplifier, unity_mhz, margin = loop_with_second_pole()
    write_run(tmp_path, loop, amplifier, FREQUENCIES[0] / 1e3, unity_mhz, margin)
    args = SimpleNamespace(input=str(tmp_path), png=str(tmp_path / "loop.png"), run=None, command="loop")
    plots.plot_loop(args)
    assert (tmp_path / "loop.png").is_file()


def test_band_that_differs_from_the_bench_is_refused(tmp_path):
    loop, amplifier, unity_mhz, margin = loop_with_second_pole()
    write_run(tmp_path, loop, amplifier, 30.0, unity_mhz, margin)
    args = SimpleNamespace(input=str(tmp_path), png=str(tmp_path / "loop.png"), run=None, command="loop")
    with pytest.raises(plots.PlotError, match="bench printed"):
        plots.plot_loop(args)


def test_run_of_the_older_bench_is_refused(tmp_path):
    lines = [" frequency db(tdm) tdm_ph"] + [f"{f:.6e} 10 -90" for f in FREQUENCIES]
    (tmp_path / "loop_gain.txt").write_text("\n".join(lines) + "\n")
    args = SimpleNamespace(input=str(tmp_path), png=str(tmp_path / "loop.png"), run=None, command="loop")
    with pytest.raises(plots.PlotError, match="5 numbers"):
        plots.plot_loop(args)
