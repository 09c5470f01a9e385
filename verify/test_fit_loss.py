import contextlib
import io
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import fit_loss  # noqa: E402
import fit_model  # noqa: E402

COILS = ROOT / "tests/cases/filament_impedance.csv"
BARS = ROOT / "tests/cases/bar_skin.csv"
BAR_NUMBERS = ["w_um", "t_um", "rsh_ohm", "f_ghz", "r_ac_over_dc"]
BAR_HEADER = "layer,w_um,t_um,rsh_ohm,f_ghz,r_ac_over_dc"

# start values of the two fits
SKIN = (450.0, 1.0, 1.5, 0.3)
CROWDING = (0.1, 1.0, 0.1, 0.7)


def run_main(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = fit_loss.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


def crowd(turns, frequency=3.6e9):
    return fit_loss.crowding(
        CROWDING, width=10.0, spacing=2.0, turns=turns, radius=65.0, sheet=0.011, frequency=frequency
    )


class Factors(unittest.TestCase):
    def test_skin_is_one_at_low_frequency(self):
        self.assertAlmostEqual(fit_loss.skin(SKIN, 10.0, 3.0, 0.011, 1.0), 1.0, delta=1e-12)

    def test_skin_rises_with_frequency(self):
        values = [fit_loss.skin(SKIN, 10.0, 3.0, 0.011, ghz * 1e9) for ghz in (0.5, 1.0, 3.6, 10.0)]
        self.assertTrue(values[0] > 1.0)
        self.assertTrue(all(low < high for low, high in zip(values, values[1:])), values)
        self.assertFalse(values[2] < values[1])

    def test_crowding_needs_two_turns(self):
        self.assertEqual(crowd(1), 0.0)
        self.assertGreater(crowd(2), 0.0)

    def test_crowding_rises_with_turns(self):
        self.assertLess(crowd(2), crowd(4))
        self.assertGreater(crowd(4), crowd(2))
        self.assertLess(crowd(2, 1e9), crowd(2, 3.6e9))

    def test_levenberg_marquardt_recovers_exponential(self):
        x = np.linspace(0.0, 2.0, 20)
        measured = 2.5 * np.exp(-0.7 * x)
        for start in ((1.0, 0.1), (10.0, -3.0)):
            with self.subTest(start=start):
                found = fit_model.levenberg_marquardt(lambda p: p[0] * np.exp(p[1] * x) - measured, start)
                np.testing.assert_allclose(found, [2.5, -0.7], atol=1e-6)


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def table(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def refused(self, bars):
        with self.assertRaises(fit_loss.FitError):
            fit_loss.read(bars, BAR_NUMBERS)
        code, out, err = run_main(COILS, bars)
        self.assertEqual((code, out), (1, ""))
        self.assertEqual(len(err.splitlines()), 1, err)
        self.assertTrue(err.startswith("fit_loss: "), err)

    def test_good_table_reads(self):
        bars = self.table("bars.csv", f"# note\n{BAR_HEADER}\nTopMetal2,10,3,0.011,3.6,1.25\n")
        expected = {"layer": "TopMetal2", "w_um": 10.0, "t_um": 3.0, "rsh_ohm": 0.011, "f_ghz": 3.6, "r_ac_over_dc": 1.25}
        self.assertEqual(fit_loss.read(bars, BAR_NUMBERS), [expected])

    def test_missing_file_fails(self):
        absent = Path(self.folder.name) / "absent.csv"
        with self.assertRaises(OSError):
            fit_loss.read(absent, BAR_NUMBERS)
        code, out, err = run_main(COILS, absent)
        self.assertEqual((code, out), (1, ""))
        self.assertTrue(err.startswith("fit_loss: "), err)

    def test_garbled_number_fails(self):
        self.refused(self.table("bars.csv", f"{BAR_HEADER}\nTopMetal2,10,3,0.011,3.6.1,1.25\n"))

    def test_missing_column_fails(self):
        self.refused(self.table("bars.csv", "layer,w_um,t_um,rsh_ohm,f_ghz\nTopMetal2,10,3,0.011,3.6\n"))
        self.refused(self.table("short.csv", f"{BAR_HEADER}\nTopMetal2,10,3,0.011,3.6\n"))

    def test_empty_table_fails(self):
        self.refused(self.table("header.csv", f"# note\n{BAR_HEADER}\n"))
        self.refused(self.table("empty.csv", ""))

    def test_not_a_number_fails(self):
        self.refused(self.table("bars.csv", f"{BAR_HEADER}\nTopMetal2,10,3,0.011,3.6,nan\n"))

    def test_coils_outside_the_band_fail(self):
        lines = COILS.read_text().splitlines()
        kept = lines[:2] + [line for line in lines[2:] if line.split(",")[5] in ("0", "1")]
        coils = self.table("coils.csv", "\n".join(kept) + "\n")
        code, _, err = run_main(coils, BARS)
        self.assertEqual(code, 1)
        self.assertTrue(err.startswith("fit_loss: "), err)


class Committed(unittest.TestCase):
    def test_fit_of_committed_tables(self):
        code, out, err = run_main(COILS, BARS)
        self.assertEqual((code, err), (0, ""))
        print("\n" + out, end="")
        number = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
        for name in ("SKIN", "CROWDING"):
            found = re.search(rf"^{name}: \[(.*)\]$", out, re.M)
            self.assertIsNotNone(found, out)
            values = found.group(1).split(", ")
            self.assertEqual(len(values), 4, values)
            self.assertTrue(all(re.fullmatch(number, value) for value in values), values)
        band = re.search(rf"^coils: worst error ({number}) %, in the band ({number}) %$", out, re.M)
        self.assertIsNotNone(band, out)
        self.assertLess(float(band.group(2)), 10.0)
        self.assertLessEqual(float(band.group(2)), float(band.group(1)))


if __name__ == "__main__":
    unittest.main()
