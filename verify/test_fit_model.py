import tempfile
import unittest
from pathlib import Path

import numpy as np

from verify import fit_model

HEADER = "coil,w_um,s_um,d_um,nr_r,l_total_nh,l1_nh,l2_nh,k\n"


FOLDER = tempfile.TemporaryDirectory(prefix="fit-model-")


def table(rows):
    path = Path(FOLDER.name) / "sums.csv"
    path.write_text("# test table\n" + HEADER + "".join(rows))
    return path


class Fit(unittest.TestCase):
    def test_recovers_a_planted_correction_and_coupling(self):
        correction = np.array([0.95, 0.01, -0.5, -0.02])
        coupling = np.array([0.5, 0.08, 0.07, -1.0, -0.08])
        rows = []
        sizes = [(10, 2, 106, 2), (20, 2, 216, 2), (4, 8, 168, 2), (6, 2, 72, 2), (10, 2, 172, 3), (5, 8, 334, 3),
                 (15, 3, 258, 4), (3, 6, 260, 4), (6, 2, 140, 4), (2, 20, 200, 5), (4, 2, 104, 5), (2.4, 5.6, 188, 5)]
        for number, (w, s, d, n) in enumerate(sizes):
            coil = {"w_um": w, "s_um": s, "d_um": d, "nr_r": n}
            total = fit_model.sheet(coil) * float(np.dot(correction, fit_model.correction_terms(coil))) * 1e9
            k = float(np.dot(coupling, fit_model.coupling_terms(coil)))
            rows.append(f"c{number},{w},{s},{d},{n},{total!r},0,0,{k!r}\n")
        found_correction, found_coupling = fit_model.fit(fit_model.read(table(rows)))
        np.testing.assert_allclose(found_correction, correction, atol=1e-9)
        np.testing.assert_allclose(found_coupling, coupling, atol=1e-9)

    def test_current_sheet_of_the_shipped_coil_as_luncoil_gives_it(self):
        # 2 turns, 150 um out, 106 um in, for which luncoil's own expression gives 0.8933 nH
        coil = {"w_um": 10, "s_um": 2, "d_um": 106, "nr_r": 2}
        self.assertAlmostEqual(fit_model.sheet(coil) * 1e9, 0.8933, places=4)

    def test_garbled_and_empty_tables_fail(self):
        with self.assertRaises(ValueError):
            fit_model.read(table(["c0,ten,2,106,2,0.8,0,0,0.5\n"]))
        with self.assertRaises(ValueError):
            fit_model.read(table([]))
        self.assertEqual(fit_model.main([str(table(["c0,10,2\n"]))]), 1)


if __name__ == "__main__":
    unittest.main()
