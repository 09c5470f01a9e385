#!/usr/bin/env python3
"""The coil's loss by the model and by the impedance solve, as the tables of doc/coil_model.rst."""

import argparse
import math
import sys

from verify import fit_loss, impedance
from verify.model_table import values

BAND = (3.15, 3.6, 4.05)

# crowding is taken to set in where it adds 10 % to the loss of the same strips
# alone, which is where Kuhn and Ibrahim's 1 + (f / f_crit)^2 / 10 reaches 1.1
ONSET_RISE = 1.10


class Bars:
    """R_ac / R_dc of a strip alone, solved once for each width, metal and frequency."""

    def __init__(self):
        self.known = {}

    def factor(self, width, layer, frequency):
        key = (width, layer)
        if key not in self.known:
            net = impedance.bar(width, 300.0, layer)
            self.known[key] = (net, impedance.solve(net, 0.0)[0], {})
        net, direct, solved = self.known[key]
        if frequency not in solved:
            solved[frequency] = impedance.solve(net, frequency)[0] / direct
        return solved[frequency]

    def alone(self, row, frequency):
        """The coil's loss if each strip carried its current alone, in ohm."""
        return (
            row["r_vias_ohm"]
            + row["r_dc_tm2_ohm"] * self.factor(row["w_um"], "TopMetal2", frequency)
            + row["r_dc_tm1_ohm"] * self.factor(row["w_um"], "TopMetal1", frequency)
        )


def onset(rows, bars):
    """Lowest frequency where the solve's loss is ONSET_RISE times that of the strips alone, by log interpolation."""
    points = [(row["f_ghz"] * 1e9, row["r_ohm"] / bars.alone(row, row["f_ghz"] * 1e9)) for row in rows if row["f_ghz"] > 0]
    points.sort()
    for (f0, r0), (f1, r1) in zip(points, points[1:]):
        if r0 < ONSET_RISE <= r1:
            share = (ONSET_RISE - r0) / (r1 - r0)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    if points and points[0][1] >= ONSET_RISE:
        return -points[0][0]
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--table", default="tests/cases/filament_impedance.csv")
    options = parser.parse_args(argv)
    rows = fit_loss.read(
        options.table,
        ["w_um", "s_um", "d_um", "nr_r", "f_ghz", "r_ohm", "l_nh", "r_dc_tm2_ohm", "r_dc_tm1_ohm", "r_vias_ohm"],
    )
    bars = Bars()

    print("loss: cell, f GHz, Rs model ohm, Rs solve ohm, error %, Rac/Rdc model, Rac/Rdc solve, L model nH, "
          "L solve nH, error %, Q model, Q solve, error %, crowding share of the solve's loss %")
    onsets = []
    for cell in options.cells:
        own = [row for row in rows if row["coil"] == cell]
        if not own:
            raise RuntimeError(f"no solve of {cell} in {options.table}")
        mine = values(cell)
        direct = next(row for row in own if row["f_ghz"] == 0)
        for ghz in BAND:
            row = next((row for row in own if row["f_ghz"] == ghz), None)
            if row is None:
                raise RuntimeError(f"no solve of {cell} at {ghz} GHz")
            tag = f"{ghz:.2f}ghz"
            rs, q, inductance = mine[f"rs_{tag}_ohm"], mine[f"q_{tag}"], mine[f"l_{tag}_nh"]
            q_solve = 2 * math.pi * ghz * 1e9 * row["l_nh"] * 1e-9 / row["r_ohm"]
            crowding = 1 - bars.alone(row, ghz * 1e9) / row["r_ohm"]
            print(f"{cell}, {ghz:.2f}, {rs:.3f}, {row['r_ohm']:.3f}, {100 * (rs / row['r_ohm'] - 1):+.1f}, "
                  f"{rs / mine['rs_dc_ohm']:.3f}, {row['r_ohm'] / direct['r_ohm']:.3f}, {inductance:.4f}, "
                  f"{row['l_nh']:.4f}, {100 * (inductance / row['l_nh'] - 1):+.2f}, {q:.2f}, {q_solve:.2f}, "
                  f"{100 * (q / q_solve - 1):+.1f}, {100 * crowding:.0f}")
        critical = fit_loss.critical_frequency(direct["w_um"], direct["s_um"], fit_loss.METALS["TopMetal2"][0])
        onsets.append((cell, direct, critical, onset(own, bars)))

    print("onset: cell, w um, s um, turns, f_crit GHz, solve GHz")
    for cell, direct, critical, found in onsets:
        if found is None:
            text = "above 8"
        elif found < 0:
            text = f"below {-found / 1e9:.2f}"
        else:
            text = f"{found / 1e9:.2f}"
        print(f"{cell}, {direct['w_um']:g}, {direct['s_um']:g}, {direct['nr_r']:g}, {critical / 1e9:.2f}, {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
