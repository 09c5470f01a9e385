#!/usr/bin/env python3
"""Fits the model's correction of the path sum, its band factor and its coupling to the references."""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
BAND = (3.15, 3.6, 4.05)

# typical TopMetal2 sheet resistance, ohm per square, which the solves use
SHEET = 0.011


class FitError(Exception):
    pass


def read(path, numbers=None):
    """Rows of a table of ours, with the named columns (all but coil if none) as finite numbers."""
    with open(path) as table:
        rows = [row for row in csv.DictReader(line for line in table if not line.startswith("#"))]
    if not rows:
        raise ValueError(f"{path} holds no row")
    for row in rows:
        try:
            for key in [key for key in row if key != "coil"] if numbers is None else numbers:
                row[key] = float(row[key])
                if not math.isfinite(row[key]):
                    raise ValueError
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: unreadable row {row}") from None
    return rows


def levenberg_marquardt(residual, start, iterations=500):
    p = np.array(start, dtype=float)
    damping = 1e-3
    r = residual(p)
    cost = r @ r
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for k in range(len(p)):
            step = 1e-6 * max(abs(p[k]), 1e-3)
            q = p.copy()
            q[k] += step
            jacobian[:, k] = (residual(q) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            trial = p + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            tried = residual(trial)
            if np.all(np.isfinite(tried)) and tried @ tried < cost:
                p, r, cost = trial, tried, tried @ tried
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e12:
                return p
    return p


def radius(coil):
    return coil["d_um"] / 2 + (coil["nr_r"] - 1) * coil["s_um"] + coil["nr_r"] * coil["w_um"]


def correction_terms(coil):
    w, s, n = coil["w_um"], coil["s_um"], coil["nr_r"]
    outer = radius(coil)
    apothems = sum(outer - w / 2 - k * (w + s) for k in range(int(n)))
    return [1.0, (w / (w + s)) ** 2, 1.0 / outer, w * n / apothems]


def coupling_terms(coil):
    w, s, n = coil["w_um"], coil["s_um"], coil["nr_r"]
    return [1.0, 1.0 if n % 2 == 0 else 0.0, n, (w + s) / radius(coil), math.sqrt(s / w)]


def crowding_ratio(coil, frequency):
    """f / f_crit, Kuhn and Ibrahim's onset at the typical sheet resistance."""
    w, s = coil["w_um"] * 1e-6, coil["s_um"] * 1e-6
    return frequency / (3.1 * SHEET * (w + s) / (2 * math.pi * MU0 * w * w))


def band_factor(p, coil, frequency):
    a, b, c, e, g = p
    w, s = coil["w_um"], coil["s_um"]
    x = crowding_ratio(coil, frequency)
    return 1 - a * (w / (w + s)) ** b * (w / coil["d_um"]) ** e * coil["nr_r"] ** g * x * x / (1 + c * x * x)


def description(cell):
    return "designs/coil.toml" if cell == "coil" else f"tests/cases/coils/{cell}.toml"


def path_sums(luncoil, cells):
    """luncoil's path sum of each coil, in H."""
    sums = {}
    for cell in cells:
        try:
            run = subprocess.run([luncoil, "values", description(cell)], capture_output=True, text=True)
        except OSError as problem:
            raise FitError(f"{luncoil} can't run: {problem}") from None
        found = [line.split(" = ")[1] for line in run.stdout.splitlines() if line.startswith("l_path_nh = ")]
        if run.returncode != 0 or len(found) != 1:
            raise FitError(f"luncoil values {description(cell)} gave no l_path_nh: {run.stderr.strip()}")
        sums[cell] = float(found[0]) * 1e-9
    return sums


def solves(rows):
    """The solve's L in H of each coil at 0 Hz and in the band, by coil and frequency in GHz."""
    found = {}
    for row in rows:
        found.setdefault(row["coil"], {})[row["f_ghz"]] = row["l_nh"] * 1e-9
    missing = [coil for coil, by in found.items() if any(f not in by for f in (0.0, *BAND))]
    if missing:
        raise FitError(f"no solve at 0 Hz and in the band for {', '.join(missing)}")
    return found


def fit(sums, solved, paths):
    """Correction to the solves at 0 Hz, band factor to their fall in the band, coupling to the sums."""
    coils = [coil for coil in sums if coil["coil"] in solved]
    if len(coils) != len(sums):
        raise FitError("a coil of the filament sums has no impedance solve")
    terms = np.array([correction_terms(coil) for coil in coils])
    target = np.array([math.log(solved[coil["coil"]][0.0] / paths[coil["coil"]]) for coil in coils])
    correction, *_ = np.linalg.lstsq(terms, target, rcond=None)
    k, *_ = np.linalg.lstsq(
        np.array([coupling_terms(coil) for coil in coils]), np.array([coil["k"] for coil in coils]), rcond=None
    )

    points = [(coil, f) for coil in coils for f in BAND]
    measured = np.array([solved[coil["coil"]][f] / solved[coil["coil"]][0.0] for coil, f in points])

    def residual(p):
        return np.array([band_factor(p, coil, f * 1e9) for coil, f in points]) / measured - 1

    band = levenberg_marquardt(residual, [0.01, -0.5, 0.04, 0.7, 0.25])
    return correction, band, k


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sums", help="tests/cases/filament_sums.csv")
    parser.add_argument("solves", help="tests/cases/filament_impedance.csv")
    parser.add_argument("--luncoil", default="target/release/luncoil")
    options = parser.parse_args(argv)
    try:
        sums = read(options.sums)
        solved = solves(read(options.solves, ["f_ghz", "l_nh"]))
        paths = path_sums(options.luncoil, [coil["coil"] for coil in sums])
        correction, band, k = fit(sums, solved, paths)
    except (OSError, ValueError, FitError) as problem:
        print(f"fit_model: {problem}", file=sys.stderr)
        return 1
    print("CORRECTION = [" + ", ".join(f"{value:.6g}" for value in correction) + "]")
    print("BAND = [" + ", ".join(f"{value:.6g}" for value in band) + "]")
    print("COUPLING = [" + ", ".join(f"{value:.5f}" for value in k) + "]")
    print("coil, path sum error %, corrected error % (solve at 0 Hz), band error % (3.15, 3.6, 4.05 GHz), k error")
    for coil in sums:
        name = coil["coil"]
        low = paths[name] * math.exp(float(np.dot(correction, correction_terms(coil))))
        band_errors = [
            100 * (low * band_factor(band, coil, f * 1e9) / solved[name][f] - 1) for f in BAND
        ]
        k_error = float(np.dot(k, coupling_terms(coil))) - coil["k"]
        print(
            f"{name}, {100 * (paths[name] / solved[name][0.0] - 1):+.2f}, {100 * (low / solved[name][0.0] - 1):+.2f}, "
            + ", ".join(f"{error:+.2f}" for error in band_errors)
            + f", {k_error:+.4f}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
