import tempfile
import unittest
from pathlib import Path

from verify import fit_substrate

HEADER = "coil,w_um,s_um,d_um,nr_r,f_ghz,g_diff_us,c_diff_ff\n"
SIZES = [(10, 2, 106, 2), (20, 2, 216, 2), (4, 8, 168, 2), (6, 2, 72, 2), (10, 2, 172, 3), (2, 20, 348, 2),
         (15, 3, 258, 4), (3, 6, 260, 4), (2, 2, 43, 5), (29.99, 2, 272, 2)]

FOLDER = tempfile.TemporaryDirectory(prefix="fit-substrate-")


def planted(a, c):
    rows, cox = [], {}
    for number, (w, s, d, n) in enumerate(SIZES):
        coil = {"coil": f"c{number}", "w_um": w, "s_um": s, "d_um": d, "nr_r": n, "f_ghz": 3.6}
        cox[coil["coil"]] = 1e-12
        g, capacitance = fit_substrate.differential((a, c), coil, cox[coil["coil"]])
        rows.append({**coil, "g_diff_us": g * 1e6, "c_diff_ff": capacitance * 1e15})
    return rows, cox


class Fit(unittest.TestCase):
    def test_recovers_planted_constants(self):
        rows, cox = planted(0.6, 70e-12)
        a, c = fit_substrate.fit(rows, cox)
        self.assertAlmostEqual(a / 0.6, 1.0, places=6)
        self.assertAlmostEqual(c / 70e-12, 1.0, places=6)

    def test_ends_never_take_more_than_a_quarter_of_cox(self):
        coil = {"w_um": 29.99, "s_um": 20, "d_um": 272, "nr_r": 2}
        end_cox, _, _ = fit_substrate.ends((0.5436, 88.84e-12), coil, 10e-15)
        self.assertEqual(end_cox, 10e-15 / 4)

    def test_shipped_coil_as_luncoil_gives_it(self):
        # luncoil's end branch of the shipped coil at 3.6 GHz: 8.200 uS and 0.8543 fF (tests/substrate.rs)
        coil = {"w_um": 10, "s_um": 2, "d_um": 106, "nr_r": 2}
        g, capacitance = fit_substrate.differential((0.5436, 88.84e-12), coil, 70.0575e-15)
        self.assertAlmostEqual(g * 1e6, 8.200, places=2)
        self.assertAlmostEqual(capacitance * 1e15, 0.8543, places=3)

    def test_no_solve_in_the_band_fails(self):
        rows, cox = planted(0.6, 70e-12)
        for row in rows:
            row["f_ghz"] = 3.15
        with self.assertRaises(fit_substrate.FitError):
            fit_substrate.fit(rows, cox)

    def test_garbled_table_and_missing_luncoil_fail(self):
        path = Path(FOLDER.name) / "substrate.csv"
        path.write_text("# test table\n" + HEADER + "c0,10,2,106,2,3.6,lots,0.87\n")
        self.assertEqual(fit_substrate.main([str(path)]), 1)
        path.write_text("# test table\n" + HEADER)
        self.assertEqual(fit_substrate.main([str(path)]), 1)
        with self.assertRaises(fit_substrate.FitError):
            fit_substrate.total_cox("/nonexistent/luncoil", "coil")


if __name__ == "__main__":
    unittest.main()
