#!/usr/bin/env python3
"""Fits the model's correction of the current-sheet inductance and its coupling to the filament sums."""

import argparse
import csv
import math
import sys

import numpy as np

MU0 = 4e-7 * math.pi

# octagon, Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances"
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19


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


def sheet(coil):
    w, s, d, n = coil["w_um"], coil["s_um"], coil["d_um"], coil["nr_r"]
    outer = d + 2 * (n - 1) * s + 2 * n * w
    fill = (outer - d) / (outer + d)
    return MU0 * n * n * (outer + d) / 2 * 1e-6 * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill * fill)


def correction_terms(coil):
    w, s, n = coil["w_um"], coil["s_um"], coil["nr_r"]
    radius = coil["d_um"] / 2 + (n - 1) * s + n * w
    return [1.0, s / w, w / radius, math.log(s / w)]


def coupling_terms(coil):
    w, s, n = coil["w_um"], coil["s_um"], coil["nr_r"]
    radius = coil["d_um"] / 2 + (n - 1) * s + n * w
    return [1.0, 1.0 if n % 2 == 0 else 0.0, n, (w + s) / radius, math.sqrt(s / w)]


def fit(coils):
    ratio = np.array([coil["l_total_nh"] * 1e-9 / sheet(coil) for coil in coils])
    coupling = np.array([coil["k"] for coil in coils])
    correction, *_ = np.linalg.lstsq(np.array([correction_terms(coil) for coil in coils]), ratio, rcond=None)
    k, *_ = np.linalg.lstsq(np.array([coupling_terms(coil) for coil in coils]), coupling, rcond=None)
    return correction, k


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    options = parser.parse_args(argv)
    try:
        coils = read(options.table)
    except (OSError, ValueError) as problem:
        print(f"fit_model: {problem}", file=sys.stderr)
        return 1
    correction, k = fit(coils)
    print("correction = [" + ", ".join(f"{value:.5f}" for value in correction) + "]")
    print("coupling = [" + ", ".join(f"{value:.5f}" for value in k) + "]")
    print("coil, current sheet error %, corrected error %, k error")
    for coil in coils:
        bare = sheet(coil)
        reference = coil["l_total_nh"] * 1e-9
        corrected = bare * float(np.dot(correction, correction_terms(coil)))
        k_error = float(np.dot(k, coupling_terms(coil))) - coil["k"]
        print(
            f"{coil['coil']}, {100 * (bare / reference - 1):+.2f}, "
            f"{100 * (corrected / reference - 1):+.2f}, {k_error:+.4f}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
