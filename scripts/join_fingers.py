#!/usr/bin/env python3
# ==========================================================================
# join_fingers.py - one transistor per drawn device in an extracted netlist
# ==========================================================================
"""Join the fingers of each drawn transistor in a Magic extraction.

Usage: join_fingers.py NETLIST [NETLIST ...] --to DIR

Magic writes one transistor for every gate finger, so ota1's input device
of 24 fingers becomes 24 PSP instances, and ngspice evaluates each one at
every Newton iteration. The kit's subcircuits take a multi-finger device as
one instance (w is the total width, ng the number of fingers), as the
schematic does. This script joins the fingers that are wired in parallel:
same model, gate, bulk, length and finger width, and the same pair of
source and drain nets in either order. The joined device has

    w  = sum of w            ng = sum of ng
    ad = sum of the diffusion areas on its drain net (as, ps, pd alike)

so the total gate area, the junction areas and perimeters and the wiring
capacitance (every C line is kept as written) are those that Magic found.
Every other line is copied unchanged. The first line names the source.
A line that can't be read stops the script with an error.
"""

import re
import sys
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
DIFFUSION = ("ad", "as", "pd", "ps")


def value(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise SystemExit(f"join_fingers: {text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, [d, g, s, b], model, {key: text}) of a kit MOS line, or None."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[-1] not in MOS:
        return None
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
    return words[0], nodes[:4], nodes[4], params


def join(text):
    """The netlist with parallel fingers joined, and the device counts before and after."""
    out, groups = [], {}
    lines = logical_lines(text)
    for line in lines:
        found = device(line)
        if not found:
            out.append(line)
            continue
        name, (d, g, s, b), model, params = found
        if not {"w", "l"} <= params.keys():
            raise SystemExit(f"join_fingers: {name} has no w or l")
        fingers = int(value(params.get("ng", "1")))
        rest = tuple(sorted((key, text) for key, text in params.items() if key not in ("w", "ng", *DIFFUSION)))
        key = (model, g, b, frozenset((d, s)), round(value(params["w"]) / fingers, 12), rest)
        if key not in groups:
            groups[key] = []
            out.append(key)  # placeholder, replaced below
        groups[key].append((name, d, s, fingers, params))
    before = sum(len(members) for members in groups.values())
    result = []
    for line in out:
        if not isinstance(line, tuple):
            result.append(line)
            continue
        members = groups[line]
        name, d, s, _, first = members[0]
        model, g, b = line[0], line[1], line[2]
        total = {key: 0.0 for key in DIFFUSION}
        for _, own_d, _, _, params in members:
            same = own_d == d
            for key in DIFFUSION:
                # A finger wired the other way round has its drain on our source.
                mine = key if same or key[1] not in "ds" else key[0] + {"d": "s", "s": "d"}[key[1]]
                total[key] += value(params.get(mine, "0"))
        width = sum(value(params["w"]) for *_, params in members)
        fingers = sum(count for _, _, _, count, _ in members)
        others = " ".join(f"{key}={text}" for key, text in first.items() if key not in ("w", "ng", *DIFFUSION))
        diffusion = " ".join(f"{key}={total[key]:.6g}" for key in DIFFUSION)
        result.append(f"{name} {d} {g} {s} {b} {model} w={width:.6g} ng={fingers} {diffusion} {others}".rstrip())
    return "\n".join(result) + "\n", before, len(groups)


def main(argv):
    if "--to" not in argv or argv.index("--to") != len(argv) - 2 or len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[-1])
    folder.mkdir(parents=True, exist_ok=True)
    for source in map(Path, argv[1:-2]):
        text = source.read_text()
        first = text.splitlines()[0] if text else ""
        if not re.match(r"^\* \S+, extracted by Magic", first):
            raise SystemExit(f"join_fingers: {source} is not a Magic extraction written by signoff extract")
        body, before, after = join(text)
        header = f"{first}; parallel fingers joined by scripts/join_fingers.py ({before} to {after} transistors)"
        (folder / source.name).write_text(header + "\n" + body.split("\n", 1)[1])
        print(f"{source.name}: {before} transistors joined into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
