#!/usr/bin/env python3
"""Bench coil: the model's inductance in the netlist that signoff hands over, against the filament sum over each GDS."""

import os
import re
import subprocess
import sys
from pathlib import Path

SHIPPED = "coil"
FREQUENCY = 1e7

DECK = """* {cell}: inductance of the model, each pair of ports
.include {header}
.include {netlist}
X1 a1 c1 0 0 {cell}
V1 a1 0 dc 0 ac 1
R1 c1 0 1e12
X2 a2 0 b2 0 {cell}
V2 a2 0 dc 0 ac 1
R2 b2 0 1e12
X3 a3 0 b3 0 {cell}
V3 b3 0 dc 0 ac 1
R3 a3 0 1e12
.ac lin 1 {frequency} {frequency}
.control
run
let omega = 2*pi*{frequency}
print imag(v(a1)/(-i(v1)))/omega imag(v(a2)/(-i(v2)))/omega imag(v(b3)/(-i(v3)))/omega
.endc
.end
"""


class BenchError(Exception):
    pass


def cells(netlist_text):
    names = re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)
    if not names:
        raise BenchError("the netlist holds no subcircuit")
    return names


def parse_figures(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as problem:
                raise BenchError(f"unreadable figure in '{line.strip()}'") from problem
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return values


def model(cell, header, netlist, folder):
    deck = folder / f"{cell}.sp"
    deck.write_text(DECK.format(cell=cell, header=header, netlist=netlist, frequency=FREQUENCY))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{cell}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{cell}: ngspice failed, see {folder / (cell + '.out')}")
    values = []
    for line in run.stdout.splitlines():
        match = re.match(r"\s*imag\(.*\)/omega\s*=\s*(\S+)", line)
        if match:
            values.append(float(match.group(1)))
    if len(values) != 3:
        raise BenchError(f"{cell}: ngspice printed {len(values)} of 3 inductances")
    total, first, second = values
    mutual = (total - first - second) / 2
    return {"l_total": total, "l1": first, "l2": second, "k": mutual / (first * second) ** 0.5}


def filament(gds):
    if not Path(gds).is_file():
        raise BenchError(f"{gds} is missing")
    run = subprocess.run(
        [sys.executable, str(Path(__file__).with_name("neumann.py")), str(gds)], capture_output=True, text=True
    )
    if run.returncode != 0:
        raise BenchError(f"{gds}: the filament sum failed: {run.stderr.strip()}")
    figures = parse_figures(run.stdout, ["l_total_nh", "l1_nh", "l2_nh", "k"])
    return {
        "l_total": figures["l_total_nh"] * 1e-9,
        "l1": figures["l1_nh"] * 1e-9,
        "l2": figures["l2_nh"] * 1e-9,
        "k": figures["k"],
    }


def errors(model_values, reference):
    return {
        "l_pct": 100 * (model_values["l_total"] - reference["l_total"]) / reference["l_total"],
        "l1_pct": 100 * (model_values["l1"] - reference["l1"]) / reference["l1"],
        "l2_pct": 100 * (model_values["l2"] - reference["l2"]) / reference["l2"],
        "k": model_values["k"] - reference["k"],
    }


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise BenchError("no coil to judge")
    return max(values, key=abs)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"coil bench: {missing} is not set", file=sys.stderr)
        return 1
    try:
        names = cells(Path(netlist).read_text())
        rows = {}
        for cell in names:
            rows[cell] = (model(cell, header, netlist, folder), filament(Path("build/gds") / f"{cell}.gds"))
        tests = [cell for cell in names if cell != SHIPPED]
        found = {cell: errors(*rows[cell]) for cell in names}
        l_worst = worst([found[cell]["l_pct"] for cell in tests])
        k_worst = worst([found[cell]["k"] for cell in tests])
    except (BenchError, OSError) as problem:
        print(f"coil bench: {problem}", file=sys.stderr)
        return 1

    for cell in names:
        mine, reference = rows[cell]
        print(
            f"{cell}: model {mine['l_total'] * 1e9:.4f} nH k {mine['k']:.4f}, "
            f"filaments {reference['l_total'] * 1e9:.4f} nH k {reference['k']:.4f}, "
            f"error {found[cell]['l_pct']:+.2f} % k {found[cell]['k']:+.4f}"
        )
    print(f"l_error_pct = {abs(l_worst):.3f}")
    print(f"k_error = {abs(k_worst):.4f}")
    if SHIPPED in found:
        print(f"shipped_l_error_pct = {abs(found[SHIPPED]['l_pct']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
