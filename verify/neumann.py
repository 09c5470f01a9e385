#!/usr/bin/env python3
"""Filament (Neumann) reference for the inductance of a drawn coil.

It reads only the GDS and shares no code with luncoil, so that it can check it.
"""

import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass

import gdstk
import numpy as np

# layers, "SG13G2 Layout Rules", section 2 Layer Table
TOP_METAL2 = (134, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2 = (133, 0)
IND_DRAWING = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)

METALS = {"TopMetal2": TOP_METAL2, "TopMetal1": TOP_METAL1}

# bottom and top of each metal above the silicon in um,
# "SG13G2 Process Specification", section 2.16 Layer Thickness Values
HEIGHTS = {"TopMetal1": (6.43, 8.43), "TopMetal2": (11.23, 14.23)}

PORTS = ("LA", "LB", "LC")
MU0_4PI = 1e-7
UM = 1e-6

# tolerances in um; the drawing grid is 5 nm
GRID = 0.005
NEAR = 0.02

# Grover's geometric mean distance of a rectangle is 0.2235 (a + b)
GMD_RECTANGLE = 0.2235

# parallel filaments nearer than this many times their largest side use the
# geometric mean distance of their sections
NEIGHBOURS = 4.0

# Filaments about this wide, two through the metal, are near square on
# TopMetal2. A fixed count across overstates L on narrow tracks, whose filaments
# then come out tall and thin (2.6% on a 2 um track at 6 by 2).
FILAMENT_SIDE = 1.5

GAUSS_POINTS = 8
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(GAUSS_POINTS)
GAUSS_NODES = 0.5 * (GAUSS_NODES + 1.0)
GAUSS_WEIGHTS = 0.5 * GAUSS_WEIGHTS


class CoilError(Exception):
    pass


@dataclass
class Piece:
    layer: str
    start: tuple
    end: tuple
    width: float

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        length = self.length
        return ((self.end[0] - self.start[0]) / length, (self.end[1] - self.start[1]) / length)


@dataclass
class Filaments:
    start: np.ndarray
    end: np.ndarray
    width: np.ndarray
    thickness: np.ndarray
    piece: np.ndarray
    share: np.ndarray

    def __len__(self):
        return len(self.width)


class Graph:
    def __init__(self):
        self.points = []
        self.pieces = []
        self.links = []

    def node(self, point):
        self.points.append((float(point[0]), float(point[1])))
        return len(self.points) - 1

    def add_piece(self, a, b, width, layer):
        self.pieces.append([a, b, width, layer])

    def split(self, index, point):
        a, b, width, layer = self.pieces[index]
        for end in (a, b):
            if math.dist(self.points[end], point) < NEAR:
                return end
        middle = self.node(point)
        self.pieces[index] = [a, middle, width, layer]
        self.pieces.append([middle, b, width, layer])
        return middle


@dataclass
class Coil:
    name: str
    graph: Graph
    ports: dict


# reading


def _read_library(path):
    # gdstk writes its own complaints to the C stderr; we keep them off the
    # terminal so that a failure leaves exactly one line there
    sys.stderr.flush()
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as sink:
            os.dup2(sink.fileno(), 2)
            try:
                return gdstk.read_gds(str(path))
            except Exception as problem:
                raise CoilError(f"not a readable GDS file ({problem})") from None
    finally:
        os.dup2(saved, 2)
        os.close(saved)


def _top_cell(library, name):
    if name is not None:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise CoilError(f"no cell {name}")
        return cells[0]
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CoilError(f"{len(tops)} top cells ({names}); name one with --cell")
    return tops[0]


def _shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def _merged(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or")


def _area(polygons):
    return sum(polygon.area() for polygon in polygons)


def _counterclockwise(points):
    points = np.round(np.asarray(points, dtype=float), 4)

    # drop repeated and collinear vertices
    kept = [tuple(point) for point in points]
    changed = True
    while changed and len(kept) > 2:
        changed = False
        for i in range(len(kept)):
            a, b, c = np.array(kept[i - 1]), np.array(kept[i]), np.array(kept[(i + 1) % len(kept)])
            first, second = b - a, c - b
            if np.hypot(*first) < 1e-6 or abs(first[0] * second[1] - first[1] * second[0]) < 1e-9:
                del kept[i]
                changed = True
                break
    points = np.array(kept)

    area = 0.5 * np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
    return points if area > 0 else points[::-1]


def _key(point):
    return (round(float(point[0]), 3), round(float(point[1]), 3))


# strips


@dataclass
class _Band:
    corners: list
    direction: np.ndarray
    width: float
    caps: tuple

    @property
    def ends(self):
        a0, a1, b1, b0 = self.corners
        return (a0 + b0) / 2, (a1 + b1) / 2

    @property
    def length(self):
        return float(np.hypot(*(self.corners[1] - self.corners[0])))


def _bands(points, polygon):
    start = points
    end = np.roll(points, -1, axis=0)
    length = np.hypot(*(end - start).T)
    direction = (end - start) / length[:, None]
    normal = np.stack([-direction[:, 1], direction[:, 0]], axis=1)
    edges = {frozenset((_key(a), _key(b))) for a, b in zip(start, end)}

    found = {}
    for i in range(len(points)):
        across = (start - start[i]) @ normal[i]
        low = np.maximum((end - start[i]) @ direction[i], 0.0)
        high = np.minimum((start - start[i]) @ direction[i], length[i])
        facing = (direction @ direction[i] < -1 + 1e-9) & (across > GRID) & (high - low > GRID)

        # nearest facing edge along each part of edge i
        free = [(0.0, length[i])]
        for j in sorted(np.nonzero(facing)[0], key=lambda j: across[j]):
            taken, rest = [], []
            for a, b in free:
                x, y = max(a, low[j]), min(b, high[j])
                if y - x > GRID:
                    taken.append((x, y))
                    rest += [part for part in ((a, x), (y, b)) if part[1] - part[0] > GRID]
                else:
                    rest.append((a, b))
            free = rest
            for a, b in taken:
                a0 = start[i] + a * direction[i]
                a1 = start[i] + b * direction[i]
                b0 = a0 + across[j] * normal[i]
                b1 = a1 + across[j] * normal[i]
                key = (frozenset(_key(corner) for corner in (a0, a1, b0, b1)), round(float(across[j]), 3))
                if key in found or not _all_metal([a0, a1, b1, b0], polygon):
                    continue
                caps = (
                    frozenset((_key(a0), _key(b0))) in edges,
                    frozenset((_key(a1), _key(b1))) in edges,
                )
                found[key] = _Band([a0, a1, b1, b0], direction[i], float(across[j]), caps)
    return _narrowest(list(found.values()))


def _all_metal(corners, polygon):
    rectangle = gdstk.Polygon(corners)
    outside = _area(gdstk.boolean(rectangle, polygon, "not"))
    return outside <= 0.2 * GRID * rectangle.perimeter()


def _narrowest(bands):
    # Two bands over the same metal mean that one of them spans a junction or
    # runs along a short strip; the narrower one is the strip.
    shapes = [gdstk.Polygon(band.corners) for band in bands]
    boxes = np.array([np.concatenate(shape.bounding_box()) for shape in shapes]).reshape(-1, 4)
    dropped = set()
    for i, j in itertools.combinations(range(len(bands)), 2):
        low = np.maximum(boxes[i, :2], boxes[j, :2])
        high = np.minimum(boxes[i, 2:], boxes[j, 2:])
        if np.any(high - low <= GRID):
            continue
        if _area(gdstk.boolean(shapes[i], shapes[j], "and")) <= GRID * GRID:
            continue
        if abs(bands[i].width - bands[j].width) > GRID:
            dropped.add(i if bands[i].width > bands[j].width else j)
        else:
            dropped.add(j if bands[j].length <= bands[i].length else i)
    return [band for index, band in enumerate(bands) if index not in dropped]


def _joints(bands, layer):
    # open end: (band, side, point, outward direction)
    ends = []
    for index, band in enumerate(bands):
        for side, point in enumerate(band.ends):
            if not band.caps[side]:
                outward = band.direction if side else -band.direction
                ends.append((index, side, point, outward))

    meets = []
    for (i, e1), (j, e2) in itertools.combinations(enumerate(ends), 2):
        if e1[0] == e2[0]:
            continue
        point = _meeting(e1, bands[e1[0]].width, e2, bands[e2[0]].width)
        if point is not None:
            meets.append((i, j, point))

    group = list(range(len(ends)))

    def root(k):
        while group[k] != k:
            group[k] = group[group[k]]
            k = group[k]
        return k

    for i, j, _ in meets:
        group[root(i)] = root(j)

    points = {}
    for i, j, point in meets:
        points.setdefault(root(i), []).append(point)
    joints = {}
    for k, (band, side, point, _) in enumerate(ends):
        found = points.get(root(k))
        if not found:
            raise CoilError(f"{layer} strip end at ({point[0]:.3f}, {point[1]:.3f}) meets no other strip")
        spread = max(math.dist(found[0], other) for other in found)
        if spread > NEAR:
            raise CoilError(f"{layer} strips near ({point[0]:.3f}, {point[1]:.3f}) meet at no single point")
        joints[(band, side)] = (root(k), np.mean(found, axis=0))
    return joints


def _meeting(first, first_width, second, second_width):
    _, _, p, u = first
    _, _, q, v = second
    r = q - p
    cross = u[0] * v[1] - u[1] * v[0]
    if abs(cross) > 1e-6:
        a = (r[0] * v[1] - r[1] * v[0]) / cross
        b = (r[0] * u[1] - r[1] * u[0]) / cross
        if -NEAR <= a <= 0.75 * first_width and -NEAR <= b <= 0.75 * second_width:
            return p + a * u
        return None

    # collinear ends facing across a junction
    offset = abs(r[0] * u[1] - r[1] * u[0])
    gap = r @ u
    if u @ v < 0 and offset < NEAR and -NEAR <= gap <= 1.5 * max(first_width, second_width):
        return p + 0.5 * gap * u
    return None


def _strips(graph, polygon, layer):
    points = _counterclockwise(polygon.points)
    shape = gdstk.Polygon(points)
    bands = _bands(points, shape)
    if not bands:
        raise CoilError(f"{layer} shape near ({points[0][0]:.3f}, {points[0][1]:.3f}) has no strip")
    joints = _joints(bands, layer)

    nodes = {}
    added = []
    for index, band in enumerate(bands):
        ends = []
        for side, point in enumerate(band.ends):
            if band.caps[side]:
                ends.append(graph.node(point))
            else:
                group, joint = joints[(index, side)]
                if group not in nodes:
                    nodes[group] = graph.node(joint)
                ends.append(nodes[group])
        if ends[0] == ends[1]:
            x, y = band.ends[0]
            raise CoilError(f"{layer} strip near ({x:.3f}, {y:.3f}) closes on itself")
        graph.add_piece(ends[0], ends[1], band.width, layer)
        added.append(len(graph.pieces) - 1)
    return added


def _outline(graph, indices):
    # Each piece is a rectangle on its centreline, run on past a bend by the
    # mitre length so that two pieces meet on the outer corner.
    degree = {}
    for index in indices:
        for end in graph.pieces[index][:2]:
            degree.setdefault(end, []).append(index)
    shapes = []
    for index in indices:
        a, b, width, _ = graph.pieces[index]
        start, end = np.array(graph.points[a]), np.array(graph.points[b])
        along = (end - start) / np.hypot(*(end - start))
        side = np.array([-along[1], along[0]]) * width / 2
        reach = []
        for node, outward in ((a, -along), (b, along)):
            others = [other for other in degree[node] if other != index]
            if len(others) != 1:
                reach.append(0.0)
                continue
            c, d, _, _ = graph.pieces[others[0]]
            far = np.array(graph.points[d if c == node else c])
            away = (far - graph.points[node]) / np.hypot(*(far - graph.points[node]))
            angle = math.acos(max(-1.0, min(1.0, float(-outward @ away))))
            reach.append(width / 2 / math.tan(angle / 2) if angle > 1e-9 else 0.0)
        start = start - reach[0] * along
        end = end + reach[1] * along
        shapes.append(gdstk.Polygon([start - side, end - side, end + side, start + side]))
    return shapes


def _check_outline(graph, indices, metal, ind, layer):
    drawn = gdstk.boolean(metal, ind, "and")
    traced = gdstk.boolean(_outline(graph, indices), ind, "and")
    left = gdstk.offset(gdstk.boolean(drawn, traced, "xor"), -2 * GRID)
    if left:
        x, y = left[0].points[0]
        raise CoilError(f"{layer} near ({x:.3f}, {y:.3f}): an edge pairs with no strip edge")


# vias, IND and ports


def _link_vias(graph, cell, metals, ind):
    vias = _shapes(cell, TOP_VIA2)
    if not vias:
        return
    overlaps = gdstk.boolean(metals["TopMetal1"], metals["TopMetal2"], "and")
    centres = np.array([np.mean(via.bounding_box(), axis=0) for via in vias])
    arrays = {}
    for index, overlap in enumerate(overlaps):
        if not len(centres):
            break
        inside = np.array(gdstk.inside(centres, overlap), dtype=bool)
        arrays[index] = centres[inside]
        centres = centres[~inside]
    if len(centres):
        x, y = centres[0]
        raise CoilError(f"TopVia2 at ({x:.3f}, {y:.3f}) is not between TopMetal1 and TopMetal2")

    for members in arrays.values():
        if not len(members):
            continue
        centre = (members.min(axis=0) + members.max(axis=0)) / 2
        if not gdstk.inside([centre], ind)[0]:
            continue
        nodes = [_node_on(graph, layer, centre) for layer in ("TopMetal2", "TopMetal1")]
        graph.links.append((*nodes, len(members)))


def _node_on(graph, layer, point):
    best = None
    for index, (a, b, width, piece_layer) in enumerate(graph.pieces):
        if piece_layer != layer:
            continue
        start, end = np.array(graph.points[a]), np.array(graph.points[b])
        along = end - start
        t = float(np.clip((point - start) @ along / (along @ along), 0.0, 1.0))
        foot = start + t * along
        distance = float(np.hypot(*(point - foot)))
        if distance <= width / 2 + GRID and (best is None or distance < best[0]):
            best = (distance, index, foot)
    if best is None:
        raise CoilError(f"TopVia2 array at ({point[0]:.3f}, {point[1]:.3f}) is on no {layer} strip")
    return graph.split(best[1], best[2])


def _crossing(start, end, outline):
    # first crossing of the segment start..end with the outline, from start
    edges = np.roll(outline, -1, axis=0) - outline
    along = end - start
    denominator = along[0] * edges[:, 1] - along[1] * edges[:, 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = outline - start
        t = (offset[:, 0] * edges[:, 1] - offset[:, 1] * edges[:, 0]) / denominator
        s = (offset[:, 0] * along[1] - offset[:, 1] * along[0]) / denominator
    hits = (np.abs(denominator) > 1e-12) & (t >= -1e-9) & (t <= 1 + 1e-9) & (s >= -1e-9) & (s <= 1 + 1e-9)
    if not np.any(hits):
        return None
    return start + np.min(t[hits]) * along


def _clip(graph, ind):
    outlines = [np.array(polygon.points) for polygon in ind]
    crossings = []
    kept = []
    for a, b, width, layer in graph.pieces:
        start, end = np.array(graph.points[a]), np.array(graph.points[b])
        inside = gdstk.inside([start, end], ind)
        if all(inside):
            kept.append([a, b, width, layer])
            continue
        if not any(inside):
            continue
        if inside[1]:
            a, b, start, end = b, a, end, start
        hits = [hit for hit in (_crossing(start, end, outline) for outline in outlines) if hit is not None]
        if not hits:
            continue
        point = min(hits, key=lambda hit: math.dist(hit, start))
        node = graph.node(point)
        crossings.append(node)
        kept.append([a, node, width, layer])
    graph.pieces = kept
    used = {end for piece in kept for end in piece[:2]}
    graph.links = [link for link in graph.links if link[0] in used and link[1] in used]
    return crossings


def _ports(graph, cell, crossings):
    pins = _shapes(cell, IND_PIN)
    labels = cell.get_labels(layer=IND_TEXT[0], texttype=IND_TEXT[1])
    ports = {}
    for name in PORTS:
        found = [label for label in labels if label.text == name]
        if not found:
            raise CoilError(f"port label {name} missing on IND text (27/25)")
        if len(found) > 1:
            raise CoilError(f"port label {name} appears {len(found)} times")
        origin = np.array(found[0].origin)
        boxes = [np.array(pin.bounding_box()) for pin in pins if gdstk.inside([origin], pin)[0]]
        if not boxes:
            raise CoilError(f"port label {name} is in no IND pin (27/2)")
        low, high = boxes[0]
        points = np.array([graph.points[node] for node in crossings]).reshape(-1, 2)
        inside = np.all((points >= low - GRID) & (points <= high + GRID), axis=1)
        hits = [node for node, hit in zip(crossings, inside) if hit]
        if len(hits) != 1:
            raise CoilError(f"{len(hits)} leads cross the IND edge in the pin of {name}")
        ports[name] = hits[0]
    return ports


def read_coil(path, cell=None):
    try:
        return _read_coil(path, cell)
    except CoilError as problem:
        raise CoilError(f"{path}: {problem}") from None


def _read_coil(path, cell):
    library = _read_library(path)
    top = _top_cell(library, cell)

    ind = _merged(_shapes(top, IND_DRAWING))
    if not ind:
        raise CoilError(f"cell {top.name} has no IND drawing (27/0)")
    metals = {}
    for layer, number in METALS.items():
        metals[layer] = _merged(_shapes(top, number))
        if not gdstk.boolean(metals[layer], ind, "and"):
            raise CoilError(f"cell {top.name} has no {layer} ({number[0]}/{number[1]}) inside IND")

    # strips of every shape that reaches into IND
    graph = Graph()
    for layer, polygons in metals.items():
        indices = []
        touching = [polygon for polygon in polygons if gdstk.boolean(polygon, ind, "and")]
        for polygon in touching:
            indices += _strips(graph, polygon, layer)
        _check_outline(graph, indices, touching, ind, layer)

    _link_vias(graph, top, metals, ind)
    crossings = _clip(graph, ind)
    ports = _ports(graph, top, crossings)
    return Coil(top.name, graph, ports)


# path


def _route(coil, source, sink):
    # steps (from, to, piece or None, vias) from source to sink
    graph = coil.graph
    if source not in coil.ports or sink not in coil.ports:
        raise CoilError(f"no port {source if source not in coil.ports else sink}")
    neighbours = {}
    for index, (a, b, _, _) in enumerate(graph.pieces):
        neighbours.setdefault(a, []).append((b, index, 0))
        neighbours.setdefault(b, []).append((a, index, 0))
    for a, b, vias in graph.links:
        neighbours.setdefault(a, []).append((b, None, vias))
        neighbours.setdefault(b, []).append((a, None, vias))

    # breadth first from the source, then back from the sink
    start, goal = coil.ports[source], coil.ports[sink]
    came = {start: None}
    queue = [start]
    edges = 0
    for node in queue:
        for other, index, vias in neighbours.get(node, []):
            edges += 1
            if other not in came:
                came[other] = (node, index, vias)
                queue.append(other)
    if edges // 2 != len(came) - 1:
        raise CoilError(f"the metal from {source} closes a loop; the current path is not unique")
    if goal not in came:
        raise CoilError(f"no path from {source} to {sink}")

    steps = []
    node = goal
    while came[node] is not None:
        previous, index, vias = came[node]
        steps.append((previous, node, index, vias))
        node = previous
    steps.reverse()
    return steps


def trace(coil, source, sink):
    graph = coil.graph
    pieces = []
    for a, b, index, _ in _route(coil, source, sink):
        if index is None:
            continue
        width, layer = graph.pieces[index][2:]
        piece = Piece(layer, graph.points[a], graph.points[b], width)
        if pieces and _continues(pieces[-1], piece):
            pieces[-1] = Piece(layer, pieces[-1].start, piece.end, width)
        else:
            pieces.append(piece)
    return pieces


def via_arrays(coil, source, sink):
    """TopVia2 count of each array that the path from source to sink passes."""
    return [vias for _, _, index, vias in _route(coil, source, sink) if index is None]


def _continues(first, second):
    if first.layer != second.layer or abs(first.width - second.width) > GRID or first.end != second.start:
        return False
    u, v = first.direction, second.direction
    return abs(u[0] * v[1] - u[1] * v[0]) < 1e-9 and u[0] * v[0] + u[1] * v[1] > 0


# filaments


def _lane_point(piece, offset, corner, neighbour, neighbour_offset):
    d = np.array(piece.direction)
    n = np.array([-d[1], d[0]])
    if neighbour is not None and neighbour.layer == piece.layer:
        e = np.array(neighbour.direction)
        m = np.array([-e[1], e[0]])
        if abs(d[0] * e[1] - d[1] * e[0]) > 1e-9:
            return np.array(corner) + np.linalg.solve(np.array([n, m]), [offset, neighbour_offset])
    return np.array(corner) + offset * n


def cells(count, graded=False):
    """Centres and sizes of count cells on -0.5..0.5, graded finer toward both faces if asked."""
    if graded:
        edges = -0.5 * np.cos(np.pi * np.arange(count + 1) / count)
    else:
        edges = np.arange(count + 1) / count - 0.5
    return (edges[:-1] + edges[1:]) / 2, np.diff(edges)


def filaments(path, across=6, through=2, graded=False):
    # Filaments near square (6 by 2 on a 10 um strip) give the converged sum;
    # tall or flat ones overstate the mutual of their neighbours unless the
    # matrix takes their sections (inductance_matrix with sections=True).
    if across < 1 or through < 1:
        raise CoilError("need at least one filament across and through")
    lanes, lane_sizes = cells(across, graded)
    levels, level_sizes = cells(through, graded)
    levels = levels + 0.5
    starts, ends, widths, thicknesses, owners, shares = [], [], [], [], [], []
    for index, piece in enumerate(path):
        before = path[index - 1] if index > 0 else None
        after = path[index + 1] if index + 1 < len(path) else None
        bottom, top = HEIGHTS[piece.layer]
        for lane, lane_size in zip(lanes, lane_sizes):
            offset = lane * piece.width
            first = _lane_point(piece, offset, piece.start, before, lane * before.width if before else 0.0)
            last = _lane_point(piece, offset, piece.end, after, lane * after.width if after else 0.0)
            if (last - first) @ np.array(piece.direction) <= GRID:
                x, y = piece.start
                raise CoilError(f"{piece.layer} piece at ({x:.3f}, {y:.3f}) is too short for {across} lanes")
            for level, level_size in zip(levels, level_sizes):
                z = bottom + level * (top - bottom)
                starts.append([first[0], first[1], z])
                ends.append([last[0], last[1], z])
                widths.append(piece.width * lane_size)
                thicknesses.append((top - bottom) * level_size)
                owners.append(index)
                shares.append(lane_size * level_size)
    return Filaments(
        np.array(starts),
        np.array(ends),
        np.array(widths),
        np.array(thicknesses),
        np.array(owners),
        np.array(shares),
    )


# partial inductances


def parallel_integral(a0, a1, b0, b1, apart=None):
    # exact double integral of two parallel straight filaments, in um; apart
    # replaces their distance, as the geometric mean distance of two bars does
    along = a1 - a0
    length = np.linalg.norm(along, axis=-1)
    u = along / length[..., None]
    near = np.sum((b0 - a0) * u, axis=-1)
    far = np.sum((b1 - a0) * u, axis=-1)
    if apart is None:
        apart = np.linalg.norm(b0 - a0 - near[..., None] * u, axis=-1)
    apart = np.maximum(apart, 1e-7)

    def g(z):
        return z * np.arcsinh(z / apart) - np.hypot(z, apart)

    return g(length - near) - g(length - far) - g(-near) + g(-far)


def _fourfold(x, z):
    # H with d4H / dx2 dz2 = ln sqrt(x^2 + z^2), even in x and z
    x, z = np.abs(x), np.abs(z)
    square = x * x + z * z
    log = np.log(np.maximum(square, 1e-300))
    return (
        -(x**4 + z**4) * log / 48
        + x * x * z * z * log / 8
        + (x**3 * z * np.arctan2(z, x) + x * z**3 * np.arctan2(x, z)) / 6
        - 25 * x * x * z * z / 48
    )


def log_mean_distance(across, up, first, second):
    """ln of the geometric mean distance between two rectangular sections.

    across and up are the offsets of the second section's centre from the
    first's, and first and second their (width, thickness), all in um. The
    fourfold integral of ln r over both rectangles is taken in closed form, so
    touching and overlapping sections are exact too.
    """
    across, up = np.atleast_1d(np.asarray(across, dtype=float)), np.atleast_1d(np.asarray(up, dtype=float))
    (w1, t1), (w2, t2) = (np.atleast_1d(np.asarray(a, dtype=float)) for a in first), (
        np.atleast_1d(np.asarray(b, dtype=float)) for b in second
    )
    total = np.zeros(np.broadcast(across, up, w1, t1, w2, t2).shape)
    for x, x_sign in ((across + (w1 + w2) / 2, 1), (across + (w1 - w2) / 2, -1), (across - (w1 - w2) / 2, -1), (across - (w1 + w2) / 2, 1)):
        for z, z_sign in ((up + (t1 + t2) / 2, 1), (up + (t1 - t2) / 2, -1), (up - (t1 - t2) / 2, -1), (up - (t1 + t2) / 2, 1)):
            total += x_sign * z_sign * _fourfold(x, z)
    return total / (w1 * t1 * w2 * t2)


def self_integral(length, width, thickness):
    # bar of its own section: the parallel closed form at Grover's GMD
    gmd = GMD_RECTANGLE * (width + thickness)
    return 2.0 * (length * np.arcsinh(length / gmd) - np.hypot(length, gmd) + gmd)


def _closest(p, d1, q, d2):
    # parameters in [0, 1] of the closest points of p + s d1 and q + t d2
    r = p - q
    a = np.sum(d1 * d1, axis=-1)
    e = np.sum(d2 * d2, axis=-1)
    b = np.sum(d1 * d2, axis=-1)
    c = np.sum(d1 * r, axis=-1)
    f = np.sum(d2 * r, axis=-1)
    denominator = a * e - b * b
    with np.errstate(divide="ignore", invalid="ignore"):
        s = np.where(denominator > 1e-12 * a * e, np.clip((b * f - c * e) / denominator, 0.0, 1.0), 0.0)
    t = (b * s + f) / e
    s = np.where(t < 0, np.clip(-c / a, 0.0, 1.0), np.where(t > 1, np.clip((b - c) / a, 0.0, 1.0), s))
    t = np.clip(t, 0.0, 1.0)
    gap = np.linalg.norm(p + s[..., None] * d1 - q - t[..., None] * d2, axis=-1)
    return s, gap


def _inner(point, b0, ub, lb):
    # line integral of 1/R along segment b: ln((Ra + Rb + L) / (Ra + Rb - L))
    r = point - b0
    ra = np.linalg.norm(r, axis=-1)
    rb = np.linalg.norm(r - lb[..., None] * ub, axis=-1)
    along = np.sum(r * ub, axis=-1)

    # Ra + Rb - L through Rb^2 - L^2, which keeps its digits where the two
    # filaments meet at a corner
    short = ra + (ra * ra - 2.0 * lb * along) / (rb + lb)
    return np.log((ra + rb + lb) / np.maximum(short, 1e-300))


def _graded(breaks):
    # nodes and weights on [0, 1] per pair, graded as t^3 toward every break
    breaks = np.sort(breaks, axis=-1)
    nodes, weights = [], []
    grade = GAUSS_NODES**3
    slope = 3.0 * GAUSS_NODES**2 * GAUSS_WEIGHTS
    for k in range(breaks.shape[-1] - 1):
        low, high = breaks[:, k : k + 1], breaks[:, k + 1 : k + 2]
        half = 0.5 * (high - low)
        nodes += [low + half * grade, high - half * grade]
        weights += [half * slope, half * slope]
    return np.concatenate(nodes, axis=1), np.concatenate(weights, axis=1)


def slanted_integral(a0, a1, b0, b1, chunk=4000):
    # Neumann integral of two non-parallel filaments, in um: closed form along
    # b, Gauss-Legendre along the shorter a
    la = np.linalg.norm(a1 - a0, axis=-1)
    lb = np.linalg.norm(b1 - b0, axis=-1)
    swap = la > lb
    flip = swap[:, None]
    a0, b0 = np.where(flip, b0, a0), np.where(flip, a0, b0)
    a1, b1 = np.where(flip, b1, a1), np.where(flip, a1, b1)
    la, lb = np.where(swap, lb, la), np.where(swap, la, lb)
    ua = (a1 - a0) / la[:, None]
    ub = (b1 - b0) / lb[:, None]
    cosine = np.sum(ua * ub, axis=-1)

    s, gap = _closest(a0, a1 - a0, b0, b1 - b0)
    far = gap >= la
    total = np.empty(len(la))

    # far pairs: plain rule
    for part in np.array_split(np.nonzero(far)[0], max(1, int(np.sum(far)) // chunk + 1)):
        if not len(part):
            continue
        points = a0[part, None, :] + (la[part, None] * GAUSS_NODES)[..., None] * ua[part, None, :]
        values = _inner(points, b0[part, None, :], ub[part, None, :], lb[part, None])
        total[part] = la[part] * (values @ GAUSS_WEIGHTS)

    # near pairs: graded toward the closest point and b's ends
    for part in np.array_split(np.nonzero(~far)[0], max(1, int(np.sum(~far)) // chunk + 1)):
        if not len(part):
            continue
        ends = np.stack([np.sum((b - a0[part]) * ua[part], axis=-1) for b in (b0[part], b1[part])], axis=1)
        ends = np.clip(ends / la[part, None], 0.0, 1.0)
        bounds = np.tile([0.0, 1.0], (len(part), 1))
        breaks = np.concatenate([bounds, s[part, None], ends], axis=1)
        nodes, weights = _graded(breaks)
        points = a0[part, None, :] + (la[part, None] * nodes)[..., None] * ua[part, None, :]
        values = _inner(points, b0[part, None, :], ub[part, None, :], lb[part, None])
        total[part] = la[part] * np.sum(values * weights, axis=1)
    return cosine * total


def inductance_matrix(fil, sections=False):
    # With sections, parallel neighbours closer than NEIGHBOURS times their
    # largest side take the geometric mean distance of their sections, which
    # thin filaments of a graded grid need.
    count = len(fil)
    direction = fil.end - fil.start
    length = np.linalg.norm(direction, axis=1)
    unit = direction / length[:, None]
    i, j = np.triu_indices(count, 1)
    cosine = np.sum(unit[i] * unit[j], axis=1)

    values = np.zeros(len(i))
    parallel = np.abs(cosine) > 1 - 1e-9
    slanted = (np.abs(cosine) > 1e-9) & ~parallel
    first, second = i[slanted], j[slanted]
    values[slanted] = slanted_integral(fil.start[first], fil.end[first], fil.start[second], fil.end[second])

    first, second = i[parallel], j[parallel]
    a0, a1, b0, b1 = fil.start[first], fil.end[first], fil.start[second], fil.end[second]
    apart = None
    if sections:
        u = unit[first]
        offset = b0 - a0
        offset = offset - np.sum(offset * u, axis=1)[:, None] * u
        up = offset[:, 2]
        across = np.hypot(offset[:, 0], offset[:, 1])
        size = np.max([fil.width[first], fil.thickness[first], fil.width[second], fil.thickness[second]], axis=0)
        apart = np.hypot(across, up)
        near = (apart < NEIGHBOURS * size) & (apart > GRID)
        apart[near] = np.exp(
            log_mean_distance(
                across[near],
                up[near],
                (fil.width[first][near], fil.thickness[first][near]),
                (fil.width[second][near], fil.thickness[second][near]),
            )
        )

        # filaments in line share their section, whose own GMD they take
        in_line = apart <= GRID
        apart[in_line] = GMD_RECTANGLE * (fil.width[first] + fil.thickness[first])[in_line]
    values[parallel] = parallel_integral(a0, a1, b0, b1, apart)

    matrix = np.zeros((count, count))
    matrix[i, j] = values
    matrix += matrix.T
    matrix[np.diag_indices(count)] = self_integral(length, fil.width, fil.thickness)
    return MU0_4PI * UM * matrix


def path_inductance(fil, matrix=None):
    if matrix is None:
        matrix = inductance_matrix(fil)
    return float(fil.share @ matrix @ fil.share)


def square_grid(path):
    """Filaments across and through that are near square on the widest piece of the path."""
    width = max(piece.width for piece in path)
    return max(2, round(width / FILAMENT_SIDE)), 2


def coil_inductances(coil, across=None, through=None):
    values = {}
    for name, (source, sink) in {"l_total": ("LA", "LB"), "l1": ("LA", "LC"), "l2": ("LC", "LB")}.items():
        path = trace(coil, source, sink)
        grid = square_grid(path)
        values[name] = path_inductance(filaments(path, across or grid[0], through or grid[1]))
    if not all(value > 0 for value in values.values()):
        raise CoilError("an inductance came out not positive")
    values["m"] = (values["l_total"] - values["l1"] - values["l2"]) / 2
    values["k"] = values["m"] / math.sqrt(values["l1"] * values["l2"])
    return values


# command line


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CoilError(message)


def _card(values, source):
    return (
        f"* generated by verify/neumann.py from {source}\n"
        f".param card_l1={values['l1']:.4e} card_l2={values['l2']:.4e} card_k={values['k']:.4f}\n"
    )


def main(argv=None):
    parser = _Parser(description="Filament inductance of a coil GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--across", type=int, help="filaments across each piece (default: near square)")
    parser.add_argument("--through", type=int, help="filaments through each piece (default 2)")
    parser.add_argument("--card")
    try:
        options = parser.parse_args(argv)
        coil = read_coil(options.gds, options.cell)
        values = coil_inductances(coil, options.across, options.through)
        text = (
            f"l_total_nh = {values['l_total'] * 1e9:.4f}\n"
            f"l1_nh = {values['l1'] * 1e9:.4f}\n"
            f"l2_nh = {values['l2'] * 1e9:.4f}\n"
            f"m_nh = {values['m'] * 1e9:.4f}\n"
            f"k = {values['k']:.4f}\n"
        )
        if options.card:
            with open(options.card, "w") as card:
                card.write(_card(values, options.gds))
    except (CoilError, OSError) as problem:
        print(f"neumann: {problem}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
