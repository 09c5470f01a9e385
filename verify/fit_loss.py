#!/usr/bin/env python3
"""Fits the model's skin and crowding factors to the impedance solves of bars and coils."""

import argparse
import math
import sys

from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_model  # noqa: E402
import impedance  # noqa: E402

MU0 = 4e-7 * math.pi

# typical sheet resistance in ohm per square and thickness in um of the solve's metals
METALS = {layer: (sheet, impedance.thickness(layer)) for layer, sheet in impedance.SHEETS.items()}


class FitError(Exception):
    pass


def read(path, numbers):
    try:
        return fit_model.read(path, numbers)
    except ValueError as problem:
        raise FitError(str(problem)) from None


def skin(p, width, thickness, sheet, frequency):
    """R_ac / R_dc of a bar alone: 1 + z^2 / (c1 + c2 z^c3 (w / t)^c4) with z = w t / delta^2."""
    c1, c2, c3, c4 = p
    depth_squared = sheet * thickness * 1e-6 / (math.pi * frequency * MU0) * 1e12
    z = width * thickness / depth_squared
    return 1.0 + z * z / (c1 + c2 * z**c3 * (width / thickness) ** c4)


def critical_frequency(width, spacing, sheet):
    """Kuhn and Ibrahim's onset of crowding, 3.1 Rsh (w + s) / (2 pi mu0 w^2), in Hz."""
    return 3.1 * sheet * (width + spacing) * 1e-6 / (2 * math.pi * MU0 * (width * 1e-6) ** 2)


def crowding(p, width, spacing, turns, radius, sheet, frequency):
    """Loss added by the neighbouring windings: a (n - 1)^b (w / R)^e x^2 / (1 + c x^2), x = f / f_crit."""
    a, b, c, e = p
    x = frequency / critical_frequency(width, spacing, sheet)
    return a * (turns - 1) ** b * (width / radius) ** e * x * x / (1 + c * x * x)


def fit_skin(bars):
    def residual(p):
        model = np.array([skin(p, bar["w_um"], bar["t_um"], bar["rsh_ohm"], bar["f_ghz"] * 1e9) for bar in bars])
        measured = np.array([bar["r_ac_over_dc"] for bar in bars])
        return (model - measured) / measured

    p = fit_model.levenberg_marquardt(residual, [450.0, 1.0, 1.5, 0.3])
    return p, residual(p)


def coil_radius(row):
    return row["d_um"] / 2 + (row["nr_r"] - 1) * row["s_um"] + row["nr_r"] * row["w_um"]


def model_resistance(skin_p, crowd_p, row):
    frequency = row["f_ghz"] * 1e9
    metal = 0.0
    for layer, key in (("TopMetal2", "r_dc_tm2_ohm"), ("TopMetal1", "r_dc_tm1_ohm")):
        sheet, thickness = METALS[layer]
        factor = skin(skin_p, row["w_um"], thickness, sheet, frequency) if frequency > 0 else 1.0
        metal += row[key] * factor
    if frequency > 0:
        sheet = METALS["TopMetal2"][0]
        metal *= 1 + crowding(crowd_p, row["w_um"], row["s_um"], row["nr_r"], coil_radius(row), sheet, frequency)
    return row["r_vias_ohm"] + metal


def fit_crowding(skin_p, coils):
    def residual(p):
        model = np.array([model_resistance(skin_p, p, row) for row in coils])
        measured = np.array([row["r_ohm"] for row in coils])
        return (model - measured) / measured

    p = fit_model.levenberg_marquardt(residual, [0.1, 1.0, 0.1, 0.7])
    return p, residual(p)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit of the skin and crowding factors")
    parser.add_argument("coils", help="tests/cases/filament_impedance.csv")
    parser.add_argument("bars", help="tests/cases/bar_skin.csv")
    options = parser.parse_args(argv)
    try:
        bars = read(options.bars, ["w_um", "t_um", "rsh_ohm", "f_ghz", "r_ac_over_dc"])
        coils = read(
            options.coils,
            ["w_um", "s_um", "d_um", "nr_r", "f_ghz", "r_ohm", "r_dc_tm2_ohm", "r_dc_tm1_ohm", "r_vias_ohm"],
        )
        band = np.array([row["f_ghz"] in (3.15, 3.6, 4.05) for row in coils])
        if not np.any(band):
            raise FitError(f"{options.coils} holds no solve at 3.15, 3.6 or 4.05 GHz")
        skin_p, skin_error = fit_skin(bars)
        crowd_p, crowd_error = fit_crowding(skin_p, coils)
    except (FitError, OSError) as problem:
        print(f"fit_loss: {problem}", file=sys.stderr)
        return 1
    print("SKIN: [" + ", ".join(f"{value:.6g}" for value in skin_p) + "]")
    print("CROWDING: [" + ", ".join(f"{value:.6g}" for value in crowd_p) + "]")
    print(f"bars: worst error {100 * np.max(np.abs(skin_error)):.2f} %")
    print(f"coils: worst error {100 * np.max(np.abs(crowd_error)):.2f} %, in the band {100 * np.max(np.abs(crowd_error[band])):.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
