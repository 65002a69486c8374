# ==========================================================================
# logic_flow.py - plasd2_logic through the OpenROAD flow to routing
# ==========================================================================
"""Places and routes plasd2_logic on ihp-sg13g2 and times the routed result.

Runs the kit's stock OpenROAD flow with flow/plasd2_logic/config.mk up to
detailed routing, in SIGNOFF_DIR or, when it is unset, a new temporary
folder. flow/plasd2_logic/report.tcl then reads the routed database once for
each Liberty corner. Prints ``violations``, ``setup_slack_ns`` and
``hold_slack_ns`` (the worst of both corners), the figures of each corner,
the standard-cell and core areas, and the flow's wall and CPU seconds. A
failed flow step, a crashed report or a missing figure exits non-zero.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "plasd2_logic"
DESIGN = "plasd2_logic"
PLATFORM = "ihp-sg13g2"
# Detailed routing takes most of the flow's time and shares out over
# threads; with four the flow took 14 minutes beside the whole-circuit runs.
CORES = "4"
FLOW_TIMEOUT_S = 3600
REPORT_TIMEOUT_S = 600

# Corner, Liberty file in the kit
CORNERS = [
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
]

# A slack this large means that no path was timed
NO_PATH_NS = 1.0e5


class FlowError(Exception):
    pass


def environment_folder(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run(command, log, folder, env, timeout):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise FlowError(f"{' '.join(command)} did not finish in {timeout} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def figure(name, text, log):
    found = re.findall(rf"^{name} = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{log} has no single line '{name} = X'")
    return float(found[0])


# --------------------------------------------------------------------------
# Flow and report
# --------------------------------------------------------------------------
def route(folder, flow_home):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's ABC can hang under a long TMPDIR when TERM is unset
    env = dict(os.environ, WORK_HOME=str(work), NUM_CORES=CORES, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "route"]

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(command, folder / "flow.log", work, env, FLOW_TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    results = work / "results" / PLATFORM / DESIGN / "base"
    database = results / "5_route.odb"
    if not database.is_file():
        raise FlowError(f"the flow left no {database}")

    router_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    router_text = router_log.read_text(errors="replace") if router_log.is_file() else ""
    counts = re.findall(r"Number of violations = (\d+)\.", router_text)
    if not counts:
        raise FlowError(f"{router_log} gives no violation count")

    # Routed standard cells, before the fill cells go in
    areas = re.findall(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.", router_text, re.M)
    if not areas:
        raise FlowError(f"{router_log} gives no design area")
    return database, int(counts[-1]), float(areas[-1][0]), wall, cpu


def report(folder, database, flow_home, kit_lib):
    figures = {}
    for corner, liberty in CORNERS:
        work = folder / f"report_{corner}"
        work.mkdir(exist_ok=True)
        env = dict(os.environ,
                   PLASD2_LOGIC_ODB=str(database),
                   PLASD2_LOGIC_SDC=str(FLOW / "constraint.sdc"),
                   PLASD2_LOGIC_LIBERTY=str(kit_lib / liberty),
                   PLASD2_LOGIC_CORNER=corner,
                   PLASD2_LOGIC_RCX=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
                   PLASD2_LOGIC_WORK=str(work),
                   PLASD2_LOGIC_DRC="1" if corner == CORNERS[0][0] else "0")
        log = folder / f"report_{corner}.log"
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                   log, work, env, REPORT_TIMEOUT_S)
        for kind in ("setup", "hold"):
            value = figure(f"{kind}_slack_ns_{corner}", text, log)
            if abs(value) >= NO_PATH_NS:
                raise FlowError(f"{log}: no {kind} path was timed at {corner}")
            figures[f"{kind}_slack_ns_{corner}"] = value
        if env["PLASD2_LOGIC_DRC"] == "1":
            figures["check_violations"] = int(figure("route_violations", text, log))
            figures["core_area_um2"] = figure("core_area_um2", text, log)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_flow_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        flow_home = environment_folder("FLOW_HOME")
        kit_lib = environment_folder("PDK_ROOT") / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
        database, router_violations, cell_area, wall, cpu = route(folder, flow_home)
        figures = report(folder, database, flow_home, kit_lib)
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    violations = max(router_violations, figures["check_violations"])
    setup = min(figures[f"setup_slack_ns_{corner}"] for corner, _ in CORNERS)
    hold = min(figures[f"hold_slack_ns_{corner}"] for corner, _ in CORNERS)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, _ in CORNERS:
        print(f"setup_slack_ns_{corner} = {figures[f'setup_slack_ns_{corner}']:.4f}")
        print(f"hold_slack_ns_{corner} = {figures[f'hold_slack_ns_{corner}']:.4f}")
    print(f"router_violations = {router_violations}")
    print(f"check_violations = {figures['check_violations']}")
    print(f"cell_area_um2 = {cell_area:.0f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
