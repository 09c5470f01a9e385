import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk
import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = HERE / "neumann.py"
sys.path.insert(0, str(HERE))

import drawing  # noqa: E402
import neumann  # noqa: E402

MU0 = 4e-7 * math.pi
NH = 1e-9


def within(value, reference, percent):
    return abs(value - reference) <= percent / 100 * abs(reference)


def textbook_mutual(length, distance):
    # two equal parallel filaments side by side, lengths in um, result in H
    l, d = length * 1e-6, distance * 1e-6
    bracket = math.log(l / d + math.sqrt(1 + l * l / (d * d))) - math.sqrt(1 + d * d / (l * l)) + d / l
    return MU0 * l / (2 * math.pi) * bracket


def rosa_bar(length, width, thickness):
    l, s = length * 1e-6, (width + thickness) * 1e-6
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / s) + 0.5 + 0.2235 * s / l)


def meeting_mutual(first, second, angle):
    # Grover: two straight filaments leaving one point at an angle, in H
    l, m = first * 1e-6, second * 1e-6
    r = math.sqrt(l * l + m * m - 2 * l * m * math.cos(angle))
    return MU0 / (2 * math.pi) * math.cos(angle) * (l * math.atanh(m / (l + r)) + m * math.atanh(l / (m + r)))


def pair(a0, a1, b0, b1, method):
    a0, a1, b0, b1 = (np.array([point], dtype=float) for point in (a0, a1, b0, b1))
    return 1e-13 * method(a0, a1, b0, b1)[0]


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def strip_gds(path, labels=neumann.PORTS, bump=False, vias=True, metal=True):
    # TopMetal2 from LA to a TopVia2 landing, TopMetal1 on to LB, and a
    # TopMetal2 stub up to LC; IND spans x 10..90 and y -20..30
    library = gdstk.Library()
    cell = library.new_cell("strip")
    if metal:
        cell.add(gdstk.rectangle((0, 0), (60, 10), layer=134))
        cell.add(gdstk.rectangle((25, 10), (35, 40), layer=134))
        cell.add(gdstk.rectangle((50, 0), (100, 10), layer=126))
    if bump:
        cell.add(gdstk.rectangle((40, 10), (44, 12), layer=134))
    if vias:
        for x in (54.035, 55.0, 55.965):
            for y in (4.035, 5.0, 5.965):
                cell.add(gdstk.rectangle((x - 0.45, y - 0.45), (x + 0.45, y + 0.45), layer=133))
    cell.add(gdstk.rectangle((10, -20), (90, 30), layer=27))
    pins = {"LA": ((10, 0), (11, 10)), "LB": ((89, 0), (90, 10)), "LC": ((25, 29), (35, 30))}
    for name, (low, high) in pins.items():
        cell.add(gdstk.rectangle(low, high, layer=27, datatype=2))
        if name in labels:
            centre = ((low[0] + high[0]) / 2, (low[1] + high[1]) / 2)
            cell.add(gdstk.Label(name, centre, layer=27, texttype=25))
    library.write_gds(str(path))
    return path


class Tolerance(unittest.TestCase):
    def test_just_inside_passes_just_outside_fails(self):
        self.assertTrue(within(100.99, 100.0, 1.0))
        self.assertTrue(within(99.01, 100.0, 1.0))
        self.assertFalse(within(101.01, 100.0, 1.0))
        self.assertFalse(within(98.99, 100.0, 1.0))
        self.assertTrue(within(-100.99, -100.0, 1.0))
        self.assertFalse(within(-98.99, -100.0, 1.0))


class Filaments(unittest.TestCase):
    def test_parallel_pair_matches_textbook(self):
        for length, distance in ((100, 1), (100, 10), (50, 0.5), (10, 30)):
            ends = ((0, 0, 0), (length, 0, 0), (0, 0, distance), (length, 0, distance))
            value = pair(*ends, neumann.parallel_integral)
            self.assertTrue(within(value, textbook_mutual(length, distance), 1e-6), (length, distance))

    def test_integrator_on_parallel_pair(self):
        for length, distance in ((100, 1), (100, 10), (50, 0.5), (10, 30)):
            y, z = 0.6 * distance, 0.8 * distance
            value = pair((0, 0, 0), (length, 0, 0), (0, y, z), (length, y, z), neumann.slanted_integral)
            self.assertTrue(within(value, textbook_mutual(length, distance), 0.01), (length, distance))

    def test_integrator_on_offset_parallel_pair(self):
        ends = ((0, 0, 0), (80, 0, 0), (30, 2, 3), (90, 2, 3))
        exact = pair(*ends, neumann.parallel_integral)
        self.assertTrue(within(pair(*ends, neumann.slanted_integral), exact, 0.01))

    def test_integrator_near_parallel(self):
        rise = 1e-4 * 100
        value = pair((0, 0, 0), (100, 0, 0), (0, 2 - rise / 2, 0), (100, 2 + rise / 2, 0), neumann.slanted_integral)
        self.assertTrue(within(value, textbook_mutual(100, 2), 0.1))

    def test_integrator_at_a_corner(self):
        cases = ((100, 50, math.pi / 4), (30, 80, 3 * math.pi / 4), (10, 10, math.pi / 4), (100, 1, math.pi / 4))
        for first, second, angle in cases:
            end = (second * math.cos(angle), second * math.sin(angle), 0)
            value = pair((0, 0, 0), (first, 0, 0), (0, 0, 0), end, neumann.slanted_integral)
            self.assertTrue(within(value, meeting_mutual(first, second, angle), 0.01), (first, second, angle))

    def test_perpendicular_pair_is_zero(self):
        fil = neumann.Filaments(
            np.array([[0.0, 0, 0], [5, 1, 0]]),
            np.array([[10.0, 0, 0], [5, 20, 0]]),
            np.ones(2),
            np.ones(2),
            np.arange(2),
            np.ones(2),
        )
        self.assertEqual(neumann.inductance_matrix(fil)[0, 1], 0.0)

    def test_long_filament_self_integral_matches_rosa(self):
        value = 1e-13 * neumann.self_integral(1000.0, 2.0, 1.0)
        self.assertTrue(within(value, rosa_bar(1000, 2, 1), 0.1))

    def test_bar_from_filaments_matches_rosa(self):
        bar = [neumann.Piece("TopMetal2", (0.0, 0.0), (100.0, 0.0), 10.0)]
        value = neumann.path_inductance(neumann.filaments(bar, across=20, through=6))
        self.assertTrue(within(value, rosa_bar(100, 10, 3), 1.0), value / NH)


class Strip(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return Path(self.folder.name) / name

    def test_trace_follows_strip_via_and_tap(self):
        coil = neumann.read_coil(strip_gds(self.path("strip.gds")))
        through = neumann.trace(coil, "LA", "LB")
        self.assertEqual([piece.layer for piece in through], ["TopMetal2", "TopMetal1"])
        corners = [through[0].start, through[0].end, through[1].end]
        np.testing.assert_allclose(corners, [(10, 5), (55, 5), (90, 5)], atol=1e-6)
        tap = neumann.trace(coil, "LA", "LC")
        corners = [tap[0].start, tap[0].end, tap[1].end]
        np.testing.assert_allclose(corners, [(10, 5), (30, 5), (30, 30)], atol=1e-6)
        self.assertTrue(all(abs(piece.width - 10) < 1e-9 for piece in through + tap))

    def test_strip_matches_its_bars(self):
        coil = neumann.read_coil(strip_gds(self.path("strip.gds")))
        traced = neumann.path_inductance(neumann.filaments(neumann.trace(coil, "LA", "LB")))
        bars = [
            neumann.Piece("TopMetal2", (10.0, 5.0), (55.0, 5.0), 10.0),
            neumann.Piece("TopMetal1", (55.0, 5.0), (90.0, 5.0), 10.0),
        ]
        self.assertAlmostEqual(traced, neumann.path_inductance(neumann.filaments(bars)), delta=1e-18)

    def test_missing_label_fails(self):
        with self.assertRaisesRegex(neumann.CoilError, "LC missing"):
            neumann.read_coil(strip_gds(self.path("strip.gds"), labels=("LA", "LB")))

    def test_unpaired_edge_fails(self):
        with self.assertRaises(neumann.CoilError):
            neumann.read_coil(strip_gds(self.path("strip.gds"), bump=True))

    def test_no_path_fails(self):
        coil = neumann.read_coil(strip_gds(self.path("strip.gds"), vias=False))
        with self.assertRaisesRegex(neumann.CoilError, "no path"):
            neumann.trace(coil, "LA", "LB")
        result = run_cli(self.path("strip.gds"))
        self.assertEqual((result.returncode, result.stdout), (1, ""))

    def test_two_top_cells_need_a_name(self):
        library = gdstk.read_gds(str(strip_gds(self.path("strip.gds"))))
        library.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
        library.write_gds(str(self.path("two.gds")))
        with self.assertRaisesRegex(neumann.CoilError, "top cells"):
            neumann.read_coil(self.path("two.gds"))
        self.assertEqual(neumann.read_coil(self.path("two.gds"), cell="strip").name, "strip")

    def refused(self, path):
        with self.assertRaises(neumann.CoilError):
            neumann.read_coil(path)
        result = run_cli(path)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)

    def test_gds_without_coil_layers_fails(self):
        library = gdstk.Library()
        library.new_cell("metal1").add(gdstk.rectangle((0, 0), (100, 10), layer=8))
        library.write_gds(str(self.path("metal1.gds")))
        self.refused(self.path("metal1.gds"))
        self.refused(strip_gds(self.path("bare.gds"), metal=False))

    def test_garbled_file_fails(self):
        self.path("noise.gds").write_bytes(bytes(range(256)) * 4)
        self.refused(self.path("noise.gds"))
        whole = strip_gds(self.path("strip.gds")).read_bytes()
        self.path("cut.gds").write_bytes(whole[: len(whole) // 2])
        self.refused(self.path("cut.gds"))
        self.refused(self.path("absent.gds"))


class Drawn(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.gds = {}
        for description in ("designs/coil.toml", "tests/cases/coils/coil_t3w10r120.toml"):
            cls.gds[Path(description).stem] = drawing.draw(description, cls.folder.name)
        cls.values = {}
        for name, path in cls.gds.items():
            cls.values[name] = neumann.coil_inductances(neumann.read_coil(path))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_convergence_across(self):
        coil = neumann.read_coil(self.gds["coil"])
        totals = {}
        print("\nacross  l_total_nh  l1_nh   l2_nh   k")
        for across in (1, 2, 4, 8):
            values = neumann.coil_inductances(coil, across=across, through=2)
            totals[across] = values["l_total"]
            nh = [values[name] / NH for name in ("l_total", "l1", "l2")]
            print(f"{across:6d}  {nh[0]:10.4f}  {nh[1]:6.4f}  {nh[2]:6.4f}  {values['k']:.4f}")
        self.assertTrue(within(totals[4], totals[8], 0.5))
        self.assertFalse(within(totals[1], totals[8], 2.0))

    def test_halves_and_coupling(self):
        for name, values in self.values.items():
            with self.subTest(coil=name):
                self.assertTrue(0.3 < values["k"] < 0.9)
                self.assertTrue(within(values["l1"], values["l2"], 2.0))
                halves = values["l1"] + values["l2"] + 2 * values["m"]
                self.assertAlmostEqual(values["l_total"], halves, delta=1e-18)

    def test_magnitudes(self):
        # current sheet 0.89 nH for the default coil; field solve of t3w10r120
        self.assertTrue(0.78 < self.values["coil"]["l_total"] / NH < 0.88)
        odd = self.values["coil_t3w10r120"]
        self.assertTrue(within(odd["l1"] / NH, 0.934, 5.0))
        self.assertTrue(within(odd["l_total"] / NH, 2.97, 5.0))
        self.assertTrue(abs(odd["k"] - 0.59) < 0.03)

    def test_cli_prints_the_table(self):
        result = run_cli(self.gds["coil"])
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, ["l_total_nh", "l1_nh", "l2_nh", "m_nh", "k"])
        self.assertTrue(all(re.fullmatch(r"\w+ = -?\d+\.\d{4}", line) for line in result.stdout.splitlines()))

    def test_card_is_repeatable(self):
        cards = [Path(self.folder.name) / name for name in ("first.spice", "second.spice")]
        for card in cards:
            self.assertEqual(run_cli(self.gds["coil"], "--card", card).returncode, 0)
        first, second = (card.read_bytes() for card in cards)
        self.assertEqual(first, second)
        lines = first.decode().splitlines()
        self.assertTrue(lines[0].startswith("* generated by verify/neumann.py from "))
        henry = r"\d\.\d{4}e-\d\d"
        self.assertRegex(lines[1], rf"^\.param card_l1={henry} card_l2={henry} card_k=0\.\d{{4}}$")


class Sections(unittest.TestCase):
    def strip(self, across, through):
        piece = [neumann.Piece("TopMetal2", (0.0, 0.0), (200.0, 0.0), 10.0)]
        return neumann.filaments(piece, across, through, graded=True)

    def test_uniform_cells(self):
        centres, sizes = neumann.cells(4, False)
        np.testing.assert_allclose(sizes, 0.25, rtol=1e-12)
        np.testing.assert_allclose(centres, [-0.375, -0.125, 0.125, 0.375], atol=1e-12)
        self.assertAlmostEqual(float(np.sum(sizes)), 1.0, delta=1e-12)

    def test_graded_cells(self):
        centres, sizes = neumann.cells(8, True)
        self.assertAlmostEqual(float(np.sum(sizes)), 1.0, delta=1e-12)
        np.testing.assert_allclose(sizes, sizes[::-1], atol=1e-12)
        np.testing.assert_allclose(centres, -centres[::-1], atol=1e-12)
        self.assertGreater(sizes[3], 3 * sizes[0])
        self.assertTrue(np.all(np.diff(sizes[:4]) > 0))
        np.testing.assert_allclose(neumann.cells(1, True), ([0.0], [1.0]), atol=1e-12)

    def test_graded_shares_per_piece(self):
        path = [
            neumann.Piece("TopMetal2", (0.0, 0.0), (60.0, 0.0), 10.0),
            neumann.Piece("TopMetal2", (60.0, 0.0), (60.0, 50.0), 10.0),
            neumann.Piece("TopMetal1", (60.0, 50.0), (100.0, 50.0), 8.0),
        ]
        fil = neumann.filaments(path, 6, 3, graded=True)
        for index, piece in enumerate(path):
            mine = fil.piece == index
            bottom, top = neumann.HEIGHTS[piece.layer]
            self.assertAlmostEqual(float(np.sum(fil.share[mine])), 1.0, delta=1e-12)
            area = float(np.sum(fil.width[mine] * fil.thickness[mine]))
            self.assertAlmostEqual(area, piece.width * (top - bottom), delta=1e-9)
        self.assertGreater(np.max(fil.share) / np.min(fil.share), 3.0)
        np.testing.assert_allclose(neumann.filaments(path, 6, 3).share, 1 / 18, rtol=1e-12)
        with self.assertRaises(neumann.CoilError):
            neumann.filaments(path, 0, 3, graded=True)

    def test_far_squares(self):
        for across, up in ((50.0, 0.0), (0.0, 50.0)):
            value = neumann.log_mean_distance(across, up, (1.0, 1.0), (1.0, 1.0))[0]
            self.assertAlmostEqual(value, math.log(50.0), delta=1e-6)

    def test_square_from_its_quarters(self):
        # a 2 um square as four 1 um ones: 4 own, 8 side by side and 4 corner pairs
        side = neumann.log_mean_distance(1.0, 0.0, (1.0, 1.0), (1.0, 1.0))[0]
        corner = neumann.log_mean_distance(1.0, 1.0, (1.0, 1.0), (1.0, 1.0))[0]
        whole = math.exp((4 * math.log(0.44705) + 8 * side + 4 * corner) / 16)
        self.assertTrue(within(whole, 0.44705 * 2, 0.05), whole)

    def test_unequal_sections_in_both_orders(self):
        tall, flat = (1.0, 2.0), (3.0, 0.5)
        first = neumann.log_mean_distance(2.5, 0.7, tall, flat)[0]
        self.assertAlmostEqual(neumann.log_mean_distance(2.5, 0.7, flat, tall)[0], first, delta=1e-12)
        self.assertAlmostEqual(neumann.log_mean_distance(-2.5, -0.7, flat, tall)[0], first, delta=1e-12)
        self.assertNotAlmostEqual(neumann.log_mean_distance(0.7, 2.5, tall, flat)[0], first, delta=1e-3)

    def test_far_pairs_keep_centre_distance(self):
        fil = self.strip(16, 2)
        plain = neumann.inductance_matrix(fil)
        sections = neumann.inductance_matrix(fil, sections=True)
        apart = np.hypot(*(fil.start[:, None, 1:] - fil.start[None, :, 1:]).transpose(2, 0, 1))
        side = np.maximum(fil.width, fil.thickness)
        reach = apart / np.maximum.outer(side, side)
        change = np.abs(sections / plain - 1)
        np.fill_diagonal(reach, np.inf)
        self.assertLess(np.max(change[reach >= neumann.NEIGHBOURS]), 1e-3)

        # just inside the reach the sections move the mutual little
        inside = (reach >= neumann.NEIGHBOURS - 1) & (reach < neumann.NEIGHBOURS)
        self.assertTrue(np.any(inside))
        self.assertLess(np.max(change[inside]), 5e-3)

    def test_touching_thin_strips(self):
        # Lanes 0 and 1 of a 16-lane graded grid are 0.10 and 0.28 um wide and
        # 1.5 um tall. Most point pairs of two such strips sit at different
        # heights, so their GMD (0.47 um) is well above the 0.19 um between
        # centres and the section mutual comes out the smaller one.
        fil = self.strip(16, 2)
        first, second = 0, 2
        self.assertEqual(fil.start[first, 2], fil.start[second, 2])
        plain = neumann.inductance_matrix(fil)[first, second]
        sections = neumann.inductance_matrix(fil, sections=True)[first, second]
        centres = abs(fil.start[first, 1] - fil.start[second, 1])

        # midpoint GMD of the two sections
        def points(width, thickness, offset):
            x = ((np.arange(20) + 0.5) / 20 - 0.5) * width + offset
            z = ((np.arange(80) + 0.5) / 80 - 0.5) * thickness
            return [grid.ravel() for grid in np.meshgrid(x, z, indexing="ij")]

        x1, z1 = points(fil.width[first], fil.thickness[first], 0.0)
        x2, z2 = points(fil.width[second], fil.thickness[second], centres)
        gmd = math.exp(np.mean(0.5 * np.log((x1[:, None] - x2) ** 2 + (z1[:, None] - z2) ** 2)))

        self.assertGreater(gmd, 2 * centres)
        self.assertLess(sections, 0.9 * plain)
        a0, a1 = fil.start[[first]], fil.end[[first]]
        b0, b1 = fil.start[[second]], fil.end[[second]]
        expected = 1e-13 * neumann.parallel_integral(a0, a1, b0, b1, np.array([gmd]))[0]
        self.assertTrue(within(sections, expected, 0.5), (sections, expected))

    def in_line_mutual(self, offset, sections=True):
        pieces = [
            neumann.Piece("TopMetal2", (0.0, 0.0), (50.0, 0.0), 10.0),
            neumann.Piece("TopMetal2", (50.0, offset), (120.0, offset), 10.0),
        ]
        return neumann.inductance_matrix(neumann.filaments(pieces, 1, 1), sections)[0, 1]

    def test_in_line_pair_takes_own_section(self):
        fil = neumann.filaments([neumann.Piece("TopMetal2", (0.0, 0.0), (50.0, 0.0), 10.0)], 1, 1)
        later = neumann.filaments([neumann.Piece("TopMetal2", (50.0, 0.0), (120.0, 0.0), 10.0)], 1, 1)
        own = np.array([neumann.GMD_RECTANGLE * 13.0])
        expected = 1e-13 * neumann.parallel_integral(fil.start, fil.end, later.start, later.end, own)[0]
        self.assertAlmostEqual(self.in_line_mutual(0.0) / expected, 1.0, delta=1e-12)
        self.assertFalse(within(self.in_line_mutual(0.0, sections=False), expected, 1.0))

    def test_just_off_line_matches_in_line(self):
        self.assertTrue(within(self.in_line_mutual(1.2 * neumann.GRID), self.in_line_mutual(0.0), 0.1))


if __name__ == "__main__":
    unittest.main()
