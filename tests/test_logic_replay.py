# ==========================================================================
# test_logic_replay.py - RTL search against the Python search
# ==========================================================================
import re
import shutil
import subprocess
from pathlib import Path

from plasd2.search import replay

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def rtl_replay(bits_file, folder):
    """Window codes, sums and the final code of plasd2_cal on a fixed bit stream."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    binary = folder / "replay.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(binary), str(ROOT / "rtl" / "plasd2_cal.sv"),
                    str(ROOT / "benches" / "plasd2_cal_replay_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+bits={bits_file}"], check=True,
                          capture_output=True, text=True)
    windows = [(int(code), int(total)) for code, total in
               re.findall(r"(?m)^window (\d+) (-?\d+)\s*$", done.stdout)]
    final = re.findall(r"(?m)^final (\d+)\s*$", done.stdout)
    assert len(windows) == 7 and len(final) == 1, done.stdout[-2000:]
    return windows, int(final[0])


def test_rtl_and_python_search_agree_bit_for_bit(tmp_path):
    bits_file = CASES / "calibration_replay_bits.txt"
    bits = [int(line) for line in bits_file.read_text().split()]
    expected = replay(bits)
    windows, final = rtl_replay(bits_file, tmp_path)
    assert windows == [(window.code, window.sum) for window in expected.windows]
    assert final == expected.code
