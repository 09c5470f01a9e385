import math
import re
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "laplace.py"
sys.path.insert(0, str(HERE))

import laplace  # noqa: E402

_solved = {}


def once(solve, *arguments):
    """A solve's figure, solved once for all the tests that ask for it."""
    key = (solve.__name__, *arguments)
    if key not in _solved:
        _solved[key] = solve(*arguments)
    return _solved[key]


def solved(strips, width, gap, step):
    return once(laplace.capacitance, strips, width, gap, step)


def within(value, reference, percent):
    return abs(value - reference) <= percent / 100 * abs(reference)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


class GridTest(unittest.TestCase):
    def test_levels_halve_down_to_the_grid(self):
        self.assertEqual(laplace.level_steps(0.5), [2.0, 1.0, 0.5])
        self.assertEqual(laplace.level_steps(1.0), [2.0, 1.0])
        self.assertEqual(laplace.level_steps(3.0), [3.0])

    def test_stack_heights(self):
        self.assertAlmostEqual(laplace.METAL_BOTTOM + laplace.METAL_THICKNESS, 14.23)
        self.assertAlmostEqual(laplace.OXIDE_TOP, 15.73)
        self.assertAlmostEqual(laplace.NITRIDE_TOP, 16.13)

    def test_metal_lies_on_nodes(self):
        edges = laplace.strip_edges(2, 4.0, 2.0)
        grid = laplace.build_grid(edges, 0.5, 2.0)
        rows = np.flatnonzero(grid.metal.any(axis=1))
        self.assertAlmostEqual(grid.y[rows[0]], 11.23)
        self.assertAlmostEqual(grid.y[rows[-1]], 14.23)
        columns = np.flatnonzero(grid.metal[rows[0]])
        self.assertEqual(len(columns), 2 * 9)
        self.assertAlmostEqual(grid.x[columns[0]], -5.0)
        self.assertAlmostEqual(grid.x[columns[-1]], 5.0)
        self.assertEqual(grid.y[0], 0.0)
        self.assertTrue(0 < grid.y[1] <= 1.5 * 0.5)

    def test_oxide_in_place_of_the_silicon_moves_the_floor_down(self):
        grid = laplace.build_grid(laplace.strip_edges(1, 10.0, 0.0), 0.5, 2.0, below="oxide")
        self.assertEqual(grid.y[0], -laplace.BOX_DEPTH)
        self.assertTrue(-laplace.BOX_DEPTH < grid.y[1] <= -laplace.BOX_DEPTH + 1.5 * 0.5)
        rows = np.flatnonzero(grid.metal.any(axis=1))
        self.assertAlmostEqual(grid.y[rows[0]], 11.23)
        # in series the faces add up to the integral of 1/eps from the floor
        series = (laplace.OXIDE_TOP + laplace.BOX_DEPTH) / 4.1 + 0.4 / 6.6 + (grid.y[-1] - laplace.NITRIDE_TOP)
        self.assertAlmostEqual(np.sum(grid.step / grid.upward), series, places=9)

    def test_box_keeps_its_margin(self):
        wide = laplace.build_grid(laplace.strip_edges(1, 300.0, 0.0), 1.0, 2.0)
        self.assertGreaterEqual(-150.0 - wide.x[0], laplace.BOX_MARGIN)
        self.assertGreaterEqual(wide.x[-1] - 150.0, laplace.BOX_MARGIN)
        narrow = laplace.build_grid(laplace.strip_edges(1, 10.0, 0.0), 1.0, 2.0)
        self.assertAlmostEqual(narrow.x[-1] - narrow.x[0], laplace.BOX_WIDTH, delta=2.0)
        self.assertGreaterEqual(narrow.y[-1], laplace.BOX_HEIGHT)

    def test_faces_integrate_the_stack(self):
        # in series the vertical faces of a column add up to the integral of
        # 1/eps, side by side the horizontal ones to the integral of eps
        grid = laplace.build_grid(laplace.strip_edges(1, 10.0, 0.0), 0.5, 2.0)
        top = grid.y[-1]
        series = laplace.OXIDE_TOP / 4.1 + 0.4 / 6.6 + (top - laplace.NITRIDE_TOP) / 1.0
        parallel = laplace.OXIDE_TOP * 4.1 + 0.4 * 6.6 + (top - laplace.NITRIDE_TOP) * 1.0
        self.assertAlmostEqual(np.sum(grid.step / grid.upward), series, places=9)
        self.assertAlmostEqual(np.sum(grid.across * grid.step), parallel, places=9)
        self.assertAlmostEqual(grid.upward[5], 4.1)
        self.assertAlmostEqual(grid.upward[-5], 1.0)

    def test_resample_is_exact_for_bilinear(self):
        edges = laplace.strip_edges(1, 10.0, 0.0)
        coarse = laplace.build_grid(edges, 2.0, 2.0)
        fine = laplace.build_grid(edges, 0.5, 2.0)

        def field(grid):
            x, y = np.meshgrid(grid.x, grid.y)
            return 0.3 + 0.01 * x - 0.02 * y + 1e-4 * x * y

        moved = laplace.resample(field(coarse), coarse, fine)
        np.testing.assert_allclose(moved, field(fine), rtol=0, atol=1e-12)


class FieldTest(unittest.TestCase):
    def test_wide_plate_is_near_parallel_plate(self):
        plate = laplace.EPS0_FF_PER_UM * 4.1 * 200 / 11.23
        value = solved(1, 200.0, 0.0, 1.0)
        self.assertGreater(value, plate)
        self.assertTrue(within(value, plate, 15), f"{value:.5f} against {plate:.5f} fF/um")

    def test_rises_with_strips(self):
        three = solved(3, 4.0, 2.0, 1.0)
        one = solved(1, 4.0, 2.0, 1.0)
        two = solved(2, 4.0, 2.0, 1.0)
        self.assertLess(one, two)
        self.assertLess(two, three)
        self.assertGreater(three, one)

    def test_rises_with_width(self):
        wide = solved(1, 10.0, 0.0, 1.0)
        narrow = solved(1, 4.0, 0.0, 1.0)
        self.assertGreater(wide, narrow)
        self.assertLess(solved(2, 4.0, 2.0, 1.0), solved(2, 6.0, 2.0, 1.0))

    def test_grid_refinement(self):
        for case in ((1, 10.0, 0.0), (5, 4.0, 2.0)):
            coarse = solved(*case, 1.0)
            fine = solved(*case, 0.5)
            self.assertTrue(within(fine, coarse, 5), f"{case}: {coarse:.5f} and {fine:.5f} fF/um")

    def test_one_strip_of_ten(self):
        value = solved(1, 10.0, 0.0, 0.5)
        self.assertTrue(within(value, 0.097, 5), f"{value:.5f} fF/um")

    def test_sweeps_are_enough(self):
        normal = laplace.solve(5, 4.0, 2.0, 1.0)[-1][1]
        longer = laplace.solve(5, 4.0, 2.0, 1.0, effort=4.0)[-1][1]
        self.assertLessEqual(normal, longer * (1 + 1e-4))
        self.assertTrue(within(normal, longer, 0.01))

    def test_bad_arguments_raise(self):
        for case in ((0, 10.0, 0.0, 0.5), (1, 0.0, 0.0, 0.5), (2, 10.0, -1.0, 0.5), (1, 10.0, 0.0, 0.75)):
            with self.assertRaises(laplace.LaplaceError, msg=str(case)):
                laplace.capacitance(*case)


def elliptic(k):
    """Complete elliptic integral of the first kind, by the arithmetic-geometric mean."""
    a, b = 1.0, math.sqrt(1 - k * k)
    while abs(a - b) > 1e-15 * a:
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def alternating(strips, width, gap, step):
    return once(laplace.alternating, strips, width, gap, step)


def thin(modulus):
    """K(k') / K(k) of coplanar strips, and K(k) / K(k') of a row, by the arithmetic-geometric mean."""
    return elliptic(math.sqrt(1 - modulus * modulus)) / elliptic(modulus)


class SideTest(unittest.TestCase):
    # The hand calculations take the walls as a parallel plate in oxide and thin
    # strips by their conformal maps. Over the strips lie 1.5 um of oxide and then
    # air, so their field sees between (4.1 + 1) / 2 and 4.1, which brackets the solve.
    walls = laplace.EPS0_FF_PER_UM * 4.1 * laplace.METAL_THICKNESS / 2.0

    def bracket(self, value, strips):
        low = self.walls + laplace.EPS0_FF_PER_UM * (4.1 + 1) / 2 * strips
        high = self.walls + laplace.EPS0_FF_PER_UM * 4.1 * strips
        self.assertTrue(low < value < high, f"{value:.5f} outside {low:.5f} to {high:.5f} fF/um")

    def test_two_tracks_against_a_hand_calculation(self):
        # ten micron tracks two apart, k = s / (s + 2 w)
        self.bracket(laplace.pair(10.0, 2.0, 0.5), thin(2.0 / 22.0))

    def test_an_inner_gap_against_a_hand_calculation(self):
        # a row of ten micron tracks two apart, k = sin(pi w / (2 (w + s)))
        self.bracket(laplace.inner(10.0, 2.0, 0.5), 1 / thin(math.sin(math.pi * 10.0 / 24.0)))

    def test_falls_with_the_gap_and_rises_with_the_width(self):
        self.assertGreater(alternating(2, 4.0, 2.0, 1.0), alternating(2, 4.0, 4.0, 1.0))
        self.assertGreater(alternating(2, 4.0, 4.0, 1.0), alternating(2, 4.0, 8.0, 1.0))
        self.assertLess(alternating(2, 4.0, 4.0, 1.0), alternating(2, 8.0, 4.0, 1.0))

    def test_more_than_the_walls_alone(self):
        self.assertGreater(alternating(2, 4.0, 2.0, 1.0), self.walls)

    def test_an_inner_gap_holds_less_than_two_tracks_alone(self):
        # each outer track of a pair reaches round to the other; inside a row its neighbours take that field
        self.assertLess(laplace.inner(4.0, 4.0, 1.0), alternating(2, 4.0, 4.0, 1.0))

    def test_oxide_in_place_of_the_silicon_leaves_more_between_the_tracks(self):
        # Grounded silicon takes the field that leaves the tracks downwards. Over
        # it the tracks' own capacitance to each other is a quarter of what the
        # drive against each other stores beyond the drive at one potential.
        against = laplace.solve(2, 4.0, 8.0, 1.0, potentials=[1.0, -1.0], below="silicon")[-1][1]
        common = laplace.solve(2, 4.0, 8.0, 1.0, below="silicon")[-1][1]
        self.assertGreater(alternating(2, 4.0, 8.0, 1.0), (against - common) / 4)

    def test_tracks_driven_against_each_other_store_more_energy_than_at_one_potential(self):
        common = laplace.solve(2, 4.0, 2.0, 1.0)[-1][1]
        against = laplace.solve(2, 4.0, 2.0, 1.0, potentials=[1.0, -1.0])[-1][1]
        self.assertGreater(against, common)

    def test_one_finite_potential_for_each_strip(self):
        for potentials in ([1.0], [1.0, -1.0, 0.0], [1.0, math.nan]):
            with self.subTest(potentials=potentials), self.assertRaises(laplace.LaplaceError):
                laplace.solve(2, 4.0, 2.0, 1.0, potentials=potentials)

    def test_touching_tracks_and_a_lone_track_are_refused(self):
        for strips, gap in ((2, 0.0), (1, 2.0)):
            with self.subTest(strips=strips, gap=gap), self.assertRaises(laplace.LaplaceError):
                laplace.alternating(strips, 10.0, gap, 0.5)

    def test_only_silicon_or_oxide_lies_below(self):
        with self.assertRaises(laplace.LaplaceError):
            laplace.solve(1, 4.0, 0.0, 1.0, below="nokit")

    def test_a_row_of_the_committed_table_is_the_solve(self):
        # one row of tests/cases/side_capacitance.csv solved again: three solves at 0.5 um
        table = (HERE.parent / "tests/cases/side_capacitance.csv").read_text().splitlines()
        self.assertTrue(table[0].startswith("# written by verify/side_table.py"), table[0])
        header = table[1].split(",")
        rows = [dict(zip(header, map(float, line.split(",")))) for line in table[2:]]
        row = next(row for row in rows if row["w_um"] == 12.5 and row["s_um"] == 4.0)
        self.assertEqual(row["grid_um"], 0.5)
        pair, inner = laplace.pair(12.5, 4.0, 0.5), laplace.inner(12.5, 4.0, 0.5)
        self.assertTrue(math.isclose(pair, row["pair_ff_per_um"], rel_tol=1e-4), pair)
        self.assertTrue(math.isclose(inner, row["inner_ff_per_um"], rel_tol=1e-4), inner)


class CliTest(unittest.TestCase):
    def test_alternating_prints_one_line(self):
        run = run_cli("--strips", 2, "--width", 4, "--gap", 2, "--grid", 1, "--alternating", "--below", "oxide")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout, f"alternating_per_um_ff = {alternating(2, 4.0, 2.0, 1.0):#.5g}\n")

    def test_alternating_needs_two_strips(self):
        run = run_cli("--strips", 1, "--width", 4, "--gap", 2, "--grid", 1, "--alternating")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertEqual(run.stdout, "")
        self.assertIn("two or more", run.stderr)

    def test_below_is_silicon_or_oxide(self):
        run = run_cli("--strips", 1, "--width", 4, "--gap", 0, "--grid", 1, "--below", "nokit")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertEqual(run.stdout, "")

    def test_prints_one_line(self):
        run = run_cli("--strips", 2, "--width", 10, "--gap", 2, "--grid", 1)
        self.assertEqual(run.returncode, 0, run.stderr)
        match = re.fullmatch(r"c_per_um_ff = (\S+)\n", run.stdout)
        self.assertIsNotNone(match, run.stdout)
        digits = match.group(1).replace(".", "").lstrip("0")
        self.assertEqual(len(digits), 5, match.group(1))
        self.assertTrue(math.isclose(float(match.group(1)), solved(2, 10.0, 2.0, 1.0), rel_tol=1e-4))

    def test_default_grid_is_half_a_micron(self):
        run = run_cli("--strips", 1, "--width", 10, "--gap", 0)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout, f"c_per_um_ff = {solved(1, 10.0, 0.0, 0.5):#.5g}\n")

    def test_bad_arguments_fail(self):
        cases = [
            ("--strips", 1, "--width", 0, "--gap", 0),
            ("--strips", 1, "--width", -4, "--gap", 0),
            ("--strips", 0, "--width", 10, "--gap", 2),
            ("--strips", 2, "--width", 10, "--gap", -2),
            ("--strips", 1, "--width", 10, "--gap", 0, "--grid", 0.75),
            ("--strips", 2, "--width", 10, "--gap", 1.25),
            ("--strips", 1, "--width", 10, "--gap", 0, "--grid", 0),
            ("--strips", 1, "--width", "nan", "--gap", 0),
            ("--strips", "two", "--width", 10, "--gap", 2),
            ("--strips", 1, "--gap", 2),
        ]
        for case in cases:
            with self.subTest(case=case):
                run = run_cli(*case)
                self.assertEqual(run.returncode, 1, run.stderr)
                self.assertEqual(run.stdout, "")
                self.assertTrue(run.stderr.strip())


if __name__ == "__main__":
    unittest.main()
