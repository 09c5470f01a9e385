import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from verify import coil_bench

# two halves of known inductance and coupling, dotted so that LA to LB adds the mutual
KNOWN = """* a coil of known halves
.subckt known LA LC LB B
L1 LA LC 0.4n
L2 LC LB 0.5n
K1 L1 L2 0.6
.ends known
"""


class Worst(unittest.TestCase):
    def test_larger_magnitude_in_both_orders(self):
        self.assertEqual(coil_bench.worst([1.5, -2.5]), -2.5)
        self.assertEqual(coil_bench.worst([-2.5, 1.5]), -2.5)
        self.assertEqual(coil_bench.worst([3.0, -2.0]), 3.0)
        self.assertEqual(coil_bench.worst([-2.0, 3.0]), 3.0)

    def test_nothing_to_judge_fails(self):
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.worst([])


class Errors(unittest.TestCase):
    def test_just_past_ten_percent(self):
        reference = {"l_total": 1.0, "l1": 0.3, "l2": 0.3, "k": 0.6}
        model = {"l_total": 1.1001, "l1": 0.3, "l2": 0.3, "k": 0.58}
        found = coil_bench.errors(model, reference)
        self.assertAlmostEqual(found["l_pct"], 10.01, places=6)
        self.assertAlmostEqual(found["k"], -0.02, places=9)

    def test_low_model_is_negative(self):
        reference = {"l_total": 1.0, "l1": 0.3, "l2": 0.3, "k": 0.6}
        model = {"l_total": 0.9, "l1": 0.3, "l2": 0.3, "k": 0.6}
        self.assertAlmostEqual(coil_bench.errors(model, reference)["l_pct"], -10.0, places=9)


class Inputs(unittest.TestCase):
    def test_netlist_without_cells_fails(self):
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.cells("* nothing here\n")

    def test_garbled_and_missing_figures_fail(self):
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.parse_figures("l_total_nh = lots\n", ["l_total_nh"])
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.parse_figures("l1_nh = 0.3\n", ["l_total_nh", "l1_nh"])

    def test_missing_gds_fails(self):
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.filament("build/gds/no_such_coil.gds")

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(coil_bench.main(), 1)


class Simulation(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="coil-bench-"))
        self.header = self.folder / "header.spice"
        self.header.write_text("* no corner\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_halves_come_back(self):
        netlist = self.folder / "cells.spice"
        netlist.write_text(KNOWN)
        found = coil_bench.model("known", self.header, netlist, self.folder)
        mutual = 0.6 * (0.4e-9 * 0.5e-9) ** 0.5
        self.assertAlmostEqual(found["l1"] / 0.4e-9, 1.0, places=5)
        self.assertAlmostEqual(found["l2"] / 0.5e-9, 1.0, places=5)
        self.assertAlmostEqual(found["l_total"] / (0.9e-9 + 2 * mutual), 1.0, places=5)
        self.assertAlmostEqual(found["k"], 0.6, places=4)

    def test_broken_netlist_fails(self):
        netlist = self.folder / "cells.spice"
        netlist.write_text(KNOWN.replace("L2 LC LB 0.5n", "L2 LC LB"))
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.model("known", self.header, netlist, self.folder)


if __name__ == "__main__":
    unittest.main()
