#!/usr/bin/env python3
"""Field solve of the silicon under a drawn coil: its differential substrate conductance and capacitance,
and the coil's differential capacitance in the same box with oxide in place of the silicon."""

import os

# one BLAS thread, because the table runs one solve on each core
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse  # noqa: E402
import math  # noqa: E402
import sys  # noqa: E402
from dataclasses import dataclass, field, replace  # noqa: E402
from pathlib import Path  # noqa: E402

import gdstk  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import neumann  # noqa: E402
from neumann import CoilError  # noqa: E402

EPSILON0 = 8.8541878128e-12

# stack, "SG13G2 Process Specification", section 1.1, Fig. 1.1.1 and 1.1.2, and
# section 2.16 (TPASS1, TPASS2): oxide from the silicon to 1.5 um over TopMetal2,
# then 0.4 um of nitride and air
OXIDE = 4.1
NITRIDE = 6.6
SILICON = 11.9
OXIDE_TOP = neumann.HEIGHTS["TopMetal2"][1] + 1.5
NITRIDE_THICKNESS = 0.4
EPI_UM, EPI_OHM_CM = 3.75, 20.0
BULK_UM, BULK_OHM_CM = 750.0, 50.0

# The grounded lid closes the box above so that the uniform mode is defined.
LID_UM = 1000.0

# tie ring and box in um
TIE_DISTANCE = 20.0
TIE_WIDTH = 2.0
MARGIN = 30.0

# grid step in um
STEP = 1.0

# Panel planes through each metal's thickness. One plane at the metal's bottom
# leaves out the walls. More planes stand for a thick conductor; the field that
# slips between them into the metal only lowers the figure, so it is a lower
# bound that rises towards the thick conductor's as the planes close up.
PLANES = 1

FREQUENCY_GHZ = 3.6

# Aliases of each mode on the grid are summed this many times around, with the
# planes taken apart. That holds while the step is well under the 4.8 um between
# the metal planes.
ALIASES = 4

TOLERANCE = 1e-7
MAX_ITERATIONS = 3000

# longest piece of path for the inductive drop, in um
CHUNK_UM = 10.0


@dataclass
class Layer:
    thickness: float
    permittivity: float
    resistivity: float = math.inf

    def complex_permittivity(self, omega):
        if math.isinf(self.resistivity):
            return complex(self.permittivity)
        return self.permittivity - 1j / (self.resistivity * 1e-2 * omega * EPSILON0)


@dataclass
class Stack:
    """Silicon layers from the surface down and dielectric layers from the surface up, in um."""

    silicon: list = field(default_factory=lambda: [Layer(EPI_UM, SILICON, EPI_OHM_CM), Layer(BULK_UM, SILICON, BULK_OHM_CM)])
    dielectric: list = field(default_factory=lambda: [Layer(OXIDE_TOP, OXIDE), Layer(NITRIDE_THICKNESS, NITRIDE)])
    lid: float = LID_UM
    backside: str = "grounded"

    def lossless(self):
        """The same box with oxide in place of the silicon."""
        return replace(self, silicon=[Layer(sum(layer.thickness for layer in self.silicon), OXIDE)])


@dataclass
class Grid:
    """Square cells of step um, the first one's corner at origin."""

    origin: tuple
    shape: tuple
    step: float

    @property
    def size(self):
        return (self.shape[0] * self.step, self.shape[1] * self.step)

    def centres(self, axis):
        return self.origin[axis] + (np.arange(self.shape[axis]) + 0.5) * self.step


@dataclass
class Plane:
    height: float
    cells: np.ndarray
    potential: np.ndarray


# one mode in z


def _hyperbolic(k, thickness):
    # k coth(k d) and k csch(k d) from exp(-2 k d), so that large k d stays finite
    x = k * thickness
    small = x < 1e-8
    x = np.where(small, 1.0, x)
    decay = np.exp(-2.0 * x)
    denominator = -np.expm1(-2.0 * x)
    coth = np.where(small, 1.0 / thickness, k * (1.0 + decay) / denominator)
    csch = np.where(small, 1.0 / thickness, k * 2.0 * np.sqrt(decay) / denominator)
    return coth, csch


def _through(admittance, layer, k, omega):
    # into a layer whose far side sees the given admittance
    eps = layer.complex_permittivity(omega)
    coth, csch = _hyperbolic(k, layer.thickness)
    return eps * coth - (eps * csch) ** 2 / (eps * coth + admittance)


def _grounded(layer, k, omega):
    return layer.complex_permittivity(omega) * _hyperbolic(k, layer.thickness)[0]


def _insulated(layer, k, omega):
    eps = layer.complex_permittivity(omega)
    coth, csch = _hyperbolic(k, layer.thickness)
    return eps * (coth - csch * csch / coth)


def below_surface(stack, k, omega):
    """Admittance of the silicon seen from its surface, per unit area and over eps0."""
    layers = stack.silicon[::-1]
    admittance = (_grounded if stack.backside == "grounded" else _insulated)(layers[0], k, omega)
    for layer in layers[1:]:
        admittance = _through(admittance, layer, k, omega)
    return admittance


def green(stack, heights, k, omega):
    """Potential at each plane for unit charge density on each, over 1 / eps0, at wavenumbers k in 1/um."""
    oxide = stack.dielectric[0]
    if heights[0] < 0 or heights[-1] >= oxide.thickness or any(b <= a for a, b in zip(heights, heights[1:])):
        raise CoilError("the panel planes must rise inside the first dielectric layer")
    air = stack.lid - sum(layer.thickness for layer in stack.dielectric)
    if air <= 0:
        raise CoilError("the lid must be above the dielectric")
    count = len(heights)

    # nodal admittance of the planes, tridiagonal
    diagonal = np.zeros((count, *k.shape), complex)
    coupling = np.zeros((max(count - 1, 0), *k.shape), complex)
    low = below_surface(stack, k, omega)
    if heights[0] > 0:
        low = _through(low, Layer(heights[0], oxide.permittivity), k, omega)
    diagonal[0] += low
    for index in range(count - 1):
        coth, csch = _hyperbolic(k, heights[index + 1] - heights[index])
        diagonal[index] += oxide.permittivity * coth
        diagonal[index + 1] += oxide.permittivity * coth
        coupling[index] = -oxide.permittivity * csch
    high = _grounded(Layer(air, 1.0), k, omega)
    for layer in stack.dielectric[:0:-1]:
        high = _through(high, layer, k, omega)
    diagonal[-1] += _through(high, Layer(oxide.thickness - heights[-1], oxide.permittivity), k, omega)

    # inverse, one column at a time by elimination down and back up
    inverse = np.zeros((count, count, *k.shape), complex)
    for column in range(count):
        right = np.zeros((count, *k.shape), complex)
        right[column] = 1.0
        pivot = diagonal.copy()
        for row in range(1, count):
            factor = coupling[row - 1] / pivot[row - 1]
            pivot[row] = pivot[row] - factor * coupling[row - 1]
            right[row] = right[row] - factor * right[row - 1]
        inverse[-1, column] = right[-1] / pivot[-1]
        for row in range(count - 2, -1, -1):
            inverse[row, column] = (right[row] - coupling[row] * inverse[row + 1, column]) / pivot[row]
    return inverse


def local_permittivity(stack, height, omega):
    """Sum of the permittivities either side of a plane, which alone set its short modes."""
    oxide = stack.dielectric[0].permittivity
    if height > 0:
        return 2 * oxide
    return oxide + stack.silicon[0].complex_permittivity(omega)


# cosine transforms along one axis


def dct(values, axis):
    """X_m = sum over i of x_i cos(pi m (2 i + 1) / 2 N), for complex x."""
    x = np.moveaxis(values, axis, -1)
    count = x.shape[-1]
    spectrum = np.fft.fft(np.concatenate([x[..., ::2], x[..., 1::2][..., ::-1]], axis=-1), axis=-1)
    turn = np.exp(-0.5j * np.pi * np.arange(count) / count)
    mirrored = np.roll(spectrum[..., ::-1], 1, axis=-1)
    return np.moveaxis(0.5 * (turn * spectrum + np.conj(turn) * mirrored), -1, axis)


def idct(values, axis):
    """x_i = sum over m of X_m cos(pi m (2 i + 1) / 2 N), the transpose of dct."""
    count = values.shape[axis]
    x = np.moveaxis(values, axis, -1) * (count / 2)
    x[..., 0] *= 2
    mirrored = np.concatenate([np.zeros_like(x[..., :1]), x[..., :0:-1]], axis=-1)
    turn = np.exp(0.5j * np.pi * np.arange(count) / count)
    z = np.fft.ifft(turn * (x - 1j * mirrored), axis=-1)
    result = np.empty_like(z)
    half = (count + 1) // 2
    result[..., ::2] = z[..., :half]
    result[..., 1::2] = z[..., half:][..., ::-1]
    return np.moveaxis(result, -1, axis)


# the panels' potential matrix


def _mode_factors(count, length, aliases):
    # Each mode m of a grid of count cells takes the same values at the cell
    # centres as its aliases 2 p N -+ m, up to a sign that squares away. Rows are
    # the mode and its aliases, with their wavenumbers and their series weight
    # times the square of the cell-average factor.
    m = np.arange(count, dtype=float)
    orders = [m]
    for p in range(1, aliases + 1):
        orders += [2 * p * count - m, 2 * p * count + m]
    orders = np.array(orders)
    weight = np.where(orders == 0, 1.0, 2.0) / length
    average = np.sinc(orders / (2 * count))

    # for m = 0 the orders 2 p N - m and 2 p N + m are one mode
    weight[1::2, 0] = 0.0
    return np.pi * orders / length, weight * average**2


class Operator:
    """Cell-averaged potential of every panel for the panels' charges, over 1 / (eps0 um)."""

    def __init__(self, grid, stack, planes, omega, aliases=ALIASES):
        self.grid = grid
        self.planes = planes
        heights = [plane.height for plane in planes]
        kx, fx = _mode_factors(grid.shape[0], grid.size[0], aliases)
        ky, fy = _mode_factors(grid.shape[1], grid.size[1], aliases)
        self.weights = green(stack, heights, np.hypot(kx[0][:, None], ky[0][None, :]), omega) * (fx[0][:, None] * fy[0][None, :])

        # aliases, each plane alone
        aliased = np.zeros(grid.shape)
        for a in range(len(kx)):
            rows = slice(1, None) if a == 0 else slice(None)
            terms = fx[a][None, :, None] * fy[rows, None, :] / np.hypot(kx[a][None, :, None], ky[rows, None, :])
            aliased += terms.sum(axis=0)
        for index, height in enumerate(heights):
            self.weights[index, index] += aliased / local_permittivity(stack, height, omega)

        # Jacobi, from a cell's own potential away from the walls
        half = np.where(np.arange(grid.shape[0]) == 0, 1.0, 0.5)[:, None] * np.where(np.arange(grid.shape[1]) == 0, 1.0, 0.5)[None, :]
        self.diagonal = [np.sum(self.weights[index, index] * half) for index in range(len(planes))]
        self.sizes = [int(plane.cells.sum()) for plane in planes]
        self.applied = 0

    def split(self, vector):
        return np.split(vector, np.cumsum(self.sizes)[:-1])

    def apply(self, vector):
        self.applied += 1
        spectra = {}
        for index, (plane, charges) in enumerate(zip(self.planes, self.split(vector))):
            if len(charges):
                sheet = np.zeros(self.grid.shape, complex)
                sheet[plane.cells] = charges
                spectra[index] = dct(dct(sheet, 0), 1)
        result = []
        for index in spectra:
            total = sum(self.weights[index, other] * spectrum for other, spectrum in spectra.items())
            result.append(idct(idct(total, 0), 1)[self.planes[index].cells])
        return np.concatenate(result)

    def precondition(self, vector):
        return np.concatenate([part / scale for part, scale in zip(self.split(vector), self.diagonal)])


def solve(operator, potential, tolerance=TOLERANCE, limit=MAX_ITERATIONS):
    """Panel charges for the panel potentials by conjugate orthogonal gradients, and the iterations taken."""
    charge = np.zeros(len(potential), complex)
    residual = potential.astype(complex)
    norm = np.linalg.norm(residual)
    if norm == 0:
        return charge, 0
    step = operator.precondition(residual)
    direction = step.copy()
    rho = residual @ step
    for iteration in range(1, limit + 1):
        image = operator.apply(direction)
        alpha = rho / (direction @ image)
        charge += alpha * direction
        residual -= alpha * image
        if np.linalg.norm(residual) < tolerance * norm:
            return charge, iteration
        step = operator.precondition(residual)
        rho, previous = residual @ step, rho
        direction = step + (rho / previous) * direction
    raise CoilError(f"the solve did not converge in {limit} iterations")


# the drawn coil


@dataclass
class Drawn:
    coil: neumann.Coil
    ind: list
    metals: dict


def read_drawn(path, cell=None):
    """The coil's strips, and its IND and its metal polygons clipped to IND."""
    coil = neumann.read_coil(path, cell)
    top = neumann._top_cell(neumann._read_library(path), cell)
    ind = neumann._merged(neumann._shapes(top, neumann.IND_DRAWING))
    metals = {layer: gdstk.boolean(neumann._shapes(top, number), ind, "and") for layer, number in neumann.METALS.items()}
    return Drawn(coil, ind, metals)


def _drops(pieces, linear):
    # place along the path from LA and the drop up to it, at the ends of each chunk
    chunks = []
    for piece in pieces:
        count = max(1, math.ceil(piece.length / CHUNK_UM))
        start, end = np.array(piece.start), np.array(piece.end)
        for index in range(count):
            a = start + (end - start) * index / count
            b = start + (end - start) * (index + 1) / count
            chunks.append(neumann.Piece(piece.layer, tuple(a), tuple(b), piece.width))
    places = np.concatenate([[0.0], np.cumsum([chunk.length for chunk in chunks])])
    if linear:
        return places, places
    fil = neumann.filaments(chunks, 1, 1)
    return places, np.concatenate([[0.0], np.cumsum(neumann.inductance_matrix(fil) @ fil.share)])


def node_potentials(coil, linear=False):
    """Potential of every node of the coil's strips for LA at +1/2 and LB at -1/2."""
    graph = coil.graph
    steps = neumann._route(coil, "LA", "LB")
    path = [steps[0][0]] + [b for _, b, _, _ in steps]
    along = [0.0]
    for a, b, index, _ in steps:
        along.append(along[-1] + (0.0 if index is None else math.dist(graph.points[a], graph.points[b])))
    on_path = dict(zip(path, along))

    junction = next((a for a, _, _, _ in neumann._route(coil, "LC", "LA") if a in on_path), None)
    if junction is None or not 0 < on_path[junction] < along[-1]:
        raise CoilError("the centre tap meets the path from LA to LB at neither half")

    places, drops = _drops(neumann.trace(coil, "LA", "LB"), linear)
    if abs(places[-1] - along[-1]) > 1e-6 * along[-1]:
        raise CoilError("the traced and the routed path differ in length")
    if np.any(np.diff(drops) <= 0):
        raise CoilError("the drop along the path does not grow at every step")
    middle, total = float(np.interp(on_path[junction], places, drops)), drops[-1]
    potential = {}
    for node, drop in zip(path, np.interp(along, places, drops)):
        potential[node] = 0.5 * (1 - drop / middle) if drop <= middle else -0.5 * (drop - middle) / (total - middle)

    # dead ends and the tap carry no current, so they keep the potential where they leave the path
    neighbours = {}
    for a, b, *_ in [*graph.pieces, *graph.links]:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    queue = list(path)
    for node in queue:
        for other in neighbours.get(node, []):
            if other not in potential:
                potential[other] = potential[node]
                queue.append(other)
    return potential


def _fft_size(count):
    # next even count with no prime factor above 5
    count += count % 2
    while True:
        rest = count
        for prime in (2, 3, 5):
            while rest % prime == 0:
                rest //= prime
        if rest == 1:
            return count
        count += 2


def tie_ring(ind, distance, width):
    outer = gdstk.offset(ind, distance + width, join="miter")
    inner = gdstk.offset(ind, distance, join="miter")
    return gdstk.boolean(outer, inner, "not")


def coil_grid(ind, reach, step):
    """Grid over IND and reach um around it, centred on IND so that a symmetric coil stays symmetric."""
    low = np.min([polygon.points.min(axis=0) for polygon in ind], axis=0) - reach
    high = np.max([polygon.points.max(axis=0) for polygon in ind], axis=0) + reach
    centre = (low + high) / 2
    shape = tuple(_fft_size(math.ceil((high[axis] - low[axis]) / step)) for axis in range(2))
    return Grid(tuple(centre[axis] - shape[axis] * step / 2 for axis in range(2)), shape, step)


def coverage(grid, polygons):
    """Share of each cell inside the polygons, from the polygons cut along the grid lines."""
    cover = np.zeros(grid.shape)
    if not polygons:
        return cover
    columns = list(grid.origin[0] + np.arange(1, grid.shape[0]) * grid.step)
    rows = list(grid.origin[1] + np.arange(1, grid.shape[1]) * grid.step)
    for i, column in enumerate(gdstk.slice(polygons, columns, "x")):
        if column:
            for j, cell in enumerate(gdstk.slice(column, rows, "y")):
                if cell:
                    cover[i, j] = sum(piece.area() for piece in cell)
    return cover / grid.step**2


def dither(cover):
    """Whole cells whose area follows the coverage, by Floyd and Steinberg's error diffusion.

    A strip at 45 degrees crosses every row of the grid at the same phase, so
    cells taken by their centres make it too wide or too narrow all along. With
    the error carried on, the area is right over a few cells, which is all that
    the silicon several um below can see.
    """
    carried = cover.copy()
    cells = np.zeros(cover.shape, bool)
    count, length = cover.shape
    covered = cover.any(axis=1)
    for i in np.nonzero(covered | np.roll(covered, 1))[0]:
        row = carried[i]
        touched = np.nonzero(row)[0]
        if len(touched) == 0:
            continue
        below = carried[i + 1] if i + 1 < count else np.zeros(length)
        for j in range(touched[0], min(length, touched[-1] + 2)):
            value = row[j]
            if value == 0.0:
                continue
            taken = value >= 0.5
            cells[i, j] = taken
            error = value - taken
            if j + 1 < length:
                row[j + 1] += error * 7 / 16
                below[j + 1] += error / 16
            if j > 0:
                below[j - 1] += error * 3 / 16
            below[j] += error * 5 / 16
    return cells


def cell_potentials(grid, cells, coil, layer, potential):
    """Potential of each cell, from the nearest strip of its layer and the place along it."""
    graph = coil.graph
    strips = [(a, b) for a, b, _, piece_layer in graph.pieces if piece_layer == layer]
    if not strips:
        raise CoilError(f"no {layer} strip inside IND")
    start = np.array([graph.points[a] for a, _ in strips])
    end = np.array([graph.points[b] for _, b in strips])
    first = np.array([potential[a] for a, _ in strips])
    last = np.array([potential[b] for _, b in strips])
    along = end - start
    span = np.maximum(np.sum(along * along, axis=1), 1e-12)

    index = np.nonzero(cells)
    points = np.stack([grid.centres(0)[index[0]], grid.centres(1)[index[1]]], axis=1)
    values = np.empty(len(points))
    for part in range(0, len(points), 4096):
        chunk = points[part : part + 4096]
        offset = chunk[:, None, :] - start[None, :, :]
        t = np.clip(np.sum(offset * along[None], axis=2) / span[None], 0.0, 1.0)
        distance = np.hypot(*np.moveaxis(offset - t[..., None] * along[None], 2, 0))
        nearest = np.argmin(distance, axis=1)
        rows = np.arange(len(chunk))
        values[part : part + 4096] = first[nearest] + t[rows, nearest] * (last[nearest] - first[nearest])
    return values


# the solve


@dataclass
class Setup:
    tie_distance: float = TIE_DISTANCE
    tie_width: float = TIE_WIDTH
    margin: float = MARGIN
    step: float = STEP
    backside: str = "grounded"
    linear: bool = False
    aliases: int = ALIASES
    tolerance: float = TOLERANCE
    planes: int = PLANES


def metal_heights(layer, planes):
    """Heights of the panel planes of one metal: its bottom, or evenly from its bottom to its top."""
    if planes < 1:
        raise CoilError(f"each metal needs at least one panel plane, got {planes}")
    bottom, top = neumann.HEIGHTS[layer]
    if planes == 1:
        return [bottom]
    return [bottom + (top - bottom) * index / (planes - 1) for index in range(planes)]


def panels(drawn, setup):
    """The grid, and the tie plane and the metal planes with their potentials."""
    grid = coil_grid(drawn.ind, setup.tie_distance + setup.tie_width + setup.margin, setup.step)
    potential = node_potentials(drawn.coil, setup.linear)
    tie = dither(coverage(grid, tie_ring(drawn.ind, setup.tie_distance, setup.tie_width)))
    if not tie.any():
        raise CoilError(f"the tie ring takes no cell at a {setup.step:g} um step")
    planes = [Plane(0.0, tie, np.zeros(int(tie.sum())))]
    for layer in ("TopMetal1", "TopMetal2"):
        cells = dither(coverage(grid, drawn.metals[layer]))
        if not cells.any():
            raise CoilError(f"no {layer} inside IND takes a cell at a {setup.step:g} um step")
        values = cell_potentials(grid, cells, drawn.coil, layer, potential)
        planes += [Plane(height, cells, values) for height in metal_heights(layer, setup.planes)]
    return grid, planes


def admittances(grid, stack, planes, omega, drives, setup):
    """Admittance in S for each drive, sum of v_i I_i at unit drive, and the matrix products taken."""
    operator = Operator(grid, stack, planes, omega, setup.aliases)
    results = []
    for drive in drives:
        charge, _ = solve(operator, drive, setup.tolerance)
        results.append(1j * omega * EPSILON0 * 1e-6 * complex(drive @ charge))
    return results, operator.applied


def lossless(grid, stack, planes, drives, setup):
    """Admittance at 1 rad/s, in S, of the metal planes for each drive in the box with oxide in
    place of the silicon and no tie ring, and the matrix products taken."""
    bare = [replace(planes[0], cells=np.zeros(grid.shape, bool), potential=np.zeros(0)), *planes[1:]]
    return admittances(grid, stack.lossless(), bare, 1.0, drives, setup)


def oxide_capacitance(drawn, setup=None):
    """Differential capacitance in fF of the coil in the box with oxide in place of the silicon."""
    setup = setup or Setup()
    grid, planes = panels(drawn, setup)
    drive = np.concatenate([plane.potential for plane in planes[1:]])
    value = lossless(grid, Stack(backside=setup.backside), planes, [drive], setup)[0][0].imag * 1e15
    if not (math.isfinite(value) and value > 0):
        raise CoilError(f"the solve with oxide in place of the silicon gave C {value:g} fF")
    return value


def figures(drawn, frequencies, setup=None, common=False):
    """Differential, and if asked common-mode, conductance in uS and added capacitance in fF at each frequency."""
    setup = setup or Setup()
    if not frequencies or not all(math.isfinite(frequency) and frequency > 0 for frequency in frequencies):
        raise CoilError("every frequency must be a positive number")
    grid, planes = panels(drawn, setup)
    stack = Stack(backside=setup.backside)
    ties = len(planes[0].potential)
    drives = {"diff": np.concatenate([plane.potential for plane in planes])}
    if common:
        drives["common"] = np.concatenate([np.zeros(ties)] + [np.ones(len(plane.potential)) for plane in planes[1:]])

    # The reference box is lossless, so one solve serves every frequency.
    reference, products = lossless(grid, stack, planes, [drive[ties:] for drive in drives.values()], setup)
    values = {"c_oxide_diff_ff": reference[0].imag * 1e15}

    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        silicon, count = admittances(grid, stack, planes, omega, drives.values(), setup)
        products += count
        tag = "" if len(frequencies) == 1 else f"_{frequency / 1e9:.2f}ghz"
        for name, total, oxide in zip(drives, silicon, reference):
            conductance, added = total.real * 1e6, (total.imag / omega - oxide.imag) * 1e15
            if not (math.isfinite(conductance) and math.isfinite(added) and conductance > 0):
                raise CoilError(f"the {name} solve at {frequency / 1e9:g} GHz gave G {conductance:g} uS and C {added:g} fF")
            values[f"g_{name}{tag}_us"] = conductance
            values[f"c_{name}{tag}_ff"] = added
    values["grid"] = grid.shape
    values["cells"] = sum(int(plane.cells.sum()) for plane in planes)
    values["products"] = products
    return values


# command line


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CoilError(message)


def _number(name, value, least=0.0, allow_least=False):
    if not math.isfinite(value) or value < least or (value == least and not allow_least):
        bound = "at least" if allow_least else "more than"
        raise CoilError(f"{name} must be {bound} {least:g}, got {value:g}")
    return value


def main(argv=None):
    parser = _Parser(description="Differential substrate conductance and added capacitance of a coil GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--frequency", type=float, action="append", help=f"GHz, once for each (default {FREQUENCY_GHZ:g})")
    parser.add_argument("--tie-distance", type=float, default=TIE_DISTANCE, help="um from the IND edge to the tie ring")
    parser.add_argument("--tie-width", type=float, default=TIE_WIDTH, help="um")
    parser.add_argument("--margin", type=float, default=MARGIN, help="um of silicon beyond the tie ring")
    parser.add_argument("--step", type=float, default=STEP, help="grid step in um")
    parser.add_argument("--planes", type=int, default=PLANES, help="panel planes through each metal's thickness")
    parser.add_argument("--backside", choices=("grounded", "floating"), default="grounded")
    parser.add_argument("--potential", choices=("inductive", "linear"), default="inductive")
    parser.add_argument("--common", action="store_true", help="the common mode as well, all metal at 1 V")
    try:
        options = parser.parse_args(argv)
        frequencies = [_number("--frequency", value) * 1e9 for value in options.frequency or [FREQUENCY_GHZ]]
        setup = Setup(
            tie_distance=_number("--tie-distance", options.tie_distance, allow_least=True),
            tie_width=_number("--tie-width", options.tie_width),
            margin=_number("--margin", options.margin, allow_least=True),
            step=_number("--step", options.step),
            backside=options.backside,
            linear=options.potential == "linear",
            planes=options.planes,
        )
        values = figures(read_drawn(options.gds, options.cell), frequencies, setup, options.common)
    except (CoilError, OSError) as problem:
        print(f"substrate: {problem}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in values.items() if isinstance(value, float)]
    lines += [f"grid_x = {values['grid'][0]}", f"grid_y = {values['grid'][1]}", f"cells = {values['cells']}"]
    lines.append(f"products = {values['products']}")
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
