#!/usr/bin/env python3
"""Fits the ends' share of the model's substrate network to the substrate field solve."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_model  # noqa: E402

EPSILON0 = 8.8541878128e-12
OXIDE = 4.1 * EPSILON0
SILICON = 11.9 * EPSILON0
BULK_OHM_M = 0.5
HEIGHT = 11.23
PERIMETER = 16.0 * math.tan(math.pi / 8)

# the small-coil length in units of the height, read off the table, not fitted
SMOOTHING = 1.5
FREQUENCY = 3.6e9


class FitError(Exception):
    pass


def ends(p, coil, cox):
    """Cox, R and C of the branch at LA or LB."""
    a, c = p
    w, s, d, n = coil["w_um"], coil["s_um"], coil["d_um"], coil["nr_r"]
    outer = d / 2 + (n - 1) * s + n * w
    length = PERIMETER * sum(outer - w / 2 - k * (w + s) for k in range(int(n)))
    end_cox = a * OXIDE * length * 1e-6 * (w / HEIGHT) ** (4 / 3) * math.exp(s / HEIGHT) / (n + 2)
    end_cox *= outer * outer / (outer * outer + (SMOOTHING * HEIGHT) ** 2)
    end_cox = min(end_cox, cox / 4)
    resistance = c * math.sqrt((w + s) / HEIGHT) / end_cox
    return end_cox, resistance, SILICON * BULK_OHM_M / resistance


def differential(p, coil, cox, frequency=FREQUENCY):
    """Differential conductance in S and capacitance in F: half the end branch's admittance."""
    end_cox, resistance, capacitance = ends(p, coil, cox)
    omega = 2 * math.pi * frequency
    admittance = 1 / (1 / (1j * omega * end_cox) + 1 / (1 / resistance + 1j * omega * capacitance)) / 2
    return admittance.real, admittance.imag / omega


def total_cox(luncoil, cell):
    try:
        run = subprocess.run([luncoil, "values", fit_model.description(cell)], capture_output=True, text=True)
    except OSError as problem:
        raise FitError(f"{luncoil} can't run: {problem}") from None
    found = [line.split(" = ")[1] for line in run.stdout.splitlines() if line.startswith("cox_ff = ")]
    if run.returncode != 0 or len(found) != 1:
        raise FitError(f"luncoil values {fit_model.description(cell)} gave no cox_ff: {run.stderr.strip()}")
    return float(found[0]) * 1e-15


def fit(rows, cox):
    """a and c by least squares on ln G and ln C at 3.6 GHz."""
    band = [row for row in rows if row["f_ghz"] == FREQUENCY / 1e9]
    if not band:
        raise FitError("no solve at 3.6 GHz")

    def residual(p):
        found = []
        for row in band:
            g, c = differential((p[0], p[1] * 1e-12), row, cox[row["coil"]])
            found += [math.log(g / (row["g_diff_us"] * 1e-6)), math.log(c / (row["c_diff_ff"] * 1e-15))]
        return np.array(found)

    a, c = fit_model.levenberg_marquardt(residual, [0.5, 90.0])
    return a, c * 1e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tests/cases/substrate.csv")
    parser.add_argument("--luncoil", default="target/release/luncoil")
    options = parser.parse_args(argv)
    try:
        rows = fit_model.read(options.table, ["w_um", "s_um", "d_um", "nr_r", "f_ghz", "g_diff_us", "c_diff_ff"])
        cox = {cell: total_cox(options.luncoil, cell) for cell in sorted({row["coil"] for row in rows})}
        a, c = fit(rows, cox)
    except (OSError, ValueError, FitError) as problem:
        print(f"fit_substrate: {problem}", file=sys.stderr)
        return 1
    print(f"SUBSTRATE = [{a:.4g}, {SMOOTHING}, {c:.4g}]")
    print("coil, f GHz, G ratio, C ratio")
    for row in rows:
        g, capacitance = differential((a, c), row, cox[row["coil"]], row["f_ghz"] * 1e9)
        print(
            f"{row['coil']}, {row['f_ghz']:g}, {g / (row['g_diff_us'] * 1e-6):.3f}, "
            f"{capacitance / (row['c_diff_ff'] * 1e-15):.3f}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
