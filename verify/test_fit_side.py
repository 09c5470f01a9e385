import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from verify import fit_side
from verify.test_laplace import elliptic

HERE = Path(__file__).resolve().parent
PLANTED = {"pair": (4.5, 3.2, -0.1, 1.1), "inner": (4.2, 3.4, -0.15, 0.6)}
SECTIONS = [(w, s) for w in (2.0, 6.0, 15.0, 29.5) for s in (2.0, 4.0, 9.0, 20.0)]


def planted():
    return [
        {
            "w_um": w,
            "s_um": s,
            "pair_ff_per_um": float(fit_side.side(PLANTED["pair"], "pair", w, s)),
            "inner_ff_per_um": float(fit_side.side(PLANTED["inner"], "inner", w, s)),
        }
        for w, s in SECTIONS
    ]


class Fit(unittest.TestCase):
    def test_recovers_planted_constants(self):
        rows = planted()
        for kind, want in PLANTED.items():
            found = fit_side.fit(rows, kind)
            with self.subTest(kind=kind):
                np.testing.assert_allclose(found, want, rtol=1e-4, atol=1e-6)

    def test_hilberg_forms_against_the_arithmetic_geometric_mean(self):
        # either side of 1 / sqrt(2), and near both ends
        for k in (0.01, 0.3, 0.7, 0.72, 0.95, 0.999):
            exact = elliptic(k) / elliptic(math.sqrt(1 - k * k))
            with self.subTest(k=k):
                self.assertAlmostEqual(float(fit_side.elliptic_ratio(k)) / exact, 1.0, places=5)

    def test_ten_micron_tracks_two_apart_by_hand(self):
        # two tracks: k = 2 / (2 + 2 (10 + 1.1 * 3)) = 0.069930, K(k') / K(k) = 2.57534
        # by the arithmetic-geometric mean; eps0 (4.5 * 3 / 2 + (3.2 - 0.1 ln(2 / 3)) 2.57534)
        k = 2 / (2 + 2 * 13.3)
        ratio = elliptic(math.sqrt(1 - k * k)) / elliptic(k)
        self.assertAlmostEqual(ratio, 2.57534, places=4)
        by_hand = 8.8541878128e-3 * (4.5 * 3 / 2 + (3.2 - 0.1 * math.log(2 / 3)) * ratio)
        value = float(fit_side.side(PLANTED["pair"], "pair", 10.0, 2.0))
        self.assertAlmostEqual(value / by_hand, 1.0, places=5)

    def test_an_inner_gap_by_hand(self):
        # a row: k = sin(pi (10 + 0.6 * 3) / (2 (10 + 0.6 * 3 + 2))), K(k) / K(k')
        wide = 10 + 0.6 * 3
        k = math.sin(math.pi * wide / (2 * (wide + 2)))
        ratio = elliptic(k) / elliptic(math.sqrt(1 - k * k))
        by_hand = 8.8541878128e-3 * (4.2 * 3 / 2 + (3.4 - 0.15 * math.log(2 / 3)) * ratio)
        value = float(fit_side.side(PLANTED["inner"], "inner", 10.0, 2.0))
        self.assertAlmostEqual(value / by_hand, 1.0, places=5)

    def test_an_unknown_kind_is_refused(self):
        with self.assertRaises(fit_side.FitError):
            fit_side.side(PLANTED["pair"], "outer", 10.0, 2.0)

    def test_too_few_rows_are_refused(self):
        with self.assertRaises(fit_side.FitError):
            fit_side.fit(planted()[:3], "pair")

    def test_non_positive_values_are_refused(self):
        for key in ("w_um", "s_um", "pair_ff_per_um"):
            rows = planted()
            rows[2][key] = 0.0
            with self.subTest(key=key), self.assertRaises(fit_side.FitError):
                fit_side.fit(rows, "pair")


class Main(unittest.TestCase):
    def run_main(self, text):
        with tempfile.TemporaryDirectory() as folder:
            table = Path(folder) / "side.csv"
            table.write_text(text)
            return subprocess.run(
                [sys.executable, str(HERE / "fit_side.py"), str(table)], capture_output=True, text=True
            )

    def test_prints_the_constants_and_every_row(self):
        rows = planted()
        text = "w_um,s_um,grid_um,pair_ff_per_um,inner_ff_per_um\n" + "".join(
            f"{row['w_um']},{row['s_um']},0.5,{row['pair_ff_per_um']!r},{row['inner_ff_per_um']!r}\n" for row in rows
        )
        run = self.run_main(text)
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        for line, kind in zip(lines, ("pair", "inner")):
            prefix = f"SIDE_{kind.upper()} = ["
            self.assertTrue(line.startswith(prefix), line)
            constants = [float(word) for word in line[len(prefix) : -1].split(",")]
            np.testing.assert_allclose(constants, PLANTED[kind], rtol=1e-4, atol=1e-6)
        self.assertEqual(len(lines), 3 + len(rows))

    def test_garbled_or_missing_tables_fail(self):
        for text in (
            "",
            "w_um,s_um,pair_ff_per_um,inner_ff_per_um\n2,2,lots,0.1\n",
            "w_um,s_um,pair_ff_per_um\n2,2,0.1\n",
        ):
            with self.subTest(text=text):
                run = self.run_main(text)
                self.assertEqual(run.returncode, 1, run.stdout)
                self.assertIn("fit_side:", run.stderr)
        run = subprocess.run(
            [sys.executable, str(HERE / "fit_side.py"), "/nonexistent/side.csv"], capture_output=True, text=True
        )
        self.assertEqual(run.returncode, 1)


if __name__ == "__main__":
    unittest.main()
