import contextlib
import csv
import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk
import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = HERE / "substrate.py"
TABLE = ROOT / "tests/cases/substrate.csv"
WHOLE = ROOT / "tests/cases/coil_capacitance.csv"
sys.path.insert(0, str(HERE))

import drawing  # noqa: E402
import laplace  # noqa: E402
import substrate  # noqa: E402
import substrate_table  # noqa: E402
from neumann import CoilError  # noqa: E402
from test_neumann import strip_gds  # noqa: E402

GHZ = 1e9


def within(value, reference, percent):
    return abs(value - reference) <= percent / 100 * abs(reference)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def run_table(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = substrate_table.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


def series(*admittances):
    return 1 / sum(1 / admittance for admittance in admittances)


def one_plane(grid, stack, height, cells, frequency):
    # admittance in S of the cells at 1 V on one plane
    omega = 2 * math.pi * frequency
    planes = [substrate.Plane(height, cells, np.ones(int(cells.sum())))]
    operator = substrate.Operator(grid, stack, planes, omega)
    charge, _ = substrate.solve(operator, np.ones(int(cells.sum())))
    return 1j * omega * substrate.EPSILON0 * 1e-6 * charge.sum()


class Tolerance(unittest.TestCase):
    def test_just_inside_passes_just_outside_fails(self):
        self.assertTrue(within(102.99, 100.0, 3.0))
        self.assertTrue(within(97.01, 100.0, 3.0))
        self.assertFalse(within(103.01, 100.0, 3.0))
        self.assertFalse(within(96.99, 100.0, 3.0))
        self.assertFalse(within(-96.99, -100.0, 3.0))


class Transforms(unittest.TestCase):
    def test_against_the_cosine_matrix(self):
        generator = np.random.default_rng(7)
        for count in (1, 2, 7, 8, 30):
            matrix = np.cos(np.pi * np.outer(np.arange(count), 2 * np.arange(count) + 1) / (2 * count))
            values = generator.normal(size=(count, 3)) + 1j * generator.normal(size=(count, 3))
            np.testing.assert_allclose(substrate.dct(values, 0), matrix @ values, atol=1e-12)
            np.testing.assert_allclose(substrate.idct(values, 0), matrix.T @ values, atol=1e-12)

    def test_hyperbolic_forms_stay_finite(self):
        k = np.array([0.0, 1e-12, 1.0, 1e3, 1e6])
        coth, csch = substrate._hyperbolic(k, 750.0)
        self.assertTrue(np.all(np.isfinite(coth)) and np.all(np.isfinite(csch)))
        self.assertAlmostEqual(coth[0], 1 / 750.0)
        self.assertAlmostEqual(coth[3] / 1e3, 1.0)
        self.assertEqual(csch[4], 0.0)


class Plate(unittest.TestCase):
    """Metal over the whole box drives the uniform mode alone, so the 1D stack is exact."""

    OMEGA = 2 * math.pi * 3.6 * GHZ

    def solved(self, backside):
        grid = substrate.Grid((0.0, 0.0), (20, 16), 5.0)
        total = one_plane(grid, substrate.Stack(backside=backside), 11.23, np.ones(grid.shape, bool), 3.6 * GHZ)
        return total, grid.size[0] * grid.size[1] * 1e-12

    def layer(self, thickness, permittivity, resistivity=math.inf):
        # admittance of a layer per m2, thickness in um and resistivity in ohm cm
        conductance = 0.0 if math.isinf(resistivity) else 1 / (resistivity * 1e-2)
        return (conductance + 1j * self.OMEGA * substrate.EPSILON0 * permittivity) / (thickness * 1e-6)

    def by_hand(self, silicon):
        up = series(self.layer(15.73 - 11.23, 4.1), self.layer(0.4, 6.6), self.layer(1000.0 - 16.13, 1.0))
        return up + (series(self.layer(11.23, 4.1), *silicon) if silicon else 0.0)

    def test_grounded_backside(self):
        total, area = self.solved("grounded")
        expected = self.by_hand([self.layer(3.75, 11.9, 20.0), self.layer(750.0, 11.9, 50.0)]) * area
        self.assertTrue(within(total.real, expected.real, 1e-7), (total, expected))
        self.assertTrue(within(total.imag, expected.imag, 1e-7), (total, expected))

    def test_floating_backside_leaves_the_lid(self):
        total, area = self.solved("floating")
        expected = self.by_hand([]) * area
        self.assertAlmostEqual(total.real, 0.0, delta=1e-9 * abs(total))
        self.assertTrue(within(total.imag, expected.imag, 1e-7), (total, expected))

    def test_a_stack_without_its_epitaxial_layer_is_caught(self):
        # The epitaxial layer moves the real part by 0.4 %, far past the solve's error.
        total, area = self.solved("grounded")
        wrong = self.by_hand([self.layer(753.75, 11.9, 50.0)]) * area
        self.assertFalse(within(total.real, wrong.real, 0.1), (total, wrong))


class Disc(unittest.TestCase):
    """A disc electrode on a uniform silicon slab over a grounded backside, at 1 MHz."""

    def test_spreading_resistance(self):
        # rho / (4 a) of the half-space, less rho ln 2 / (2 pi D) for the images of
        # the grounded backside D below
        depth = 50.0 + 3.75
        stack = substrate.Stack(silicon=[substrate.Layer(3.75, 11.9, 50.0), substrate.Layer(50.0, 11.9, 50.0)])
        grid = substrate.Grid((-128.0, -128.0), (256, 256), 1.0)
        x = grid.centres(0)
        cells = x[:, None] ** 2 + x[None, :] ** 2 <= 8.0**2
        radius = math.sqrt(cells.sum() / math.pi) * 1e-6
        resistance = 0.5 / (4 * radius) - 0.5 * math.log(2) / (2 * math.pi * depth * 1e-6)
        conductance = one_plane(grid, stack, 0.0, cells, 1e6).real
        self.assertTrue(within(conductance * resistance, 1.0, 3.0), conductance * resistance)


class Solve(unittest.TestCase):
    def test_no_convergence_fails(self):
        grid = substrate.Grid((0.0, 0.0), (32, 32), 1.0)
        cells = np.zeros(grid.shape, bool)
        cells[4:28, 10:12] = True
        planes = [substrate.Plane(11.23, cells, np.ones(int(cells.sum())))]
        operator = substrate.Operator(grid, substrate.Stack(), planes, 2 * math.pi * 3.6 * GHZ)
        with self.assertRaisesRegex(CoilError, "did not converge"):
            substrate.solve(operator, np.linspace(-0.5, 0.5, int(cells.sum())), limit=2)

    def test_dither_keeps_a_diagonal_strip_area(self):
        grid = substrate.Grid((0.0, 0.0), (120, 120), 1.0)
        strip = gdstk.FlexPath([(10, 10), (110, 110)], 2.0).to_polygons()
        cells = substrate.dither(substrate.coverage(grid, strip))
        self.assertTrue(within(cells.sum(), strip[0].area(), 2.0), (cells.sum(), strip[0].area()))


def straight_pair(width, gap, length, planes, step=1.0, margin=40.0):
    """Capacitance in fF of two straight TopMetal2 tracks at +1/2 V and -1/2 V, oxide in place of the silicon."""
    shape = tuple(substrate._fft_size(math.ceil(span / step)) for span in (length + 2 * margin, 2 * width + gap + 2 * margin))
    grid = substrate.Grid((-shape[0] * step / 2, -shape[1] * step / 2), shape, step)
    x, y = np.meshgrid(grid.centres(0), grid.centres(1), indexing="ij")
    along = np.abs(x) < length / 2
    first = along & (y > gap / 2) & (y < gap / 2 + width)
    second = along & (y < -gap / 2) & (y > -gap / 2 - width)
    cells = first | second
    potential = np.where(first, 0.5, -0.5)[cells]
    planes = [substrate.Plane(height, cells, potential) for height in substrate.metal_heights("TopMetal2", planes)]
    drive = np.concatenate([plane.potential for plane in planes])
    charge, _ = substrate.solve(substrate.Operator(grid, substrate.Stack().lossless(), planes, 1.0), drive)
    return (drive @ charge).real * substrate.EPSILON0 * 1e-6 * 1e15


class Thickness(unittest.TestCase):
    def test_planes_run_from_the_bottom_to_the_top_of_each_metal(self):
        self.assertEqual(substrate.metal_heights("TopMetal2", 1), [11.23])
        self.assertEqual(substrate.metal_heights("TopMetal1", 3), [6.43, 7.43, 8.43])
        heights = substrate.metal_heights("TopMetal2", 7)
        self.assertEqual(len(heights), 7)
        self.assertAlmostEqual(heights[-1], 14.23)
        self.assertTrue(all(math.isclose(b - a, 0.5) for a, b in zip(heights, heights[1:])))

    def test_no_plane_is_refused(self):
        with self.assertRaises(CoilError):
            substrate.metal_heights("TopMetal2", 0)

    def test_thick_tracks_against_the_cross_section_solve(self):
        # Two 8 um tracks 8 um apart, the ends taken out by two lengths, against
        # verify/laplace.py's finite-difference solve of the same section. The
        # panels give a lower bound and the finite differences read high, so the
        # thick panels lie a little under it and the thin ones well under.
        section = laplace.pair(8.0, 8.0, 0.5)
        thick = (straight_pair(8.0, 8.0, 300.0, 7) - straight_pair(8.0, 8.0, 200.0, 7)) / 100.0
        thin = (straight_pair(8.0, 8.0, 300.0, 1) - straight_pair(8.0, 8.0, 200.0, 1)) / 100.0
        self.assertTrue(0.9 * section < thick < section, (thick, section))
        self.assertLess(thin, 0.85 * section)


class Cli(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return Path(self.folder.name) / name

    def refused(self, *arguments):
        result = run_cli(*arguments)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertTrue(result.stderr.startswith("substrate: "), result.stderr)

    def test_strip_gives_loss_and_capacitance(self):
        result = run_cli(strip_gds(self.path("strip.gds")), "--common")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = dict(line.split(" = ") for line in result.stdout.splitlines())
        for name in ("g_diff_us", "c_diff_ff", "g_common_us", "c_common_ff"):
            self.assertGreater(float(values[name]), 0.0, name)
        self.assertGreater(float(values["g_common_us"]), float(values["g_diff_us"]))

    def test_strip_potentials(self):
        drawn = substrate.read_drawn(strip_gds(self.path("strip.gds")))
        for linear in (False, True):
            potential = substrate.node_potentials(drawn.coil, linear)
            ports = drawn.coil.ports
            self.assertAlmostEqual(potential[ports["LA"]], 0.5)
            self.assertAlmostEqual(potential[ports["LB"]], -0.5)
            self.assertAlmostEqual(potential[ports["LC"]], 0.0)

    def test_missing_file_fails(self):
        self.refused(self.path("absent.gds"))

    def test_garbled_file_fails(self):
        self.path("noise.gds").write_bytes(bytes(range(256)) * 4)
        self.refused(self.path("noise.gds"))

    def test_gds_without_ind_fails(self):
        library = gdstk.Library()
        library.new_cell("metal").add(gdstk.rectangle((0, 0), (100, 10), layer=134))
        library.write_gds(str(self.path("metal.gds")))
        self.refused(self.path("metal.gds"))

    def test_gds_without_metal_fails(self):
        self.refused(strip_gds(self.path("bare.gds"), metal=False))

    def test_thick_panels_hold_more_than_thin_ones(self):
        strip = strip_gds(self.path("strip.gds"))
        values = []
        for planes in (1, 3):
            result = run_cli(strip, "--planes", planes)
            self.assertEqual(result.returncode, 0, result.stderr)
            values.append(float(dict(line.split(" = ") for line in result.stdout.splitlines())["c_oxide_diff_ff"]))
        self.assertGreater(values[1], values[0])

    def test_bad_options_fail(self):
        strip = strip_gds(self.path("strip.gds"))
        for option in (["--planes", "0"], ["--planes", "two"], ["--step", "0"], ["--frequency", "-3.6"], ["--tie-width", "nan"], ["--backside", "nokit"], ["--margin", "-1"]):
            with self.subTest(option=option):
                self.refused(strip, *option)


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.here = Path(self.folder.name)
        script = self.here / "luncoil"
        script.write_text('#!/bin/sh\necho "w = 10"\necho "s = 2"\necho "d = 106"\necho "nr_r = 2"\n')
        script.chmod(0o755)
        self.luncoil = script
        self.description = self.here / "strip.toml"
        self.description.write_text("")

    def test_rows_of_a_strip_twice_alike(self):
        strip_gds(self.here / "strip.gds")
        texts = []
        for name in ("first.csv", "second.csv"):
            code, _, err = run_table("--luncoil", self.luncoil, "--gds", self.here, "--out", self.here / name, "--jobs", "1", self.description)
            self.assertEqual(code, 0, err)
            texts.append((self.here / name).read_text())
        self.assertEqual(texts[0], texts[1])
        lines = texts[0].splitlines()
        self.assertTrue(lines[0].startswith("# written by verify/substrate_table.py"))
        self.assertEqual(lines[1], substrate_table.HEADER)
        self.assertEqual([line.split(",")[5] for line in lines[2:]], ["3.15", "3.6", "4.05"])
        self.assertTrue(all(line.startswith("strip,10,2,106,2,") for line in lines[2:]))

    def test_whole_rows_of_a_strip(self):
        strip_gds(self.here / "strip.gds")
        out = self.here / "whole.csv"
        code, _, err = run_table("--luncoil", self.luncoil, "--gds", self.here, "--out", out, "--jobs", "1", "--whole", self.description)
        self.assertEqual(code, 0, err)
        lines = out.read_text().splitlines()
        self.assertIn("panel planes through each metal's thickness", lines[0])
        self.assertEqual(lines[1], substrate_table.WHOLE_HEADER)
        self.assertEqual(len(lines), 3)
        fields = dict(zip(lines[1].split(","), lines[2].split(",")))
        self.assertEqual((fields["coil"], fields["planes"], fields["f_ghz"]), ("strip", "7", "3.6"))
        oxide, silicon, total = (float(fields[name]) for name in ("c_oxide_ff", "c_silicon_ff", "c_total_ff"))
        self.assertGreater(oxide, 0.0)
        self.assertTrue(math.isclose(total, oxide + silicon, rel_tol=1e-3), fields)

    def test_missing_gds_fails(self):
        code, out, err = run_table("--luncoil", self.luncoil, "--gds", self.here, "--out", self.here / "out.csv", "--jobs", "1", self.description)
        self.assertEqual((code, out), (1, ""))
        self.assertTrue(err.startswith("substrate_table: "), err)
        self.assertFalse((self.here / "out.csv").exists())


def committed(path):
    """The rows of a committed table, after its comment lines."""
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


class Shipped(unittest.TestCase):
    """The shipped coil drawn afresh against its rows of the committed tables."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.drawn = substrate.read_drawn(drawing.draw("designs/coil.toml", cls.folder.name))
        # one solve at 3.6 GHz, with the common mode, serves every test below
        cls.band = substrate.figures(cls.drawn, [3.6 * GHZ], common=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_matches_the_table(self):
        row = next(row for row in committed(TABLE) if row["coil"] == "coil" and row["f_ghz"] == "3.6")
        values = self.band
        self.assertTrue(within(values["g_diff_us"], float(row["g_diff_us"]), 0.1), (values, row))
        self.assertTrue(within(values["c_diff_ff"], float(row["c_diff_ff"]), 0.1), (values, row))

    def test_matches_the_whole_table(self):
        row = next(row for row in committed(WHOLE) if row["coil"] == "coil")
        self.assertEqual(row["f_ghz"], "3.6")
        oxide = substrate.oxide_capacitance(self.drawn, substrate.Setup(planes=int(row["planes"])))
        silicon = self.band["c_diff_ff"]
        self.assertTrue(within(oxide, float(row["c_oxide_ff"]), 0.1), (oxide, row))
        self.assertTrue(within(silicon, float(row["c_silicon_ff"]), 0.1), (silicon, row))

    def test_differential_far_below_common(self):
        self.assertLess(self.band["g_diff_us"], self.band["g_common_us"] / 12)


if __name__ == "__main__":
    unittest.main()
