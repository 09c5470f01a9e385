#!/usr/bin/env python3
"""Field solve of the silicon under a drawn coil: its differential conductance and capacitance at the band.

The metal inside IND is rasterised on a uniform grid and held as thin panels at
the bottom of TopMetal1 and TopMetal2, each cell at the potential of its place
on the path from LA (+1/2) through the centre tap (0) to LB (-1/2). By default
the potential follows the inductive drop along the path, from the partial
inductances of one filament per strip; --potential linear takes it linear in
path length instead. The stack is layered in z and closed by insulating side
walls, so each cosine mode of the box is a 1D problem in z. The silicon is a
lossy dielectric of permittivity eps - j sigma / omega, and a substrate tie ring
at the silicon surface and the backside are grounded.
"""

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

# stack, "SG13G2 Process Specification", section 1.1, Fig. 1.1.1 and 1.1.2:
# oxide from the silicon to 1.5 um over TopMetal2, 0.4 um of nitride, then air
OXIDE = 4.1
NITRIDE = 6.6
SILICON = 11.9
OXIDE_TOP = neumann.HEIGHTS["TopMetal2"][1] + 1.5
NITRIDE_THICKNESS = 0.4
EPI_UM, EPI_OHM_CM = 3.75, 20.0
BULK_UM, BULK_OHM_CM = 750.0, 50.0

# The grounded lid closes the box above so that the uniform mode is defined.
LID_UM = 1000.0

TIE_DISTANCE = 20.0
TIE_WIDTH = 2.0
MARGIN = 30.0
STEP = 1.0
SAMPLES = 4

FREQUENCY_GHZ = 3.6

# Aliased modes above the grid's own are taken with the planes apart, which
# holds while the grid step is under the gap between the metal planes.
ALIASES = 8

TOLERANCE = 1e-7
MAX_ITERATIONS = 3000

# potential along the path from one filament per strip in pieces of at most this length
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
        """The same box with the oxide in place of the silicon."""
        return replace(self, silicon=[Layer(sum(layer.thickness for layer in self.silicon), OXIDE)])


@dataclass
class Grid:
    """Cells of step um, the first centred at origin + step / 2."""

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


# one dimension in z


def _hyperbolic(k, thickness):
    # k coth(k d) and k csch(k d), from the exponential so that large k d stays finite
    x = k * thickness
    small = x < 1e-8
    e = np.exp(-2.0 * np.where(small, 1.0, x))
    denominator = -np.expm1(-2.0 * np.where(small, 1.0, x))
    coth = np.where(small, 1.0 / thickness, k * (1.0 + e) / denominator)
    csch = np.where(small, 1.0 / thickness, k * 2.0 * np.sqrt(e) / denominator)
    return coth, csch


def _through(admittance, layer, k, omega):
    # looking into a layer whose far side sees admittance
    eps = layer.complex_permittivity(omega)
    coth, csch = _hyperbolic(k, layer.thickness)
    return eps * coth - (eps * csch) ** 2 / (eps * coth + admittance)


def _closed(layer, k, omega):
    # looking into a layer whose far side is grounded
    return layer.complex_permittivity(omega) * _hyperbolic(k, layer.thickness)[0]


def _open(layer, k, omega):
    # looking into a layer whose far side is insulating
    eps = layer.complex_permittivity(omega)
    coth, csch = _hyperbolic(k, layer.thickness)
    return eps * (coth - csch * csch / coth)


def below_surface(stack, k, omega):
    layers = stack.silicon[::-1]
    if stack.backside == "grounded":
        admittance = _closed(layers[0], k, omega)
    else:
        admittance = _open(layers[0], k, omega)
    for layer in layers[1:]:
        admittance = _through(admittance, layer, k, omega)
    return admittance


def green(stack, heights, k, omega):
    """Potential at each plane for unit charge density at each, per mode, over eps0 in um."""
    oxide = stack.dielectric[0]
    if heights[0] < 0 or heights[-1] >= oxide.thickness or any(b <= a for a, b in zip(heights, heights[1:])):
        raise CoilError("the planes must rise inside the first dielectric layer")
    count = len(heights)

    # nodal admittance, tridiagonal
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
    air = stack.lid - sum(layer.thickness for layer in stack.dielectric)
    if air <= 0:
        raise CoilError("the lid must be above the dielectric")
    high = _closed(Layer(air, 1.0), k, omega)
    for layer in stack.dielectric[:0:-1]:
        high = _through(high, layer, k, omega)
    high = _through(high, Layer(oxide.thickness - heights[-1], oxide.permittivity), k, omega)
    diagonal[-1] += high

    # inverse by elimination down and up, one column at a time
    inverse = np.zeros((count, count, *k.shape), complex)
    for column in range(count):
        rhs = np.zeros((count, *k.shape), complex)
        rhs[column] = 1.0
        pivot = diagonal.copy()
        for row in range(1, count):
            factor = coupling[row - 1] / pivot[row - 1]
            pivot[row] = pivot[row] - factor * coupling[row - 1]
            rhs[row] = rhs[row] - factor * rhs[row - 1]
        inverse[count - 1, column] = rhs[count - 1] / pivot[count - 1]
        for row in range(count - 2, -1, -1):
            inverse[row, column] = (rhs[row] - coupling[row] * inverse[row + 1, column]) / pivot[row]
    return inverse


def local_permittivity(stack, height, omega):
    """Sum of the permittivities either side of a plane, which alone set its aliased modes."""
    oxide = stack.dielectric[0].permittivity
    if height > 0:
        return 2 * oxide
    return oxide + stack.silicon[0].complex_permittivity(omega)


# cosine transforms along one axis


def dct(values, axis):
    """sum over i of x_i cos(pi m (2 i + 1) / 2 N), for complex x."""
    x = np.moveaxis(values, axis, -1)
    count = x.shape[-1]
    spectrum = np.fft.fft(np.concatenate([x[..., ::2], x[..., 1::2][..., ::-1]], axis=-1), axis=-1)
    turn = np.exp(-0.5j * np.pi * np.arange(count) / count)
    mirrored = np.roll(spectrum[..., ::-1], 1, axis=-1)
    return np.moveaxis(0.5 * (turn * spectrum + np.conj(turn) * mirrored), -1, axis)


def idct(values, axis):
    """sum over m of X_m cos(pi m (2 i + 1) / 2 N), the transpose of dct."""
    x = np.moveaxis(values, axis, -1) * (values.shape[axis] / 2)
    count = x.shape[-1]
    x[..., 0] *= 2
    mirrored = np.concatenate([np.zeros_like(x[..., :1]), x[..., :0:-1]], axis=-1)
    turn = np.exp(0.5j * np.pi * np.arange(count) / count)
    z = np.fft.ifft(turn * (x - 1j * mirrored), axis=-1)
    result = np.empty_like(z)
    half = (count + 1) // 2
    result[..., ::2] = z[..., :half]
    result[..., 1::2] = z[..., half:][..., ::-1]
    return np.moveaxis(result, -1, axis)


# the operator on the panels


def _sinc(x):
    return np.sinc(x / np.pi)


def _mode_factors(count, length, aliases):
    # wavenumber, weight of the cosine series and cell-average factor of each
    # mode and its aliases 2 p N -+ m, which take the same value at every cell
    m = np.arange(count, dtype=float)
    orders = [m]
    for p in range(1, aliases + 1):
        orders += [2 * p * count - m, 2 * p * count + m]
    orders = np.array(orders)
    wavenumber = np.pi * orders / length
    weight = np.where(orders == 0, 1.0, 2.0) / length
    average = _sinc(np.pi * orders / (2 * count))

    # for m = 0 the orders 2 p N - m and 2 p N + m are one mode
    weight[1::2, 0] = 0.0
    return wavenumber, weight * average**2


class Operator:
    """Potential of the panels for their charges, in eps0 um units."""

    def __init__(self, grid, stack, planes, omega, aliases=ALIASES):
        self.grid = grid
        self.planes = planes
        heights = [plane.height for plane in planes]
        kx, fx = _mode_factors(grid.shape[0], grid.size[0], aliases)
        ky, fy = _mode_factors(grid.shape[1], grid.size[1], aliases)

        k = np.hypot(kx[0][:, None], ky[0][None, :])
        weight = fx[0][:, None] * fy[0][None, :]
        self.weights = green(stack, heights, k, omega) * weight

        # aliased modes, planes apart: 1 / (k (eps above + eps below)) each
        aliased = np.zeros(grid.shape)
        for a in range(len(kx)):
            for b in range(len(ky)):
                if a == 0 and b == 0:
                    continue
                aliased += fx[a][:, None] * fy[b][None, :] / np.hypot(kx[a][:, None], ky[b][None, :])
        for index, height in enumerate(heights):
            self.weights[index, index] += aliased / local_permittivity(stack, height, omega)

        # Jacobi: each cell's own potential, away from the walls
        half = np.where(np.arange(grid.shape[0]) == 0, 1.0, 0.5)[:, None] * np.where(np.arange(grid.shape[1]) == 0, 1.0, 0.5)[None, :]
        self.diagonal = [np.sum(self.weights[index, index] * half) for index in range(len(planes))]
        self.sizes = [int(plane.cells.sum()) for plane in planes]
        self.applied = 0

    def split(self, vector):
        return np.split(vector, np.cumsum(self.sizes)[:-1])

    def apply(self, vector):
        self.applied += 1
        spectra = []
        for plane, charges in zip(self.planes, self.split(vector)):
            if len(charges) == 0:
                spectra.append(None)
                continue
            sheet = np.zeros(self.grid.shape, complex)
            sheet[plane.cells] = charges
            spectra.append(dct(dct(sheet, 0), 1))
        result = []
        for index, plane in enumerate(self.planes):
            if self.sizes[index] == 0:
                continue
            total = sum(self.weights[index, other] * spectrum for other, spectrum in enumerate(spectra) if spectrum is not None)
            result.append(idct(idct(total, 0), 1)[plane.cells])
        return np.concatenate(result)

    def precondition(self, vector):
        return np.concatenate([part / scale for part, scale in zip(self.split(vector), self.diagonal)])


def solve(operator, potential, tolerance=TOLERANCE, limit=MAX_ITERATIONS):
    """Charges for the potentials, by conjugate orthogonal gradients (the matrix is complex symmetric)."""
    charge = np.zeros(len(potential), complex)
    residual = potential.astype(complex)
    norm = np.linalg.norm(residual)
    if norm == 0:
        return charge, 0
    z = operator.precondition(residual)
    direction = z.copy()
    rho = residual @ z
    for iteration in range(1, limit + 1):
        image = operator.apply(direction)
        alpha = rho / (direction @ image)
        charge += alpha * direction
        residual -= alpha * image
        if np.linalg.norm(residual) < tolerance * norm:
            return charge, iteration
        z = operator.precondition(residual)
        rho, previous = residual @ z, rho
        direction = z + (rho / previous) * direction
    raise CoilError(f"the solve did not converge in {limit} iterations")


# the coil


@dataclass
class Drawn:
    coil: neumann.Coil
    ind: list
    metals: dict


def read_drawn(path, cell=None):
    """The coil's graph, and its IND and metal polygons clipped to IND."""
    coil = neumann.read_coil(path, cell)
    top = neumann._top_cell(neumann._read_library(path), cell)
    ind = neumann._merged(neumann._shapes(top, neumann.IND_DRAWING))
    metals = {layer: gdstk.boolean(neumann._shapes(top, number), ind, "and") for layer, number in neumann.METALS.items()}
    return Drawn(coil, ind, metals)


def _drops(pieces, linear):
    # positions along the path and the voltage drop up to each, both from LA
    if linear:
        lengths = np.array([piece.length for piece in pieces])
        positions = np.concatenate([[0.0], np.cumsum(lengths)])
        return positions, positions
    chunks = []
    for piece in pieces:
        count = max(1, math.ceil(piece.length / CHUNK_UM))
        start, end = np.array(piece.start), np.array(piece.end)
        for index in range(count):
            a = start + (end - start) * index / count
            b = start + (end - start) * (index + 1) / count
            chunks.append(neumann.Piece(piece.layer, tuple(a), tuple(b), piece.width))
    fil = neumann.filaments(chunks, 1, 1)
    drop = neumann.inductance_matrix(fil) @ fil.share
    lengths = np.array([chunk.length for chunk in chunks])
    return np.concatenate([[0.0], np.cumsum(lengths)]), np.concatenate([[0.0], np.cumsum(drop)])


def node_potentials(coil, linear=False):
    """Potential of every node of the graph: LA +1/2, the tap's junction 0, LB -1/2."""
    graph = coil.graph
    steps = neumann._route(coil, "LA", "LB")
    path = [steps[0][0]] + [b for _, b, _, _ in steps]
    along = [0.0]
    for a, b, index, _ in steps:
        along.append(along[-1] + (0.0 if index is None else math.dist(graph.points[a], graph.points[b])))
    on_path = {node: place for node, place in zip(path, along)}

    junction = None
    for a, b, _, _ in neumann._route(coil, "LC", "LA"):
        if a in on_path:
            junction = a
            break
    if junction is None or on_path[junction] <= 0 or on_path[junction] >= along[-1]:
        raise CoilError("the centre tap meets the path from LA to LB at neither half")

    positions, drops = _drops(neumann.trace(coil, "LA", "LB"), linear)
    if abs(positions[-1] - along[-1]) > 1e-6 * along[-1]:
        raise CoilError("the traced path and the routed path differ in length")
    drop = np.interp(along, positions, drops)
    middle = float(np.interp(on_path[junction], positions, drops))
    if not (0 < middle < drops[-1]):
        raise CoilError("the voltage drop along the path is not monotonic")
    potential = {}
    for node, value in zip(path, drop):
        potential[node] = 0.5 * (1 - value / middle) if value <= middle else -0.5 * (value - middle) / (drops[-1] - middle)

    # dead ends and the tap carry no current, so they hold the potential where they leave the path
    neighbours = {}
    for a, b, _, _ in graph.pieces:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    for a, b, _ in graph.links:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    queue = list(path)
    for node in queue:
        for other in neighbours.get(node, []):
            if other not in potential:
                potential[other] = potential[node]
                queue.append(other)
    return potential


def _smooth(count):
    # next even count whose only prime factors are 2, 3 and 5, for the FFT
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
    low = np.min([polygon.points.min(axis=0) for polygon in ind], axis=0) - reach
    high = np.max([polygon.points.max(axis=0) for polygon in ind], axis=0) + reach
    centre = (low + high) / 2
    shape = tuple(_smooth(math.ceil((high[axis] - low[axis]) / step)) for axis in range(2))
    origin = tuple(centre[axis] - shape[axis] * step / 2 for axis in range(2))
    return Grid(origin, shape, step)


def coverage(grid, polygons, samples=SAMPLES):
    """Share of each cell inside the polygons, from samples by samples points in it."""
    x, y = grid.centres(0), grid.centres(1)
    cover = np.zeros(grid.shape)
    if not polygons:
        return cover
    low = np.min([polygon.points.min(axis=0) for polygon in polygons], axis=0) - grid.step
    high = np.max([polygon.points.max(axis=0) for polygon in polygons], axis=0) + grid.step
    columns = np.nonzero((x >= low[0]) & (x <= high[0]))[0]
    rows = np.nonzero((y >= low[1]) & (y <= high[1]))[0]
    if len(columns) and len(rows):
        offsets = ((np.arange(samples) + 0.5) / samples - 0.5) * grid.step
        xs = (x[columns][:, None] + offsets[None, :]).ravel()
        ys = (y[rows][:, None] + offsets[None, :]).ravel()
        points = np.stack(np.meshgrid(xs, ys, indexing="ij"), axis=-1).reshape(-1, 2)
        inside = np.array(gdstk.inside(points, polygons), float)
        cover[np.ix_(columns, rows)] = inside.reshape(len(columns), samples, len(rows), samples).mean(axis=(1, 3))
    return cover


def dither(cover):
    """Whole cells whose area follows the coverage, by Floyd and Steinberg's error diffusion.

    A strip at 45 degrees crosses every row of the grid at the same phase, so
    cells taken by their centres or by a threshold make its width wrong by up
    to half a cell all along it. Diffusing the error keeps the area right over
    a few cells, which is all the silicon several um below can see.
    """
    carried = cover.copy()
    cells = np.zeros(cover.shape, bool)
    count, length = cover.shape
    for i in np.nonzero(cover.any(axis=1) | np.roll(cover.any(axis=1), 1))[0]:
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
    """Potential of each cell from the nearest strip of its layer, taken linearly along the strip."""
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


def panels(drawn, setup):
    """The grid, the tie plane and the two metal planes with their potentials."""
    grid = coil_grid(drawn.ind, setup.tie_distance + setup.tie_width + setup.margin, setup.step)
    potential = node_potentials(drawn.coil, setup.linear)
    tie = dither(coverage(grid, tie_ring(drawn.ind, setup.tie_distance, setup.tie_width)))
    planes = [Plane(0.0, tie, np.zeros(int(tie.sum())))]
    for layer in ("TopMetal1", "TopMetal2"):
        cells = dither(coverage(grid, drawn.metals[layer]))
        if not cells.any():
            raise CoilError(f"no {layer} cell inside IND at a {setup.step:g} um step")
        planes.append(Plane(neumann.HEIGHTS[layer][0], cells, cell_potentials(grid, cells, drawn.coil, layer, potential)))
    return grid, planes


def admittances(grid, stack, planes, omega, drives, setup):
    """Admittance in S for each drive, the sum of v_i I_i over the panels at unit drive."""
    operator = Operator(grid, stack, planes, omega, setup.aliases)
    results = []
    for drive in drives:
        charge, _ = solve(operator, drive, setup.tolerance)
        results.append(1j * omega * EPSILON0 * 1e-6 * complex(drive @ charge))
    return results, operator.applied


def figures(drawn, frequencies, setup=None, common=False):
    """Differential (and common-mode) conductance and the capacitance that the silicon adds, at each frequency."""
    setup = setup or Setup()
    if not frequencies or not all(math.isfinite(frequency) and frequency > 0 for frequency in frequencies):
        raise CoilError("every frequency must be positive")
    grid, planes = panels(drawn, setup)
    stack = Stack(backside=setup.backside)
    differential = np.concatenate([plane.potential for plane in planes])
    together = np.concatenate([np.zeros(len(planes[0].potential))] + [np.ones(len(plane.potential)) for plane in planes[1:]])
    drives = {"diff": differential, "common": together} if common else {"diff": differential}

    # the silicon's share is measured against the same box with oxide in its place,
    # which is lossless, so one solve at any frequency serves them all
    bare = [replace(planes[0], cells=np.zeros(grid.shape, bool), potential=np.zeros(0)), *planes[1:]]
    reference, applied = admittances(grid, stack.lossless(), bare, 1.0, [drive[len(planes[0].potential) :] for drive in drives.values()], setup)
    values = {"c_oxide_diff_ff": reference[0].imag * 1e15}

    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        silicon, count = admittances(grid, stack, planes, omega, drives.values(), setup)
        applied += count
        tag = "" if len(frequencies) == 1 else f"_{frequency / 1e9:.2f}ghz"
        for (name, _), total, bare_value in zip(drives.items(), silicon, reference):
            values[f"g_{name}{tag}_us"] = total.real * 1e6
            values[f"c_{name}{tag}_ff"] = (total.imag / omega - bare_value.imag) * 1e15
    values["grid"] = grid.shape
    values["cells"] = [int(plane.cells.sum()) for plane in planes]
    values["products"] = applied
    return values


# command line


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CoilError(message)


def _positive(name, value, allow_zero=False):
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise CoilError(f"{name} must be a {'non-negative' if allow_zero else 'positive'} number, got {value:g}")
    return value


def main(argv=None):
    parser = _Parser(description="Differential substrate conductance and capacitance of a coil GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--frequency", type=float, action="append", help=f"GHz, more than once for several (default {FREQUENCY_GHZ:g})")
    parser.add_argument("--tie-distance", type=float, default=TIE_DISTANCE, help="um from the IND edge to the tie ring")
    parser.add_argument("--tie-width", type=float, default=TIE_WIDTH, help="um")
    parser.add_argument("--margin", type=float, default=MARGIN, help="um of silicon beyond the tie ring")
    parser.add_argument("--step", type=float, default=STEP, help="grid step in um")
    parser.add_argument("--backside", choices=("grounded", "floating"), default="grounded")
    parser.add_argument("--potential", choices=("inductive", "linear"), default="inductive")
    parser.add_argument("--common", action="store_true", help="also the common mode, every winding at 1 and the tie at 0")
    try:
        options = parser.parse_args(argv)
        frequencies = [_positive("--frequency", value) * 1e9 for value in options.frequency or [FREQUENCY_GHZ]]
        setup = Setup(
            tie_distance=_positive("--tie-distance", options.tie_distance, allow_zero=True),
            tie_width=_positive("--tie-width", options.tie_width),
            margin=_positive("--margin", options.margin, allow_zero=True),
            step=_positive("--step", options.step),
            backside=options.backside,
            linear=options.potential == "linear",
        )
        values = figures(read_drawn(options.gds, options.cell), frequencies, setup, options.common)
    except (CoilError, OSError) as problem:
        print(f"substrate: {problem}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in values.items() if isinstance(value, float)]
    lines += [f"grid = {values['grid'][0]} {values['grid'][1]}", f"cells = {sum(values['cells'])}", f"products = {values['products']}"]
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
