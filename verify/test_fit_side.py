import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from verify import fit_side

HERE = Path(__file__).resolve().parent
PLANTED = (5.5, 0.3, 900.0, 0.4)
SECTIONS = [(w, s) for w in (2.0, 6.0, 15.0, 29.75) for s in (2.0, 4.0, 9.0, 20.0)]


def planted(p=PLANTED):
    return [{"w_um": w, "s_um": s, "side_ff_per_um": float(fit_side.side(p, w, s))} for w, s in SECTIONS]


class Fit(unittest.TestCase):
    def test_recovers_planted_constants(self):
        found = fit_side.fit(planted())
        for value, want in zip(found, PLANTED):
            self.assertAlmostEqual(value / want, 1.0, places=4)

    def test_ten_micron_tracks_two_apart_by_hand(self):
        # eps0 (6.0484 * 3 / 2 + 0.326524 ln(1 + 1324.69 * 5)) / (1 + 0.478488 (2 / 11.23)^2)
        value = fit_side.side((6.0484, 0.326524, 1324.69, 0.478488), 10.0, 2.0)
        by_hand = 8.8541878128e-3 * (9.0726 + 0.326524 * 8.798523) / (1 + 0.478488 * 0.0317176)
        self.assertAlmostEqual(value / by_hand, 1.0, places=5)

    def test_too_few_rows_are_refused(self):
        with self.assertRaises(fit_side.FitError):
            fit_side.fit(planted()[:3])

    def test_non_positive_values_are_refused(self):
        for key in ("w_um", "s_um", "side_ff_per_um"):
            rows = planted()
            rows[2][key] = 0.0
            with self.subTest(key=key), self.assertRaises(fit_side.FitError):
                fit_side.fit(rows)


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
        text = "w_um,s_um,grid_um,ground_ff_per_um,side_ff_per_um\n" + "".join(
            f"{row['w_um']},{row['s_um']},0.25,0.1,{row['side_ff_per_um']!r}\n" for row in rows
        )
        run = self.run_main(text)
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        self.assertTrue(lines[0].startswith("SIDE = ["), lines[0])
        constants = [float(word) for word in lines[0][len("SIDE = [") : -1].split(",")]
        np.testing.assert_allclose(constants, PLANTED, rtol=1e-4)
        self.assertEqual(len(lines), 2 + len(rows))

    def test_garbled_or_missing_tables_fail(self):
        for text in ("", "w_um,s_um,side_ff_per_um\n2,2,lots\n", "w_um,side_ff_per_um\n2,0.1\n"):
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
