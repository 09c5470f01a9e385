#!/usr/bin/env python3
"""Filament impedance of a drawn coil: R + j omega L over the filaments of the inductance proof."""

import os

# one BLAS thread, because the bench runs one solve on each core
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse  # noqa: E402
import math  # noqa: E402
import sys  # noqa: E402
from dataclasses import dataclass  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import neumann  # noqa: E402
from neumann import CoilError  # noqa: E402

# typical sheet resistance in ohm per square, "SG13G2 Process Specification",
# 2.13 (RSTM2, RSTM1), and one TopVia2 in ohm, 2.14 (RTV2)
SHEETS = {"TopMetal2": 0.011, "TopMetal1": 0.018}
VIA_OHM = 1.1

FREQUENCIES = (3.15e9, 3.6e9, 4.05e9)
PARTS = {"": ("LA", "LB"), "half1_": ("LA", "LC"), "half2_": ("LC", "LB")}

# graded grid of the solve, from the convergence table of the coil model page
ACROSS = 10
THROUGH = 4


@dataclass
class Network:
    fil: neumann.Filaments
    inductance: np.ndarray
    resistance: np.ndarray
    pieces: int
    vias_ohm: float
    layers: list

    def metal_dc(self, layer):
        """DC resistance of the pieces on one metal, in ohm."""
        conductance = np.bincount(self.fil.piece, 1.0 / self.resistance, self.pieces)
        return float(sum(1.0 / conductance[index] for index, name in enumerate(self.layers) if name == layer))


def thickness(layer):
    bottom, top = neumann.HEIGHTS[layer]
    return top - bottom


def network(path, vias=(), across=ACROSS, through=THROUGH, sheets=None):
    """Filaments of the path on a grid graded toward the faces, with their R and partial L."""
    sheets = SHEETS if sheets is None else sheets
    if not path:
        raise CoilError("the path holds no metal")
    fil = neumann.filaments(path, across, through, graded=True)
    layers = [path[owner].layer for owner in fil.piece]
    resistivity = np.array([sheets[layer] * thickness(layer) for layer in layers])
    length = np.linalg.norm(fil.end - fil.start, axis=1)
    if any(count < 1 for count in vias):
        raise CoilError("a TopVia2 array holds no via")
    return Network(
        fil,
        neumann.inductance_matrix(fil, sections=True),
        resistivity * length / (fil.width * fil.thickness),
        len(path),
        sum(VIA_OHM / count for count in vias),
        [piece.layer for piece in path],
    )


def solve(net, frequency):
    """Resistance in ohm and inductance in H between the path's ends.

    The filaments of one piece are in parallel between its end nodes and the
    pieces are in series. At 0 Hz the current divides by conductance.
    """
    if frequency < 0:
        raise CoilError(f"negative frequency {frequency}")
    owner = net.fil.piece
    if frequency == 0:
        conductance = 1.0 / net.resistance
        per_piece = np.bincount(owner, conductance, net.pieces)
        current = conductance / per_piece[owner]
        return float(np.sum(1.0 / per_piece)) + net.vias_ohm, float(current @ net.inductance @ current)

    omega = 2 * math.pi * frequency
    impedance = omega * net.inductance * 1j
    impedance[np.diag_indices(len(owner))] += net.resistance
    incidence = np.zeros((len(owner), net.pieces))
    incidence[np.arange(len(owner)), owner] = 1.0
    admittance = incidence.T @ np.linalg.solve(impedance, incidence)
    total = np.sum(np.linalg.solve(admittance, np.ones(net.pieces))) + net.vias_ohm
    return float(total.real), float(total.imag / omega)


def bar(width, length=200.0, layer="TopMetal2", across=ACROSS, through=THROUGH, sheets=None):
    """A straight bar alone, as the reference of the skin effect without neighbours."""
    piece = neumann.Piece(layer, (0.0, 0.0), (length, 0.0), width)
    return network([piece], (), across, through, sheets)


def coil_figures(coil, frequencies=FREQUENCIES, across=ACROSS, through=THROUGH, sheets=None, parts=PARTS):
    figures = {}
    for prefix, (source, sink) in parts.items():
        net = network(neumann.trace(coil, source, sink), neumann.via_arrays(coil, source, sink), across, through, sheets)
        resistance, inductance = solve(net, 0.0)
        figures[f"{prefix}r_dc_ohm"] = resistance
        figures[f"{prefix}r_dc_tm2_ohm"] = net.metal_dc("TopMetal2")
        figures[f"{prefix}r_dc_tm1_ohm"] = net.metal_dc("TopMetal1")
        figures[f"{prefix}r_vias_ohm"] = net.vias_ohm
        figures[f"{prefix}l_dc_nh"] = inductance * 1e9
        for frequency in frequencies:
            resistance, inductance = solve(net, frequency)
            if resistance <= 0 or inductance <= 0:
                raise CoilError(f"{source} to {sink} at {frequency / 1e9:.2f} GHz gave R {resistance} and L {inductance}")
            tag = f"{frequency / 1e9:.2f}ghz"
            figures[f"{prefix}r_{tag}_ohm"] = resistance
            figures[f"{prefix}l_{tag}_nh"] = inductance * 1e9
            figures[f"{prefix}q_{tag}"] = 2 * math.pi * frequency * inductance / resistance
    return figures


def card(figures, source, frequencies=FREQUENCIES):
    names = " ".join(f"card_f{index}={frequency:.4g}" for index, frequency in enumerate(frequencies, 1))
    tags = [(index, f"{frequency / 1e9:.2f}ghz") for index, frequency in enumerate(frequencies, 1)]
    losses = " ".join(f"card_rs{index}={figures[f'r_{tag}_ohm']:.5f}" for index, tag in tags)
    inductances = " ".join(f"card_ls{index}={figures[f'l_{tag}_nh']:.5f}n" for index, tag in tags)
    return (
        f"* generated by verify/impedance.py from {source}: Rs and L from LA to LB at the typical corner\n"
        f".param {names}\n.param {losses}\n.param {inductances}\n"
    )


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CoilError(message)


def main(argv=None):
    parser = _Parser(description="Filament impedance of a coil GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--across", type=int, default=ACROSS)
    parser.add_argument("--through", type=int, default=THROUGH)
    parser.add_argument("--rsh-tm2", type=float, default=SHEETS["TopMetal2"])
    parser.add_argument("--rsh-tm1", type=float, default=SHEETS["TopMetal1"])
    parser.add_argument("--frequency", type=float, action="append", help="in GHz; default 3.15, 3.6 and 4.05")
    parser.add_argument("--whole", action="store_true", help="LA to LB only, without the halves")
    parser.add_argument("--card")
    try:
        options = parser.parse_args(argv)
        sheets = {"TopMetal2": options.rsh_tm2, "TopMetal1": options.rsh_tm1}
        if min(sheets.values()) <= 0:
            raise CoilError("a sheet resistance is not positive")
        frequencies = tuple(value * 1e9 for value in options.frequency) if options.frequency else FREQUENCIES
        if options.card and frequencies != FREQUENCIES:
            raise CoilError("a card is written at the three frequencies of the band only")
        coil = neumann.read_coil(options.gds, options.cell)
        parts = {"": PARTS[""]} if options.whole else PARTS
        figures = coil_figures(coil, frequencies, options.across, options.through, sheets, parts)
        if options.card:
            Path(options.card).write_text(card(figures, options.gds))
    except (CoilError, OSError) as problem:
        print(f"impedance: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
