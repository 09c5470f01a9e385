#!/usr/bin/env python3
"""Fits the side capacitance of neighbouring windings to the field solve of two
TopMetal2 tracks driven against each other (tests/cases/side_capacitance.csv).

The form, per um of run: eps0 (a t / s + b ln(1 + c w / s)) / (1 + d (s / h)^2),
a wall-to-wall term and a fringe term over the top and bottom faces, both cut
down as the spacing grows towards the height over the silicon, which then takes
the field.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_model  # noqa: E402

EPS0_FF_PER_UM = 8.8541878128e-3
# TopMetal2's thickness and its bottom's height over the silicon, in um, as laplace.py has them
THICKNESS = 3.0
HEIGHT = 11.23
START = (6.0, 0.3, 1000.0, 0.5)


class FitError(Exception):
    pass


def side(p, width, spacing):
    """Side capacitance in fF per um."""
    a, b, c, d = p
    return (
        EPS0_FF_PER_UM
        * (a * THICKNESS / spacing + b * np.log(1 + c * width / spacing))
        / (1 + d * (spacing / HEIGHT) ** 2)
    )


def fit(rows):
    """a, b, c and d by least squares on the relative error."""
    if len(rows) < len(START):
        raise FitError(f"{len(rows)} rows can't fix {len(START)} constants")
    width = np.array([row["w_um"] for row in rows])
    spacing = np.array([row["s_um"] for row in rows])
    solved = np.array([row["side_ff_per_um"] for row in rows])
    if np.any(width <= 0) or np.any(spacing <= 0) or np.any(solved <= 0):
        raise FitError("widths, spacings and side capacitances must be positive")
    p = fit_model.levenberg_marquardt(lambda p: side(p, width, spacing) / solved - 1, START, 3000)
    if not all(math.isfinite(value) for value in p):
        raise FitError(f"the fit did not converge: {p}")
    return tuple(float(value) for value in p)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tests/cases/side_capacitance.csv")
    options = parser.parse_args(argv)
    try:
        rows = fit_model.read(options.table, ["w_um", "s_um", "side_ff_per_um"])
        p = fit(rows)
    except (OSError, ValueError, FitError) as problem:
        print(f"fit_side: {problem}", file=sys.stderr)
        return 1
    print(f"SIDE = [{p[0]:.6g}, {p[1]:.6g}, {p[2]:.6g}, {p[3]:.6g}]")
    print("w um, s um, solve fF/um, fit fF/um, error %")
    for row in rows:
        value = side(p, row["w_um"], row["s_um"])
        print(
            f"{row['w_um']:g}, {row['s_um']:g}, {row['side_ff_per_um']:.5f}, {value:.5f}, "
            f"{100 * (value / row['side_ff_per_um'] - 1):+.2f}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
