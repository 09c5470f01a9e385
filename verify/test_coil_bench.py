import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from verify import coil_bench

ROOT = Path(__file__).resolve().parent.parent

# two halves of known inductance and coupling, dotted so that LA to LB adds the mutual
KNOWN = """* a coil of known halves
.subckt known LA LC LB B
L1 LA LC 0.4n
L2 LC LB 0.5n
K1 L1 L2 0.6
.ends known
"""

DRAWN = """* coil_t2w6r50, written by luncoil draw
.subckt coil_t2w6r50 LA LC LB B
XL1 LA LC LB B inductor3 w=6u s=2u d=72u
+ nr_r=2 l0=0.5424n
.ends coil_t2w6r50
.subckt coil LA LC LB B
XL1 LA LC LB B inductor3 w=10u s=2u d=106u nr_r=2 l0=0.8121n
.ends coil
"""

PRINTED = """No. of Data Rows : 1
real(v(a)/(-i(v1))) = 2.000000e+00
imag(v(a)/(-i(v1)))/omega = 1.000000e-09
"""

SOLVED = """r_dc_ohm = 1.18193
l_dc_nh = 0.81097
r_3.15ghz_ohm = 1.61952
l_3.15ghz_nh = 0.78523
q_3.15ghz = 9.59631
r_3.60ghz_ohm = 1.67900
l_3.60ghz_nh = 0.78162
q_3.60ghz = 10.53004
r_4.05ghz_ohm = 1.73572
l_4.05ghz_nh = 0.77846
q_4.05ghz = 11.41295
"""


def across_band(rs, inductance, q):
    return {ghz: {"rs": rs, "l": inductance, "q": q} for ghz in coil_bench.BAND_GHZ}


class Worst(unittest.TestCase):
    def test_larger_magnitude_in_both_orders(self):
        self.assertEqual(coil_bench.worst([1.5, -2.5]), -2.5)
        self.assertEqual(coil_bench.worst([-2.5, 1.5]), -2.5)
        self.assertEqual(coil_bench.worst([3.0, -2.0]), 3.0)
        self.assertEqual(coil_bench.worst([-2.0, 3.0]), 3.0)

    def test_nothing_to_judge_fails(self):
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.worst([])
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.worst_test({"coil": {"rs_pct": 1.0}}, "rs_pct")

    def test_test_coils_in_both_orders(self):
        first = {"coil_a": {"rs_pct": 3.0}, "coil_b": {"rs_pct": -5.0}}
        second = {"coil_b": {"rs_pct": -5.0}, "coil_a": {"rs_pct": 3.0}}
        self.assertEqual(coil_bench.worst_test(first, "rs_pct"), -5.0)
        self.assertEqual(coil_bench.worst_test(second, "rs_pct"), -5.0)

    def test_shipped_coil_left_out(self):
        found = {"coil": {"q_pct": -40.0}, "coil_a": {"q_pct": 3.0}, "coil_b": {"q_pct": -5.0}}
        self.assertEqual(coil_bench.worst_test(found, "q_pct"), -5.0)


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


class ImpedanceErrors(unittest.TestCase):
    def test_signs_against_the_solve(self):
        reference = across_band(2.0, 1e-9, 10.0)
        model = across_band(1.5, 1.1e-9, 10.5)
        found = coil_bench.impedance_errors(model, reference)
        self.assertAlmostEqual(found["rs_pct"], -25.0, places=9)
        self.assertAlmostEqual(found["l_pct"], 10.0, places=9)
        self.assertAlmostEqual(found["q_pct"], 5.0, places=9)
        self.assertAlmostEqual(found["band_l_pct"], 10.0, places=9)

    def test_worst_band_error_in_both_orders(self):
        reference = across_band(2.0, 1e-9, 10.0)
        for low, high in ((0.99e-9, 1.0105e-9), (1.0105e-9, 0.99e-9)):
            model = across_band(2.0, 1e-9, 10.0)
            model[3.15]["l"], model[4.05]["l"] = low, high
            found = coil_bench.impedance_errors(model, reference)
            self.assertAlmostEqual(found["band_l_pct"], 1.05, places=9)
            self.assertAlmostEqual(found["l_pct"], 0.0, places=9)


class Instance(unittest.TestCase):
    def test_sizes_as_written(self):
        self.assertEqual(
            coil_bench.instance(DRAWN, "coil_t2w6r50"),
            {"w": "6u", "s": "2u", "d": "72u", "nr_r": "2", "l0": "0.5424n"},
        )
        self.assertEqual(coil_bench.instance(DRAWN, "coil")["d"], "106u")

    def test_no_instance_fails(self):
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.instance(KNOWN, "known")
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.instance(DRAWN, "coil_t9")

    def test_two_instances_fail(self):
        doubled = DRAWN.replace("+ nr_r=2 l0=0.5424n\n", "+ nr_r=2 l0=0.5424n\nXL2 LA LC LB B inductor3 w=6u s=2u d=72u nr_r=2\n")
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.instance(doubled, "coil_t2w6r50")

    def test_missing_size_fails(self):
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.instance(DRAWN.replace("+ nr_r=2 l0=0.5424n\n", ""), "coil_t2w6r50")
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.instance(DRAWN.replace(" l0=0.5424n", ""), "coil_t2w6r50")

    def test_low_frequency_copy_sets_f0_on_every_inductor3(self):
        low = coil_bench.at_low_frequency(DRAWN)
        self.assertEqual(low.count(" f0=1e+07"), 2)
        self.assertEqual(coil_bench.at_low_frequency(KNOWN), KNOWN)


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
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.solve("build/gds/no_such_coil.gds", {"coil_rsh_tm2": 0.011, "coil_rsh_tm1": 0.018})

    def test_impedance_figures(self):
        found = coil_bench.impedance_figures(SOLVED)[3.6]
        self.assertEqual(found["rs"], 1.679)
        self.assertAlmostEqual(found["l"], 0.78162e-9, places=15)
        self.assertEqual(found["q"], 10.53004)
        self.assertAlmostEqual(coil_bench.impedance_figures(SOLVED)[4.05]["l"], 0.77846e-9, places=15)

    def test_garbled_and_missing_impedance_fail(self):
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.impedance_figures(SOLVED.replace("1.67900", "1.67.900"))
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.impedance_figures(SOLVED.replace("q_3.60ghz = 10.53004\n", ""))
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.impedance_figures(SOLVED.replace("l_4.05ghz_nh = 0.77846\n", ""))

    def test_failed_solve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            noise = Path(folder) / "noise.gds"
            noise.write_bytes(bytes(range(256)) * 4)
            with self.assertRaises(coil_bench.BenchError):
                coil_bench.solve(noise, {"coil_rsh_tm2": 0.011, "coil_rsh_tm1": 0.018})

    def test_model_impedance(self):
        found = coil_bench.series_figures(PRINTED)
        self.assertEqual(found["rs"], 2.0)
        self.assertAlmostEqual(found["q"], 2 * math.pi * 3.6 * 0.5, places=9)
        self.assertGreater(coil_bench.series_figures(PRINTED.replace("2.000000e+00", "1e-9"))["q"], 0)

    def test_garbled_missing_and_lossless_model_fail(self):
        for text in (
            PRINTED.replace("2.000000e+00", "2.0.0"),
            PRINTED.replace("imag", "mag"),
            PRINTED.replace("2.000000e+00", "0"),
        ):
            with self.subTest(text=text), self.assertRaises(coil_bench.BenchError):
                coil_bench.series_figures(text)

    def test_sheets_of_the_header(self):
        found = coil_bench.sheets(".temp 27\n.param coil_rsh_tm2=0.0145 coil_rsh_tm1=0.021\n")
        self.assertEqual(found, {"coil_rsh_tm2": 0.0145, "coil_rsh_tm1": 0.021})
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.sheets(".param coil_rsh_tm2=0.011\n")
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.sheets(".param coil_rsh_tm2=0.011\n.param coil_rsh_tm1=lots\n")

    def test_temperature_of_the_header(self):
        coil_bench.nominal_temperature(".temp 27\n")
        coil_bench.nominal_temperature("* no .temp line, so ngspice runs at 27 C\n")
        for text in (".temp 27.5\n", ".temp 125\n", ".temp -40\n", ".temp hot\n"):
            with self.subTest(text=text), self.assertRaises(coil_bench.BenchError):
                coil_bench.nominal_temperature(text)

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

    def test_header_without_model_fails(self):
        sizes = {"w": "10u", "s": "2u", "d": "106u", "nr_r": "2"}
        with self.assertRaises(coil_bench.BenchError):
            coil_bench.series("coil", sizes, self.header, self.folder)


class Bench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        subprocess.run(["cargo", "build", "--release", "--locked"], cwd=ROOT, check=True, capture_output=True)

        # luncoil writes any view we don't name below its working folder, so it runs in the temporary one
        netlist = ""
        for description in ("designs/coil.toml", "tests/cases/coils/coil_t2w6r50.toml"):
            views = []
            for kind in ("gds", "lef", "cells", "extracted"):
                views += [f"--{kind}", kind]
            subprocess.run(
                [str(ROOT / "target/release/luncoil"), "draw", str(ROOT / description), *views],
                cwd=folder,
                check=True,
                capture_output=True,
            )
            netlist += (folder / "cells" / f"{Path(description).stem}.spice").read_text()
        (folder / "cells.spice").write_text(netlist)
        (folder / "header.spice").write_text(
            ".temp 27\n.param coil_rsh_tm2=0.011\n.param coil_rsh_tm1=0.018\n"
            f".include {ROOT / 'models/coil_card.spice'}\n.include {ROOT / 'models/inductor3.spice'}\n"
        )
        (folder / "run").mkdir()
        environment = {
            **os.environ,
            "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder / "run"),
            "COIL_BENCH_GDS": str(folder / "gds"),
        }
        command = [sys.executable, str(ROOT / "verify/coil_bench.py")]
        cls.bench = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def figure(self, name):
        match = re.search(rf"^{name} = (\S+)$", self.bench.stdout, re.MULTILINE)
        self.assertIsNotNone(match, f"no {name} in:\n{self.bench.stdout}")
        return float(match.group(1))

    def test_bench_passes(self):
        self.assertEqual(self.bench.returncode, 0, self.bench.stderr)

    def test_figures_printed(self):
        names = ["l_error_pct", "k_error", "shipped_l_error_pct"]
        names += ["rs_error_pct", "q_error_pct", "shipped_rs_error_pct", "shipped_q_error_pct"]
        names += ["band_l_error_pct", "shipped_band_l_error_pct"]
        for name in names:
            with self.subTest(figure=name):
                self.assertTrue(math.isfinite(self.figure(name)))
        for cell in ("coil", "coil_t2w6r50"):
            self.assertRegex(self.bench.stdout, rf"(?m)^{cell} at 3.6 GHz: model Rs .* solve Rs .*")
            self.assertRegex(self.bench.stdout, rf"(?m)^{cell}: error at 3.6 GHz Rs .* worst L in the band ")

    def test_shipped_card_gives_the_solve_in_the_band(self):
        self.assertLess(self.figure("shipped_band_l_error_pct"), 0.01)


if __name__ == "__main__":
    unittest.main()
