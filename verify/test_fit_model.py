import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from verify import fit_model

SUMS = "coil,w_um,s_um,d_um,nr_r,l_total_nh,l1_nh,l2_nh,k\n"
SOLVES = "coil,w_um,s_um,d_um,nr_r,f_ghz,r_ohm,l_nh,r_dc_tm2_ohm,r_dc_tm1_ohm,r_vias_ohm\n"
SIZES = [(10, 2, 106, 2), (20, 2, 216, 2), (4, 8, 168, 2), (6, 2, 72, 2), (10, 2, 172, 3), (5, 8, 334, 3),
         (15, 3, 258, 4), (3, 6, 260, 4), (6, 2, 140, 4), (2, 20, 200, 5), (4, 2, 104, 5), (2.4, 5.6, 188, 5),
         (30, 2, 272, 2), (17.42, 2, 244.64, 4)]

FOLDER = tempfile.TemporaryDirectory(prefix="fit-model-")


def table(name, header, rows):
    path = Path(FOLDER.name) / name
    path.write_text("# test table\n" + header + "".join(rows))
    return path


def planted():
    """Sums, solves and path sums that a known correction, band factor and coupling explain exactly."""
    correction = np.array([0.006, 0.02, -1.0, -0.14])
    band = np.array([0.0087, -0.45, 0.039, 0.68, 0.25])
    coupling = np.array([0.5, 0.08, 0.07, -1.0, -0.08])
    sums, solved, paths = [], {}, {}
    for number, (w, s, d, n) in enumerate(SIZES):
        coil = {"coil": f"c{number}", "w_um": w, "s_um": s, "d_um": d, "nr_r": n}
        paths[coil["coil"]] = 1e-9 * (1 + 0.1 * number)
        low = paths[coil["coil"]] * math.exp(float(np.dot(correction, fit_model.correction_terms(coil))))
        solved[coil["coil"]] = {0.0: low}
        for ghz in fit_model.BAND:
            solved[coil["coil"]][ghz] = low * fit_model.band_factor(band, coil, ghz * 1e9)
        coil["k"] = float(np.dot(coupling, fit_model.coupling_terms(coil)))
        sums.append(coil)
    return (correction, band, coupling), (sums, solved, paths)


class Fit(unittest.TestCase):
    def test_recovers_a_planted_correction_band_and_coupling(self):
        (correction, band, coupling), inputs = planted()
        found = fit_model.fit(*inputs)
        np.testing.assert_allclose(found[0], correction, atol=1e-9)
        np.testing.assert_allclose(found[2], coupling, atol=1e-9)
        sums, solved, _ = inputs
        for coil in sums:
            for ghz in fit_model.BAND:
                got = fit_model.band_factor(found[1], coil, ghz * 1e9)
                want = solved[coil["coil"]][ghz] / solved[coil["coil"]][0.0]
                self.assertAlmostEqual(got / want, 1.0, places=7)

    def test_band_factor_falls_with_frequency_and_is_one_at_dc(self):
        band = [0.0087, -0.45, 0.039, 0.68, 0.25]
        coil = {"w_um": 10, "s_um": 2, "d_um": 106, "nr_r": 2}
        self.assertEqual(fit_model.band_factor(band, coil, 0.0), 1.0)
        values = [fit_model.band_factor(band, coil, ghz * 1e9) for ghz in (1, 3.15, 3.6, 4.05, 8)]
        self.assertEqual(values, sorted(values, reverse=True))

    def test_coil_without_a_solve_fails(self):
        _, (sums, solved, paths) = planted()
        del solved["c3"]
        with self.assertRaises(fit_model.FitError):
            fit_model.fit(sums, solved, paths)
        with self.assertRaises(fit_model.FitError):
            fit_model.solves([{"coil": "c0", "f_ghz": 0.0, "l_nh": 1.0}, {"coil": "c0", "f_ghz": 3.6, "l_nh": 0.9}])

    def test_garbled_and_empty_tables_fail(self):
        with self.assertRaises(ValueError):
            fit_model.read(table("sums.csv", SUMS, ["c0,ten,2,106,2,0.8,0,0,0.5\n"]))
        with self.assertRaises(ValueError):
            fit_model.read(table("sums.csv", SUMS, []))
        with self.assertRaises(ValueError):
            fit_model.read(table("sums.csv", SUMS, ["c0,10,2,106,2,nan,0,0,0.5\n"]))
        solves = table("solves.csv", SOLVES, ["c0,10,2,106,2,0,1.2,0.81,0.9,0.1,0.2\n"])
        self.assertEqual(fit_model.main([str(table("sums.csv", SUMS, ["c0,10,2\n"])), str(solves)]), 1)

    def test_missing_luncoil_fails(self):
        with self.assertRaises(fit_model.FitError):
            fit_model.path_sums("/nonexistent/luncoil", ["coil"])


if __name__ == "__main__":
    unittest.main()
