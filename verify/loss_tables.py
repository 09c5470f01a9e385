#!/usr/bin/env python3
"""Impedance solves that the loss model is fitted to: every coil, and bars alone, as CSV."""

import argparse
import multiprocessing
import os
import subprocess
import sys
import tomllib
from pathlib import Path

# impedance sets one BLAS thread for each worker before numpy loads
sys.path.insert(0, str(Path(__file__).resolve().parent))
import impedance  # noqa: E402
import neumann  # noqa: E402
from neumann import CoilError  # noqa: E402

# 0 Hz, the band, and enough on either side to hold the corners: their sheet
# resistance at temperature spans 5.6 to 19.9 mOhm/sq on TopMetal2, which scales
# like 11 mOhm/sq at 2.0 GHz to 7.1 GHz
FREQUENCIES = (0.0, 0.5e9, 1e9, 1.5e9, 2e9, 2.5e9, 3.15e9, 3.6e9, 4.05e9, 5e9, 6e9, 8e9)
BAR_WIDTHS = (2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30)
BAR_FREQUENCIES = (0.25e9, 0.5e9, 1e9, 1.5e9, 2e9, 3e9, 3.6e9, 5e9, 6.5e9, 8e9, 10e9)
BAR_LENGTH = 300.0

COIL_HEADER = "coil,w_um,s_um,d_um,nr_r,f_ghz,r_ohm,l_nh,r_dc_tm2_ohm,r_dc_tm1_ohm,r_vias_ohm"
BAR_HEADER = "layer,w_um,t_um,rsh_ohm,f_ghz,r_ac_over_dc"


def sizes(luncoil, description):
    try:
        run = subprocess.run([luncoil, "sizes", str(description)], capture_output=True, text=True)
    except OSError as problem:
        raise CoilError(f"luncoil sizes {description} can't run: {problem}") from None
    if run.returncode != 0:
        raise CoilError(f"luncoil sizes {description} failed: {run.stderr.strip()}")
    values = {}
    for line in run.stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key.strip()] = value.strip()
    try:
        return [values[key] for key in ("w", "s", "d", "nr_r")]
    except KeyError as missing:
        raise CoilError(f"luncoil sizes {description} printed no {missing}") from None


def cell_name(description):
    """The coil's cell: the description's [coil] name, else its file's stem."""
    try:
        with open(description, "rb") as handle:
            name = tomllib.load(handle).get("coil", {}).get("name")
    except tomllib.TOMLDecodeError as problem:
        raise CoilError(f"{description} does not read: {problem}") from None
    return name if isinstance(name, str) and name else Path(description).stem


def coil_jobs(luncoil, folder, descriptions):
    """(name, GDS path, sizes) of each description, its GDS drawn in the folder."""
    jobs = []
    for description in descriptions:
        name = cell_name(description)
        gds = Path(folder) / f"{name}.gds"
        if not gds.is_file():
            raise CoilError(f"{gds} is missing")
        jobs.append((name, str(gds), sizes(luncoil, description)))
    return jobs


def coil_rows(job):
    name, gds, size = job
    coil = neumann.read_coil(gds)
    net = impedance.network(neumann.trace(coil, "LA", "LB"), neumann.via_arrays(coil, "LA", "LB"))
    split = f"{net.metal_dc('TopMetal2'):.6f},{net.metal_dc('TopMetal1'):.6f},{net.vias_ohm:.6f}"
    rows = []
    for frequency in FREQUENCIES:
        resistance, inductance = impedance.solve(net, frequency)
        rows.append(f"{name},{','.join(size)},{frequency / 1e9:g},{resistance:.6f},{inductance * 1e9:.6f},{split}")
    return rows


def bar_rows(job):
    layer, width = job
    sheet = impedance.SHEETS[layer]
    net = impedance.bar(float(width), BAR_LENGTH, layer)
    direct = impedance.solve(net, 0.0)[0]
    rows = []
    for frequency in BAR_FREQUENCIES:
        ratio = impedance.solve(net, frequency)[0] / direct
        rows.append(f"{layer},{width},{impedance.thickness(layer):g},{sheet:g},{frequency / 1e9:g},{ratio:.6f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Impedance solves of every coil and of bars alone")
    parser.add_argument("--luncoil", required=True)
    parser.add_argument("--gds", required=True, help="folder of the coils' GDS")
    parser.add_argument("--coils", required=True, help="CSV to write for the coils")
    parser.add_argument("--bars", required=True, help="CSV to write for the bars")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("descriptions", nargs="+")
    options = parser.parse_args(argv)
    try:
        jobs = coil_jobs(options.luncoil, options.gds, options.descriptions)
        bars = [(layer, width) for layer in impedance.SHEETS for width in BAR_WIDTHS]
        with multiprocessing.Pool(max(1, options.jobs)) as pool:
            coils = pool.map(coil_rows, jobs, chunksize=1)
            bar_tables = pool.map(bar_rows, bars, chunksize=1)
    except (CoilError, OSError) as problem:
        print(f"loss_tables: {problem}", file=sys.stderr)
        return 1

    note = "# written by verify/loss_tables.py: luncoil sizes and verify/impedance.py"
    Path(options.coils).write_text("\n".join([note + " on each coil's GDS, LA to LB", COIL_HEADER, *sum(coils, [])]) + "\n")
    Path(options.bars).write_text(
        "\n".join([note + f" on straight bars {BAR_LENGTH:g} um long", BAR_HEADER, *sum(bar_tables, [])]) + "\n"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
