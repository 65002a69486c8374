# ==========================================================================
# test_plot_sweep.py - SNDR sweep of both modes and the third-order spectrum
# ==========================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from plasd2 import blocks
from plasd2.model import ideal_parameters, run, tone
from plasd2.spectrum import write_bits

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"

spec = importlib.util.spec_from_file_location("plots", SCRIPTS / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "amplitude_dbfs,sndr_db,ideal_sndr_db,sndr_order3_db,ideal_sndr_order3_db\n"


def sweep_rows(count=6):
    return "".join(f"{-count + index},{70 + index},{72 + index},{80 + index},{90 + index}\n"
                   for index in range(count))


# --------------------------------------------------------------------------
# Sweep table
# --------------------------------------------------------------------------
def test_sweep_table_holds_both_modes(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(HEADER + sweep_rows())
    table = plots.read_sweep(path)
    assert table.shape == (6, 5)
    assert table[0].tolist() == [-6, 70, 72, 80, 90]


def test_sweep_without_the_third_order_columns_is_refused(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("amplitude_dbfs,sndr_db,ideal_sndr_db\n-3,80,84\n-2,81,84\n-1,80,83\n0,70,70\n1,1,1\n")
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path)
    path.write_text(HEADER + sweep_rows().replace("80,90", "x,90", 1))
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path)


def test_sweep_plot_is_drawn(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(HEADER + sweep_rows())
    png = tmp_path / "sweep.png"
    plots.plot_sweep(SimpleNamespace(input=path, png=png, run="test", command="sweep"))
    assert png.stat().st_size > 1000


# --------------------------------------------------------------------------
# Sweep script
# --------------------------------------------------------------------------
def test_sweep_script_refuses_a_second_order_file_as_third(tmp_path):
    blocks.save_parameters(ideal_parameters(), tmp_path / "parameters.json")
    blocks.save_parameters(ideal_parameters(), tmp_path / "parameters_order3.json")
    done = subprocess.run([sys.executable, str(SCRIPTS / "sndr_sweep.py"), str(tmp_path / "parameters.json"),
                           "--csv", str(tmp_path / "sweep.csv"), "--lowest", "-2", "-j", "1"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "not 3" in done.stderr
    assert not (tmp_path / "sweep.csv").exists()


def test_sweep_script_needs_the_third_order_file(tmp_path):
    blocks.save_parameters(ideal_parameters(), tmp_path / "parameters.json")
    done = subprocess.run([sys.executable, str(SCRIPTS / "sndr_sweep.py"), str(tmp_path / "parameters.json"),
                           "--csv", str(tmp_path / "sweep.csv"), "-j", "1"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "parameters_order3.json" in done.stderr


# --------------------------------------------------------------------------
# Third-order spectrum
# --------------------------------------------------------------------------
def test_spectrum_of_the_third_order_bits(tmp_path):
    bits = run(ideal_parameters(order=3), tone(-3, 250, 8192 + 1024)).bits[1024:]
    write_bits(tmp_path / "bits_order3.txt", bits)
    png = tmp_path / "spectrum_order3.png"
    plots.plot_spectrum(SimpleNamespace(input=tmp_path, png=png, run="test", command="spectrum", order=3))
    assert png.stat().st_size > 1000
    with pytest.raises(plots.PlotError):
        plots.plot_spectrum(SimpleNamespace(input=tmp_path, png=png, run="test", command="spectrum", order=2))
