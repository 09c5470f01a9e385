#!/usr/bin/env python3
"""Fits the side capacitance of neighbouring windings to the field solve of
TopMetal2 tracks driven against each other in turn, with oxide in place of the
silicon (tests/cases/side_capacitance.csv).

Per um of run, with w' = w + e t, two tracks alone hold
eps0 (a t / s + (b + c ln(s / t)) K(k') / K(k)) with k = s / (s + 2 w'), the
coplanar strips' conformal map, and each further gap inside a row holds
eps0 (a t / s + (b + c ln(s / t)) K(k) / K(k')) with k = sin(pi w' / (2 (w' + s))),
that of a row of strips driven in turn. The first term is the walls, the second
the field over and under the tracks, whose permittivity falls as the spacing
carries it from the oxide over TopMetal2 into the air, and e widens the tracks
by a share of their thickness.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_model  # noqa: E402

EPS0_FF_PER_UM = 8.8541878128e-3
# TopMetal2's thickness in um, as laplace.py has it
THICKNESS = 3.0
START = (5.0, 3.0, 0.0, 1.0)
COLUMNS = {"pair": "pair_ff_per_um", "inner": "inner_ff_per_um"}


class FitError(Exception):
    pass


def elliptic_ratio(k):
    """K(k) / K(k'), by Hilberg's closed forms on either side of k = 1 / sqrt(2)."""
    k = np.asarray(k, dtype=float)
    low = np.minimum(k, math.sqrt(0.5))
    root = np.sqrt(np.sqrt(1 - low * low))
    high = np.sqrt(np.maximum(k, math.sqrt(0.5)))
    return np.where(k <= math.sqrt(0.5), np.pi / np.log(2 * (1 + root) / (1 - root)), np.log(2 * (1 + high) / (1 - high)) / np.pi)


def side(p, kind, width, spacing):
    """Side capacitance in fF per um of two tracks alone ("pair") or of an inner gap ("inner")."""
    a, b, c, e = p
    wide = width + e * THICKNESS
    if kind == "pair":
        ratio = 1 / elliptic_ratio(spacing / (spacing + 2 * wide))
    elif kind == "inner":
        ratio = elliptic_ratio(np.sin(np.pi * wide / (2 * (wide + spacing))))
    else:
        raise FitError(f"no side capacitance of kind {kind!r}")
    return EPS0_FF_PER_UM * (a * THICKNESS / spacing + (b + c * np.log(spacing / THICKNESS)) * ratio)


def fit(rows, kind):
    """a, b, c and e by least squares on the relative error."""
    if len(rows) < len(START):
        raise FitError(f"{len(rows)} rows can't fix {len(START)} constants")
    width = np.array([row["w_um"] for row in rows])
    spacing = np.array([row["s_um"] for row in rows])
    solved = np.array([row[COLUMNS[kind]] for row in rows])
    if np.any(width <= 0) or np.any(spacing <= 0) or np.any(solved <= 0):
        raise FitError("widths, spacings and side capacitances must be positive")
    p = fit_model.levenberg_marquardt(lambda p: side(p, kind, width, spacing) / solved - 1, START, 3000)
    if not all(math.isfinite(value) for value in p):
        raise FitError(f"the fit did not converge: {p}")
    return tuple(float(value) for value in p)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tests/cases/side_capacitance.csv")
    options = parser.parse_args(argv)
    try:
        rows = fit_model.read(options.table, ["w_um", "s_um", *COLUMNS.values()])
        fits = {kind: fit(rows, kind) for kind in COLUMNS}
    except (OSError, ValueError, FitError) as problem:
        print(f"fit_side: {problem}", file=sys.stderr)
        return 1
    for kind, p in fits.items():
        print(f"SIDE_{kind.upper()} = [{p[0]:.6g}, {p[1]:.6g}, {p[2]:.6g}, {p[3]:.6g}]")
    print("w um, s um, pair solve fF/um, fit fF/um, error %, inner solve fF/um, fit fF/um, error %")
    for row in rows:
        line = [f"{row['w_um']:g}", f"{row['s_um']:g}"]
        for kind, column in COLUMNS.items():
            value = float(side(fits[kind], kind, row["w_um"], row["s_um"]))
            line += [f"{row[column]:.5f}", f"{value:.5f}", f"{100 * (value / row[column] - 1):+.2f}"]
        print(", ".join(line))
    return 0


if __name__ == "__main__":
    sys.exit(main())
