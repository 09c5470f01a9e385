import contextlib
import io
import math
import random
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
SCRIPT = HERE / "impedance.py"
sys.path.insert(0, str(HERE))

import drawing  # noqa: E402
import impedance  # noqa: E402
import neumann  # noqa: E402

MU0 = 4e-7 * math.pi
NH = 1e-9
GHZ = 1e9

# low-frequency excess of a square bar over a round wire of equal area, from
# the variance of the section's own log potential (1.1624 on a 800 by 800 grid)
SQUARE_OVER_ROUND = 1.162


def within(value, reference, percent):
    return abs(value - reference) <= percent / 100 * abs(reference)


def depth_squared(sheet, thickness, frequency):
    # skin depth squared in um^2, thickness in um
    return sheet * thickness * 1e-6 / (math.pi * frequency * MU0) * 1e12


def perimeter_estimate(width, thickness, sheet, frequency):
    depth = math.sqrt(depth_squared(sheet, thickness, frequency))
    return width * thickness / (2 * depth * (width + thickness) - 4 * depth * depth)


def ratio(net, frequency):
    return impedance.solve(net, frequency)[0] / impedance.solve(net, 0.0)[0]


def run_main(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = impedance.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


class Bar(unittest.TestCase):
    FREQUENCIES = (1 * GHZ, 3.6 * GHZ, 10 * GHZ, 30 * GHZ, 60 * GHZ)

    @classmethod
    def setUpClass(cls):
        # We take 16 by 8 filaments here, not the default grid, because the
        # face cells must stay under the 0.37 um skin depth at 60 GHz.
        cls.bar = impedance.bar(10.0, across=16, through=8)
        cls.ratios = {frequency: ratio(cls.bar, frequency) for frequency in (1e6, *cls.FREQUENCIES)}

    def test_dc_is_sheet_times_squares(self):
        self.assertAlmostEqual(impedance.solve(self.bar, 0.0)[0], 0.011 * 200 / 10, delta=1e-12)

    def test_flat_at_one_megahertz(self):
        self.assertTrue(within(self.ratios[1e6], 1.0, 0.1), self.ratios[1e6])

    def test_rises_with_frequency(self):
        values = [self.ratios[frequency] for frequency in self.FREQUENCIES]
        self.assertTrue(values[0] > 1.0)
        self.assertTrue(all(low < high for low, high in zip(values, values[1:])), values)

    def test_near_perimeter_estimate(self):
        for frequency in (30 * GHZ, 60 * GHZ):
            estimate = perimeter_estimate(10.0, 3.0, 0.011, frequency)
            with self.subTest(ghz=frequency / GHZ):
                self.assertTrue(1.0 < self.ratios[frequency] / estimate < 1.5, (self.ratios[frequency], estimate))

    def test_skin_slope(self):
        slope = math.log(self.ratios[60 * GHZ] / self.ratios[30 * GHZ]) / math.log(2.0)
        self.assertTrue(0.4 < slope < 0.6, slope)

    def test_square_bar_against_round_wire(self):
        # The ratio holds to the round wire's 1 + z^2/474 easily, because the
        # excess is only a few percent. The excess itself is larger for a
        # square, by SQUARE_OVER_ROUND at low frequency, so we check that too.
        square = impedance.bar(3.0, 300.0, across=16, through=16)
        excess = {}
        for frequency in (1 * GHZ, 3.6 * GHZ):
            z = 9.0 / depth_squared(0.011, 3.0, frequency)
            round_wire = z * z / 474
            found = ratio(square, frequency)
            excess[frequency] = (found - 1) / round_wire
            with self.subTest(ghz=frequency / GHZ):
                self.assertTrue(within(found, 1 + round_wire, 2.0), (found, 1 + round_wire))
        self.assertTrue(within(excess[1 * GHZ], SQUARE_OVER_ROUND, 5.0), excess)
        self.assertFalse(within(excess[1 * GHZ], 1.0, 5.0), excess)

    def test_sheet_and_frequency_scale_together(self):
        doubled = impedance.bar(10.0, sheets={layer: 2 * sheet for layer, sheet in impedance.SHEETS.items()})
        plain = impedance.bar(10.0)
        for frequency in (1 * GHZ, 3.6 * GHZ):
            first = impedance.solve(plain, frequency)
            second = impedance.solve(doubled, 2 * frequency)
            self.assertAlmostEqual(second[0] / first[0], 2.0, delta=2e-9)
            self.assertAlmostEqual(second[1] / first[1], 1.0, delta=1e-9)

    def test_negative_frequency_fails(self):
        with self.assertRaises(neumann.CoilError):
            impedance.solve(self.bar, -1.0)
        self.assertGreater(impedance.solve(self.bar, 1.0)[0], 0.0)


class Drawn(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.gds = drawing.draw("designs/coil.toml", cls.folder.name)
        cls.coil = neumann.read_coil(cls.gds)

        # default grid, LA to LB
        cls.path = neumann.trace(cls.coil, "LA", "LB")
        cls.vias = neumann.via_arrays(cls.coil, "LA", "LB")
        cls.net = impedance.network(cls.path, cls.vias)
        cls.dc = impedance.solve(cls.net, 0.0)
        cls.band = impedance.solve(cls.net, 3.6 * GHZ)
        cls.proof = neumann.coil_inductances(cls.coil)

        cls.figures = impedance.coil_figures(cls.coil, (3.6 * GHZ,))

        # the card twice, whole coil at the band
        cls.cards = [Path(cls.folder.name) / name for name in ("first.spice", "second.spice")]
        cls.runs = [run_main(cls.gds, "--whole", "--card", card) for card in cls.cards]

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_via_arrays(self):
        self.assertEqual(self.vias, [25, 25, 25, 25])
        halves = neumann.via_arrays(self.coil, "LA", "LC") + neumann.via_arrays(self.coil, "LC", "LB")
        self.assertEqual(halves, [25, 25, 25, 25])

    def test_dc_resistance_by_hand(self):
        # squares counted on the drawn polygons
        hand = 80.2 * 0.011 + 7.1 * 0.018 + 4 * 1.1 / 25
        self.assertTrue(within(self.dc[0], hand, 1.0), (self.dc[0], hand))
        self.assertTrue(within(self.dc[0], 1.1851, 1.0), self.dc[0])

    def test_dc_split_adds_up(self):
        parts = self.net.metal_dc("TopMetal2") + self.net.metal_dc("TopMetal1") + self.net.vias_ohm
        self.assertAlmostEqual(parts, self.dc[0], delta=1e-12)
        self.assertAlmostEqual(self.net.vias_ohm, 4 * 1.1 / 25, delta=1e-12)

    def test_dc_inductance_matches_proof(self):
        self.assertTrue(within(self.dc[1], self.proof["l_total"], 1.0), (self.dc[1] / NH, self.proof["l_total"] / NH))

    def test_uniform_grid_dc(self):
        fil = neumann.filaments(self.path, impedance.ACROSS, impedance.THROUGH, graded=False)
        layers = [self.path[owner].layer for owner in fil.piece]
        resistivity = np.array([impedance.SHEETS[layer] * impedance.thickness(layer) for layer in layers])
        length = np.linalg.norm(fil.end - fil.start, axis=1)

        # 0 Hz reads no inductance, so the matrix can stay empty
        net = impedance.Network(
            fil,
            np.zeros((len(fil), len(fil))),
            resistivity * length / (fil.width * fil.thickness),
            len(self.path),
            sum(impedance.VIA_OHM / count for count in self.vias),
            [piece.layer for piece in self.path],
        )
        uniform = impedance.solve(net, 0.0)[0]
        self.assertTrue(within(uniform, self.dc[0], 0.5), (uniform, self.dc[0]))

    def test_convergence(self):
        table = {}
        for across, through in ((4, 2), (6, 3), (10, 4), (16, 8)):
            if (across, through) == (impedance.ACROSS, impedance.THROUGH):
                table[across, through] = self.band
                continue
            net = impedance.network(self.path, self.vias, across, through)
            table[across, through] = impedance.solve(net, 3.6 * GHZ)
        print("\nacross  through  r_3.60ghz_ohm  l_3.60ghz_nh")
        for (across, through), (resistance, inductance) in table.items():
            print(f"{across:6d}  {through:7d}  {resistance:13.5f}  {inductance / NH:12.5f}")

        finest = table[16, 8]
        chosen = table[impedance.ACROSS, impedance.THROUGH]
        self.assertTrue(within(chosen[0], finest[0], 1.0))
        self.assertTrue(within(chosen[1], finest[1], 0.3))
        self.assertFalse(within(table[4, 2][0], finest[0], 1.5))

    # The underpass and its two TopVia2 arrays lie in half1 only, so half1 is
    # about 18 % above half2 at 0 Hz and at 3.6 GHz.
    @unittest.expectedFailure
    def test_halves_agree(self):
        for tag in ("dc", "3.60ghz"):
            with self.subTest(tag=tag):
                first, second = self.figures[f"half1_r_{tag}_ohm"], self.figures[f"half2_r_{tag}_ohm"]
                self.assertTrue(within(first, second, 3.0), (first, second))

    def test_halves_share_of_whole(self):
        for tag in ("dc", "3.60ghz"):
            whole = self.figures[f"r_{tag}_ohm"]
            for half in ("half1", "half2"):
                with self.subTest(tag=tag, half=half):
                    share = self.figures[f"{half}_r_{tag}_ohm"] / whole
                    self.assertTrue(0.4 < share < 0.6, share)

    def test_quality_factor(self):
        self.assertTrue(5 < self.figures["q_3.60ghz"] < 20, self.figures["q_3.60ghz"])
        self.assertAlmostEqual(self.figures["r_3.60ghz_ohm"], self.band[0], delta=1e-12)

    def test_card_is_repeatable(self):
        self.assertEqual([run[0] for run in self.runs], [0, 0], self.runs)
        first, second = (card.read_bytes() for card in self.cards)
        self.assertEqual(first, second)

    def test_card_lines(self):
        lines = self.cards[0].read_text().splitlines()
        self.assertTrue(lines[0].startswith("* generated by verify/impedance.py from "))
        self.assertEqual(lines[1], ".param card_f1=3.15e+09 card_f2=3.6e+09 card_f3=4.05e+09")
        found = re.fullmatch(r"\.param card_rs1=(\d+\.\d+) card_rs2=(\d+\.\d+) card_rs3=(\d+\.\d+)", lines[2])
        self.assertIsNotNone(found, lines[2])
        losses = [float(value) for value in found.groups()]
        self.assertTrue(losses[0] < losses[1] < losses[2], losses)
        found = re.fullmatch(r"\.param card_ls1=(\d+\.\d+)n card_ls2=(\d+\.\d+)n card_ls3=(\d+\.\d+)n", lines[3])
        self.assertIsNotNone(found, lines[3])
        inductances = [float(value) for value in found.groups()]
        self.assertTrue(inductances[0] > inductances[1] > inductances[2], inductances)

    def test_cli_names(self):
        code, out, err = self.runs[0]
        self.assertEqual((code, err), (0, ""))
        expected = ["r_dc_ohm", "r_dc_tm2_ohm", "r_dc_tm1_ohm", "r_vias_ohm", "l_dc_nh"]
        for tag in ("3.15ghz", "3.60ghz", "4.05ghz"):
            expected += [f"r_{tag}_ohm", f"l_{tag}_nh", f"q_{tag}"]
        lines = out.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], expected)
        for line in lines:
            self.assertRegex(line, r"^[\w.]+ = -?\d+\.\d+$")

    # coarse grids below: these only reach the option checks

    def test_card_needs_band_frequencies(self):
        coarse = ("--whole", "--across", "2", "--through", "1")
        card = Path(self.folder.name) / "other.spice"
        code, out, err = run_main(self.gds, *coarse, "--frequency", "3.6", "--card", card)
        self.assertEqual((code, out), (1, ""))
        self.assertTrue(err.startswith("impedance: "), err)
        self.assertFalse(card.exists())

        band = ("--frequency", "3.15", "--frequency", "3.6", "--frequency", "4.05")
        self.assertEqual(run_main(self.gds, *coarse, *band, "--card", card)[0], 0)
        self.assertTrue(card.exists())

    def test_sheet_must_be_positive(self):
        for option, value in (("--rsh-tm2", "0"), ("--rsh-tm1", "-0.018")):
            with self.subTest(option=option):
                code, out, err = run_main(self.gds, "--whole", option, value)
                self.assertEqual((code, out), (1, ""))
                self.assertTrue(err.startswith("impedance: "), err)
        code, _, _ = run_main(self.gds, "--whole", "--across", "2", "--through", "1", "--rsh-tm2", "1e-6")
        self.assertEqual(code, 0)

    def test_unknown_argument_fails(self):
        code, out, err = run_main(self.gds, "--whole", "--bogus")
        self.assertEqual((code, out), (1, ""))
        self.assertEqual(len(err.splitlines()), 1, err)
        self.assertTrue(err.startswith("impedance: "), err)

    def test_no_filament_fails(self):
        self.assertEqual(run_main(self.gds, "--whole", "--across", "0")[0], 1)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return Path(self.folder.name) / name

    def refused(self, path):
        code, out, err = run_main(path, "--whole")
        self.assertEqual((code, out), (1, ""))
        self.assertEqual(len(err.splitlines()), 1, err)
        self.assertTrue(err.startswith("impedance: "), err)

    def test_missing_gds_fails(self):
        self.refused(self.path("absent.gds"))

    def test_garbled_gds_fails(self):
        self.path("noise.gds").write_bytes(random.Random(13).randbytes(4096))
        self.refused(self.path("noise.gds"))

        library = gdstk.Library()
        library.new_cell("bar").add(gdstk.rectangle((0, 0), (100, 10), layer=134))
        library.write_gds(str(self.path("whole.gds")))
        whole = self.path("whole.gds").read_bytes()
        self.path("cut.gds").write_bytes(whole[: len(whole) // 2])
        self.refused(self.path("cut.gds"))

        # gdstk complains on the C stderr, which only a separate process shows
        result = subprocess.run([sys.executable, str(SCRIPT), str(self.path("noise.gds"))], capture_output=True, text=True)
        self.assertEqual((result.returncode, result.stdout), (1, ""))
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertTrue(result.stderr.startswith("impedance: "), result.stderr)

    def test_gds_without_coil_layers_fails(self):
        library = gdstk.Library()
        library.new_cell("metal1").add(gdstk.rectangle((0, 0), (100, 10), layer=8))
        library.write_gds(str(self.path("metal1.gds")))
        self.refused(self.path("metal1.gds"))

    def test_empty_path_and_empty_via_array_fail(self):
        with self.assertRaises(neumann.CoilError):
            impedance.network([])
        piece = neumann.Piece("TopMetal2", (0.0, 0.0), (50.0, 0.0), 10.0)
        with self.assertRaises(neumann.CoilError):
            impedance.network([piece], (25, 0), across=2, through=1)
        self.assertAlmostEqual(impedance.network([piece], (25, 1), across=2, through=1).vias_ohm, 1.144, delta=1e-12)


if __name__ == "__main__":
    unittest.main()
