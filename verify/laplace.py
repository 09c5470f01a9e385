#!/usr/bin/env python3
"""Finite-difference field solve of a coil cross-section: its capacitance to the
substrate with every strip at 1 V, or that of strips driven against each other
in turn. Below the oxide lies either the silicon, taken as a grounded plane, or
more oxide in its place down to the box's grounded floor, which is the
reference of the coil model's substrate branches and so of its Cp.

It shares no code with luncoil, so that it can check luncoil's Cox and Cp.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

# TopMetal2 in um, its bottom counted from the silicon under the shallow
# trench, "SG13G2 Process Specification", section 2.16 Layer Thickness Values
METAL_BOTTOM = 11.23
METAL_THICKNESS = 3.0

# dielectrics over the silicon, the kit's interconnect technology file of
# typical parasitics: oxTopMetal2 (1.5 um of oxide over TopMetal2) and nitTop
OXIDE_EPS = 4.1
OXIDE_OVER_METAL = 1.5
NITRIDE_EPS = 6.6
NITRIDE_THICKNESS = 0.4
AIR_EPS = 1.0

OXIDE_TOP = METAL_BOTTOM + METAL_THICKNESS + OXIDE_OVER_METAL
NITRIDE_TOP = OXIDE_TOP + NITRIDE_THICKNESS

EPS0_FF_PER_UM = 8.8541878128e-3

# The box walls and lid are grounded as well as the silicon, so they take a
# little charge of their own; we keep them 100 um or more from the strips.
BOX_WIDTH = 400.0
BOX_MARGIN = 100.0
BOX_HEIGHT = 200.0
# with oxide in place of the silicon, the floor lies this far below the surface
BOX_DEPTH = 200.0
BELOW = ("silicon", "oxide")

COARSEST_STEP = 2.0
DEFAULT_STEP = 0.5

# sweeps per level, in multiples of the node count along the longer side
FIRST_SWEEPS = 2.0
REFINE_SWEEPS = 0.5


class LaplaceError(Exception):
    pass


@dataclass
class Grid:
    step: float
    x: np.ndarray
    y: np.ndarray
    metal: np.ndarray
    # the potential of each metal node, 0 elsewhere
    fixed: np.ndarray
    across: np.ndarray
    upward: np.ndarray


def strip_edges(strips, width, gap):
    total = strips * width + (strips - 1) * gap
    return [(-total / 2 + k * (width + gap), -total / 2 + k * (width + gap) + width) for k in range(strips)]


def _whole(value, step):
    ratio = value / step
    return abs(ratio - round(ratio)) < 1e-6


def check_arguments(strips, width, gap, step):
    if strips < 1:
        raise LaplaceError(f"need at least one strip, got {strips}")
    for name, value in (("width", width), ("gap", gap), ("grid", step)):
        if not math.isfinite(value):
            raise LaplaceError(f"{name} must be a finite number, got {value}")
    if width <= 0:
        raise LaplaceError(f"width must be positive, got {width}")
    if gap < 0:
        raise LaplaceError(f"gap must not be negative, got {gap}")
    if step <= 0:
        raise LaplaceError(f"grid must be positive, got {step}")
    sizes = [("width", width), ("metal thickness", METAL_THICKNESS)]
    if strips > 1:
        sizes.append(("gap", gap))
    for name, value in sizes:
        if not _whole(value, step):
            raise LaplaceError(f"grid {step} um does not divide the {name} of {value} um")


def level_steps(step):
    steps = [step]
    while steps[-1] * 2 <= COARSEST_STEP * (1 + 1e-9):
        steps.append(steps[-1] * 2)
    return steps[::-1]


# layered dielectric


def floor_height(below):
    if below not in BELOW:
        raise LaplaceError(f"below the oxide lies silicon or oxide, got {below!r}")
    return 0.0 if below == "silicon" else -BOX_DEPTH


def _layer_integrals(top, floor=0.0):
    # running integrals of eps and of 1/eps from the floor up, exact
    # between the breakpoints
    heights = np.array([floor, OXIDE_TOP, NITRIDE_TOP, max(top, NITRIDE_TOP) + 1.0])
    eps = np.array([OXIDE_EPS, NITRIDE_EPS, AIR_EPS])
    thickness = np.diff(heights)
    of_eps = np.concatenate(([0.0], np.cumsum(eps * thickness)))
    of_inverse = np.concatenate(([0.0], np.cumsum(thickness / eps)))
    return (lambda y: np.interp(y, heights, of_eps)), (lambda y: np.interp(y, heights, of_inverse))


def build_grid(edges, step, coarsest, potentials=None, below="silicon"):
    # x nodes count from the left strip edge and y nodes from the metal
    # bottom, so every level keeps the same box and the coarse nodes are a
    # subset of the fine ones. The first row sits 0.5 to 1.5 steps above
    # the grounded floor: the silicon, or the box's floor under oxide.
    total = edges[-1][1] - edges[0][0]
    width = max(BOX_WIDTH, total + 2 * BOX_MARGIN)
    margin = math.ceil((width - total) / 2 / coarsest) * coarsest
    span = math.ceil((total + 2 * margin) / coarsest) * coarsest
    x = edges[0][0] - margin + np.arange(round(span / step) + 1) * step

    floor = floor_height(below)
    under = math.floor((METAL_BOTTOM - floor) / step - 0.5)
    rise = math.ceil((BOX_HEIGHT - METAL_BOTTOM) / coarsest) * coarsest
    rows = np.arange(-under, round(rise / step) + 1) * step + METAL_BOTTOM
    y = np.concatenate(([floor], rows))

    # snap the metal to the nearest nodes, which moves it only on the
    # coarse levels
    def index(values, value):
        return math.floor((value - values[0]) / step + 0.5)

    if potentials is None:
        potentials = [1.0] * len(edges)
    metal = np.zeros((len(y), len(x)), dtype=bool)
    fixed = np.zeros((len(y), len(x)))
    bottom = index(rows, METAL_BOTTOM) + 1
    top = bottom + math.floor(METAL_THICKNESS / step + 0.5)
    for (left, right), volts in zip(edges, potentials, strict=True):
        metal[bottom : top + 1, index(x, left) : index(x, right) + 1] = True
        fixed[bottom : top + 1, index(x, left) : index(x, right) + 1] = volts

    # Sideways faces take the layers in parallel and upward faces in series,
    # so the oxide and nitride tops need not fall on a node. Conductances
    # are in units of eps0.
    of_eps, of_inverse = _layer_integrals(y[-1], floor)
    middle = np.concatenate(([0.0], 0.5 * (y[1:] + y[:-1]), [y[-1]]))
    across = (of_eps(middle[1:]) - of_eps(middle[:-1])) / step
    upward = step / np.diff(of_inverse(y))
    return Grid(step, x, y, metal, fixed, across, upward)


# relaxation


def _relaxation_factor(shape):
    rows, columns = shape
    jacobi = 0.5 * (math.cos(math.pi / (rows - 1)) + math.cos(math.pi / (columns - 1)))
    return 2 / (1 + math.sqrt(1 - jacobi * jacobi))


def relax(grid, potential, sweeps):
    rows, columns = potential.shape
    across = grid.across[1:-1, None]
    north = grid.upward[1:, None]
    south = grid.upward[:-1, None]
    total = 2 * across + north + south
    to_sides, to_north, to_south = across / total, north / total, south / total

    omega = _relaxation_factor(potential.shape)
    free = ~grid.metal[1:-1, 1:-1]
    parity = np.add.outer(np.arange(rows - 2), np.arange(columns - 2)) % 2
    colours = [omega * (free & (parity == c)) for c in (0, 1)]

    inner = potential[1:-1, 1:-1]
    east, west = potential[1:-1, 2:], potential[1:-1, :-2]
    up, down = potential[2:, 1:-1], potential[:-2, 1:-1]
    change = np.empty_like(inner)
    term = np.empty_like(inner)
    for _ in range(sweeps):
        for weight in colours:
            np.add(east, west, out=change)
            change *= to_sides
            np.multiply(up, to_north, out=term)
            change += term
            np.multiply(down, to_south, out=term)
            change += term
            change -= inner
            change *= weight
            inner += change
    return potential


def energy(grid, potential):
    # twice the field energy per um at the strips' potentials, in units of eps0
    sideways = grid.across[:, None] * np.diff(potential, axis=1) ** 2
    vertical = grid.upward[:, None] * np.diff(potential, axis=0) ** 2
    return sideways.sum() + vertical.sum()


# coarse to fine


def _along(values, old, new, axis):
    index = np.clip(np.searchsorted(old, new, side="right") - 1, 0, len(old) - 2)
    share = np.clip((new - old[index]) / (old[index + 1] - old[index]), 0.0, 1.0)
    low = np.take(values, index, axis=axis)
    high = np.take(values, index + 1, axis=axis)
    shape = [1, 1]
    shape[axis] = -1
    return low + share.reshape(shape) * (high - low)


def resample(values, old, new):
    # bilinear, one axis at a time; both grids share the box, so nothing is
    # extrapolated
    return _along(_along(values, old.y, new.y, axis=0), old.x, new.x, axis=1)


def _boundary(grid, potential):
    potential[0, :] = potential[-1, :] = 0.0
    potential[:, 0] = potential[:, -1] = 0.0
    potential[grid.metal] = grid.fixed[grid.metal]
    return potential


def solve(strips, width, gap, step=DEFAULT_STEP, effort=1.0, potentials=None, below="silicon"):
    """Twice the field energy per um of strip length in fF per um, with the strips
    at the given potentials in V (1 V on every strip if none), as (step, value) per
    level. At 1 V on every strip over the silicon it is the capacitance to the
    grounded silicon."""
    check_arguments(strips, width, gap, step)
    floor_height(below)
    edges = strip_edges(strips, width, gap)
    if potentials is None:
        potentials = [1.0] * strips
    if len(potentials) != strips or not all(math.isfinite(volts) for volts in potentials):
        raise LaplaceError(f"need one finite potential for each of {strips} strips, got {potentials}")
    steps = level_steps(step)
    previous = None
    potential = None
    results = []
    for level_step in steps:
        grid = build_grid(edges, level_step, steps[0], potentials, below)
        if previous is None:
            potential = _boundary(grid, np.zeros(grid.metal.shape))
            sweeps = FIRST_SWEEPS
        else:
            potential = _boundary(grid, resample(potential, previous, grid))
            sweeps = REFINE_SWEEPS
        relax(grid, potential, max(1, round(effort * sweeps * max(potential.shape))))
        value = EPS0_FF_PER_UM * energy(grid, potential)
        if not math.isfinite(value) or value < 0 or (value == 0 and any(potentials)):
            raise LaplaceError(f"field solve gave {value} fF/um at a {level_step} um grid")
        results.append((level_step, value))
        previous = grid
    return results


def capacitance(strips, width, gap, step=DEFAULT_STEP, below="silicon"):
    return solve(strips, width, gap, step, below=below)[-1][1]


def alternating(strips, width, gap, step=DEFAULT_STEP, below="oxide"):
    """Capacitance in fF per um of strips at +1/2 V and -1/2 V in turn, so 1 V
    apart: a quarter of twice the energy at +1 V and -1 V."""
    if strips < 2 or gap <= 0:
        raise LaplaceError(f"strips driven against each other need two or more and a gap, got {strips} and {gap}")
    potentials = [(-1.0) ** index for index in range(strips)]
    value = solve(strips, width, gap, step, potentials=potentials, below=below)[-1][1] / 4
    if value <= 0:
        raise LaplaceError(f"{strips} strips driven against each other came out {value} fF/um at a {step} um grid")
    return value


def pair(width, gap, step=DEFAULT_STEP, below="oxide"):
    """Capacitance of two neighbouring strips driven against each other, in fF
    per um: all that the field between them stores, the grounded floor's share
    too (see alternating)."""
    return alternating(2, width, gap, step, below)


def inner(width, gap, step=DEFAULT_STEP, below="oxide"):
    """What each further gap adds inside a row of strips driven in turn, in fF
    per um: half of what six strips hold over four. Rows of an even count have
    no net charge, so the far floor draws the same little on both."""
    value = (alternating(6, width, gap, step, below) - alternating(4, width, gap, step, below)) / 2
    if value <= 0:
        raise LaplaceError(f"the inner gap came out {value} fF/um at a {step} um grid")
    return value


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise LaplaceError(message)


def main(argv=None):
    parser = _Parser(description="Capacitance per um of parallel TopMetal2 strips to the floor, or driven against each other")
    parser.add_argument("--strips", type=int, required=True)
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--gap", type=float, required=True)
    parser.add_argument("--grid", type=float, default=DEFAULT_STEP)
    parser.add_argument("--alternating", action="store_true", help="the strips at +1/2 V and -1/2 V in turn instead")
    parser.add_argument("--below", choices=BELOW, default="silicon", help="grounded silicon, or oxide in its place")
    try:
        options = parser.parse_args(argv)
        if options.alternating:
            value = alternating(options.strips, options.width, options.gap, options.grid, options.below)
        else:
            value = capacitance(options.strips, options.width, options.gap, options.grid, options.below)
    except LaplaceError as problem:
        print(f"laplace: {problem}", file=sys.stderr)
        return 1
    print(f"{'alternating' if options.alternating else 'c'}_per_um_ff = {value:#.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
