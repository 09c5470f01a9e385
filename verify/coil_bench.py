#!/usr/bin/env python3
"""Bench coil: the model in signoff's netlist against the filament sum and the impedance solve over each GDS."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SHIPPED = "coil"
FREQUENCY = 1e7
GHZ = 3.6
BAND_GHZ = (3.15, 3.6, 4.05)
SIZES = ("w", "s", "d", "nr_r", "l0")
SINGLE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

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

# the solve has no capacitance, so the model goes without its shunt branch too
SERIES = """* {cell}: series branch of the model at {ghz} GHz
.include {header}
X1 a c 0 0 inductor3 {sizes} shunt=0 f0={ghz}g
V1 a 0 dc 0 ac 1
R1 c 0 1e12
.ac lin 1 {ghz}g {ghz}g
.control
run
let omega = 2*pi*{ghz}e9
print real(v(a)/(-i(v1))) imag(v(a)/(-i(v1)))/omega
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


def instance(netlist_text, cell):
    """The sizes on the cell's own inductor3 line, as written there."""
    block = re.search(
        rf"^\s*\.subckt\s+{re.escape(cell)}\s.*?^\s*\.ends\b", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if not block:
        raise BenchError(f"{cell}: no subcircuit")
    lines = re.sub(r"\n\s*\+", " ", block.group(0)).splitlines()
    found = []
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words and words[0][0] in "xX" and "inductor3" in [word.lower() for word in words]:
            found.append(dict(word.split("=", 1) for word in words if "=" in word))
    if len(found) != 1:
        raise BenchError(f"{cell}: {len(found)} inductor3 instances, not one")
    given = {name.lower(): value for name, value in found[0].items()}
    missing = [name for name in SIZES if name not in given]
    if missing:
        raise BenchError(f"{cell}: the inductor3 instance has no {', '.join(missing)}")
    return {name: given[name] for name in SIZES}


def sheets(header_text):
    """The corner's TopMetal sheet resistances, which the solve must share with the model."""
    values = {}
    for name in ("coil_rsh_tm2", "coil_rsh_tm1"):
        match = re.search(rf"^\s*\.param\b.*\b{name}\s*=\s*(\S+)", header_text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise BenchError(f"the header sets no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError as problem:
            raise BenchError(f"unreadable {name} '{match.group(1)}' in the header") from problem
    return values


def nominal_temperature(header_text):
    """Fails unless the header simulates at 27 C, where the solve's sheet resistances hold."""
    match = re.search(r"^\s*\.temp\s+(\S+)", header_text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        return
    try:
        temperature = float(match.group(1))
    except ValueError as problem:
        raise BenchError(f"unreadable .temp '{match.group(1)}' in the header") from problem
    if temperature != 27.0:
        raise BenchError(f"the header simulates at {temperature:g} C, and the solve holds at 27 C only")


def ngspice(name, deck_text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    run = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env={**os.environ, **SINGLE_THREAD}
    )
    (folder / f"{name}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {folder / (name + '.out')}")
    return run.stdout


def at_low_frequency(netlist_text):
    """The netlist with every inductor3 taken at FREQUENCY rather than at its default f0 in the band."""
    lines = []
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and "inductor3" in [word.lower() for word in words]:
            line = f"{line} f0={FREQUENCY:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def model(cell, header, netlist, folder):
    low = folder / f"{cell}.low.spice"
    low.write_text(at_low_frequency(Path(netlist).read_text()))
    stdout = ngspice(cell, DECK.format(cell=cell, header=header, netlist=low, frequency=FREQUENCY), folder)
    values = []
    for line in stdout.splitlines():
        match = re.match(r"\s*imag\(.*\)/omega\s*=\s*(\S+)", line)
        if match:
            values.append(float(match.group(1)))
    if len(values) != 3:
        raise BenchError(f"{cell}: ngspice printed {len(values)} of 3 inductances")
    total, first, second = values
    mutual = (total - first - second) / 2
    return {"l_total": total, "l1": first, "l2": second, "k": mutual / (first * second) ** 0.5}


def series(cell, sizes, header, folder):
    """Rs, L and Q of the model's series branch from LA to LB at each frequency of the band."""
    words = " ".join(f"{name}={value}" for name, value in sizes.items())
    found = {}
    for ghz in BAND_GHZ:
        stdout = ngspice(f"{cell}.series{ghz:g}", SERIES.format(cell=cell, header=header, sizes=words, ghz=ghz), folder)
        try:
            found[ghz] = series_figures(stdout, ghz)
        except BenchError as problem:
            raise BenchError(f"{cell}: {problem}") from problem
    return found


def series_figures(text, ghz=GHZ):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(real|imag)\(.*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as problem:
                raise BenchError(f"unreadable impedance in '{line.strip()}'") from problem
    if set(values) != {"real", "imag"}:
        raise BenchError(f"ngspice printed no impedance at {ghz} GHz")
    rs, inductance = values["real"], values["imag"]
    if rs <= 0:
        raise BenchError(f"the model's Rs at {ghz} GHz is {rs} ohm")
    return {"rs": rs, "l": inductance, "q": 2 * math.pi * ghz * 1e9 * inductance / rs}


def run_reference(script, gds, arguments, what):
    """What one of the references in verify/ prints for a GDS, on one BLAS thread."""
    if not Path(gds).is_file():
        raise BenchError(f"{gds} is missing")
    command = [sys.executable, str(Path(__file__).with_name(script)), str(gds), *arguments]
    run = subprocess.run(command, capture_output=True, text=True, env={**os.environ, **SINGLE_THREAD})
    if run.returncode != 0:
        raise BenchError(f"{gds}: the {what} failed: {run.stderr.strip()}")
    return run.stdout


def filament(gds):
    figures = parse_figures(run_reference("neumann.py", gds, [], "filament sum"), ["l_total_nh", "l1_nh", "l2_nh", "k"])
    return {
        "l_total": figures["l_total_nh"] * 1e-9,
        "l1": figures["l1_nh"] * 1e-9,
        "l2": figures["l2_nh"] * 1e-9,
        "k": figures["k"],
    }


def impedance_figures(text):
    """The solve's Rs, L and Q at each frequency of the band."""
    found = {}
    for ghz in BAND_GHZ:
        tag = f"{ghz:.2f}ghz"
        figures = parse_figures(text, [f"r_{tag}_ohm", f"l_{tag}_nh", f"q_{tag}"])
        found[ghz] = {"rs": figures[f"r_{tag}_ohm"], "l": figures[f"l_{tag}_nh"] * 1e-9, "q": figures[f"q_{tag}"]}
    return found


def solve(gds, rsh):
    arguments = ["--whole", "--rsh-tm2", str(rsh["coil_rsh_tm2"])]
    arguments += ["--rsh-tm1", str(rsh["coil_rsh_tm1"])]
    return impedance_figures(run_reference("impedance.py", gds, arguments, "impedance solve"))


def solve_all(paths, rsh):
    """One solve process for each coil, as many at once as there are cores."""
    with ThreadPoolExecutor(max_workers=max(1, min(os.cpu_count() or 1, len(paths)))) as pool:
        return list(pool.map(lambda gds: solve(gds, rsh), paths))


def errors(model_values, reference):
    return {
        "l_pct": 100 * (model_values["l_total"] - reference["l_total"]) / reference["l_total"],
        "l1_pct": 100 * (model_values["l1"] - reference["l1"]) / reference["l1"],
        "l2_pct": 100 * (model_values["l2"] - reference["l2"]) / reference["l2"],
        "k": model_values["k"] - reference["k"],
    }


def impedance_errors(model_values, reference):
    """Errors at the band centre, and the worst error of L over the band."""
    found = {
        f"{name}_pct": 100 * (model_values[GHZ][name] - reference[GHZ][name]) / reference[GHZ][name]
        for name in ("rs", "l", "q")
    }
    band = [100 * (model_values[ghz]["l"] - reference[ghz]["l"]) / reference[ghz]["l"] for ghz in BAND_GHZ]
    found["band_l_pct"] = worst(band)
    return found


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise BenchError("no coil to judge")
    return max(values, key=abs)


def worst_test(found, key):
    """The worst of one error over the test coils, the shipped coil left out."""
    return worst([row[key] for cell, row in found.items() if cell != SHIPPED])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"coil bench: {missing} is not set", file=sys.stderr)
        return 1
    gds = Path(os.environ.get("COIL_BENCH_GDS", "build/gds"))
    try:
        netlist_text = Path(netlist).read_text()
        header_text = Path(header).read_text()
        rsh = sheets(header_text)
        nominal_temperature(header_text)
        names = cells(netlist_text)
        sizes = {cell: instance(netlist_text, cell) for cell in names}
        rows = {}
        for cell in names:
            rows[cell] = (model(cell, header, netlist, folder), filament(gds / f"{cell}.gds"))
        found = {cell: errors(*rows[cell]) for cell in names}
        l_worst = worst_test(found, "l_pct")
        k_worst = worst_test(found, "k")

        # series impedance at the band centre
        branch = {cell: series(cell, sizes[cell], header, folder) for cell in names}
        solved = dict(zip(names, solve_all([gds / f"{cell}.gds" for cell in names], rsh)))
        missed = {cell: impedance_errors(branch[cell], solved[cell]) for cell in names}
        rs_worst = worst_test(missed, "rs_pct")
        q_worst = worst_test(missed, "q_pct")
        band_worst = worst_test(missed, "band_l_pct")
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

    for cell in names:
        error = missed[cell]
        for ghz in BAND_GHZ:
            model_values, solution = branch[cell][ghz], solved[cell][ghz]
            print(
                f"{cell} at {ghz} GHz: model Rs {model_values['rs']:.4f} ohm L {model_values['l'] * 1e9:.4f} nH "
                f"Q {model_values['q']:.3f}, solve Rs {solution['rs']:.4f} ohm L {solution['l'] * 1e9:.4f} nH "
                f"Q {solution['q']:.3f}"
            )
        print(
            f"{cell}: error at {GHZ} GHz Rs {error['rs_pct']:+.2f} % L {error['l_pct']:+.2f} % Q {error['q_pct']:+.2f} %, "
            f"worst L in the band {error['band_l_pct']:+.2f} %"
        )
    print(f"rs_error_pct = {abs(rs_worst):.3f}")
    print(f"q_error_pct = {abs(q_worst):.3f}")
    print(f"band_l_error_pct = {abs(band_worst):.3f}")
    if SHIPPED in missed:
        print(f"shipped_rs_error_pct = {abs(missed[SHIPPED]['rs_pct']):.3f}")
        print(f"shipped_q_error_pct = {abs(missed[SHIPPED]['q_pct']):.3f}")
        print(f"shipped_band_l_error_pct = {abs(missed[SHIPPED]['band_l_pct']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
