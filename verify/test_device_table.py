import contextlib
import io
import math
import os
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import device_table  # noqa: E402
from device_table import BY_NAME, DeviceError  # noqa: E402

DESCRIPTION = ROOT / "designs/vco36.toml"
TABLES = ROOT / "models/devices"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

TT_CORNER = """[[spec.corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "{cap}"
hbt = "typ"
"""


def read_table(name):
    """Header and rows of a committed table, numbers as floats."""
    lines = [line for line in (TABLES / f"{name}.csv").read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    rows = []
    for line in lines[1:]:
        words = line.split(",")
        if len(words) != len(header):
            raise AssertionError(f"{name}.csv: unparsed line '{line}'")
        rows.append({"corner": words[0], **{key: float(word) for key, word in zip(header[1:], words[1:])}})
    return header, rows


def pick(rows, **bias):
    found = [row for row in rows if all(math.isclose(row[key], value) if key != "corner" else row[key] == value
                                        for key, value in bias.items())]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} rows for {bias}")
    return found[0]


def rows_text(device, skip=None, replace=None):
    """What a deck prints for every point of a device, made up."""
    lines = []
    for index, point in enumerate(device.points):
        if point == skip:
            continue
        values = [f"{value:g}" for value in point] + ["1e-15"] * (len(device.columns) - device.biases)
        lines.append(" ".join(["row", *values]))
        if replace and index == replace[0]:
            lines[-1] = replace[1]
    return "Circuit: made up\n" + "\n".join(lines) + "\nNote: Simulation executed from .control section\n"


class Parse(unittest.TestCase):
    device = BY_NAME["rppd"]

    def test_every_point_parses(self):
        rows = device_table.parse(self.device, "tt", rows_text(self.device))
        self.assertEqual([point for point, _ in rows], list(self.device.points))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(DeviceError, "rppd at tt: unparsed line"):
            device_table.parse(self.device, "tt", rows_text(self.device, replace=(3, "row 0.5 20 1.2E-1x 3e-16")))

    def test_short_line_fails(self):
        with self.assertRaisesRegex(DeviceError, "unparsed line"):
            device_table.parse(self.device, "tt", rows_text(self.device, replace=(3, "row 0.5 20  3e-16")))

    def test_missing_point_fails(self):
        with self.assertRaisesRegex(DeviceError, "no row for w=1, l=20"):
            device_table.parse(self.device, "tt", rows_text(self.device, skip=(1.0, 20)))

    def test_repeated_point_fails(self):
        with self.assertRaisesRegex(DeviceError, "repeated"):
            device_table.parse(self.device, "tt", rows_text(self.device, replace=(3, "row 0.5 2 1000 3e-16")))

    def test_nan_fails(self):
        with self.assertRaisesRegex(DeviceError, "not finite"):
            device_table.parse(self.device, "tt", rows_text(self.device, replace=(3, "row 0.5 20 NAN 3e-16")))

    def test_infinity_fails(self):
        with self.assertRaisesRegex(DeviceError, "not finite"):
            device_table.parse(self.device, "tt", rows_text(self.device, replace=(3, "row 0.5 20 -INF 3e-16")))

    def test_empty_output_fails(self):
        with self.assertRaisesRegex(DeviceError, "printed no table"):
            device_table.parse(self.device, "tt", "")

    def test_ngspice_error_line_fails(self):
        with self.assertRaisesRegex(DeviceError, "rppd at tt: ngspice: Error: RHS"):
            device_table.check_log(self.device, "tt", "Note: fine\nError: RHS \"imag(-i(vq0))\" invalid\n")


class Corners(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)

    def test_the_description_gives_five_corners(self):
        names = [corner["name"] for corner in device_table.corners(DESCRIPTION)]
        self.assertEqual(names, ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"])

    def test_corner_without_temperature_fails(self):
        description = self.folder / "corner.toml"
        description.write_text(TT_CORNER.format(cap="typ").replace("temp = 27\n", ""))
        with self.assertRaisesRegex(DeviceError, "'temp'"):
            device_table.corners(description)


class Runs(unittest.TestCase):
    """One small deck at one corner, in a folder of its own."""

    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)
        self.description = self.folder / "corner.toml"
        self.description.write_text(TT_CORNER.format(cap="typ"))
        self.device = BY_NAME["cap_cmim"]

    def test_run_matches_the_committed_table(self):
        text = device_table.generate(self.description, self.folder, 1, devices=[self.device])["cap_cmim"]
        fresh = [line for line in text.splitlines() if line.startswith("tt,")]
        committed = [line for line in (TABLES / "cap_cmim.csv").read_text().splitlines() if line.startswith("tt,")]
        self.assertEqual(len(fresh), len(self.device.points))
        self.assertEqual(fresh, committed)
        self.assertTrue((self.folder / "run/cap_cmim_tt/.spiceinit").is_file())

    def test_missing_ngspice_fails(self):
        empty = self.folder / "bin"
        empty.mkdir()
        with mock.patch.dict(os.environ, {"PATH": str(empty)}):
            with self.assertRaisesRegex(DeviceError, "cap_cmim at tt: ngspice can't run"):
                device_table.generate(self.description, self.folder, 1, devices=[self.device])

    def test_failing_deck_fails(self):
        decks = self.folder / "decks"
        decks.mkdir()
        broken = (TABLES / "cap_cmim.sp").read_text().replace("cap_cmim w=", "cap_nothing w=")
        (decks / "cap_cmim.sp").write_text(broken)
        with mock.patch.object(device_table, "DECKS", decks):
            with self.assertRaisesRegex(DeviceError, "cap_cmim at tt: ngspice: Error: unknown subckt"):
                device_table.generate(self.description, self.folder, 1, devices=[self.device])

    def test_wrong_kit_section_fails(self):
        self.description.write_text(TT_CORNER.format(cap="nokit"))
        with self.assertRaisesRegex(DeviceError, "no section cap_nokit"):
            device_table.generate(self.description, self.folder, 1, devices=[self.device])

    def test_generator_fails_and_writes_no_table(self):
        message = io.StringIO()
        with mock.patch.dict(os.environ, {"PATH": str(self.folder)}), contextlib.redirect_stderr(message):
            code = device_table.main([str(self.description), "--out", str(self.folder), "--jobs", "1"])
        self.assertEqual(code, 1)
        self.assertIn("ngspice can't run", message.getvalue())
        self.assertEqual(list(self.folder.glob("*.csv")), [])


class CommittedTables(unittest.TestCase):
    def test_every_corner_and_point(self):
        with open(DESCRIPTION, "rb") as file:
            names = [corner["name"] for corner in tomllib.load(file)["spec"]["corner"]]
        for device in device_table.DEVICES:
            with self.subTest(device=device.name):
                header, rows = read_table(device.name)
                self.assertEqual(header, ["corner", *device.columns])
                expected = [(name, *point) for name in names for point in device.points]
                found = [(row["corner"], *(row[key] for key in device.columns[: device.biases])) for row in rows]
                self.assertEqual(len(found), len(expected))
                for have, want in zip(found, expected):
                    self.assertEqual(have[0], want[0])
                    for a, b in zip(have[1:], want[1:]):
                        self.assertTrue(math.isclose(a, b, abs_tol=1e-12), f"{have} against {want}")
                for row in rows:
                    self.assertTrue(all(math.isfinite(row[key]) for key in device.columns), row)

    def test_numbers_have_six_digits(self):
        for device in device_table.DEVICES:
            text = (TABLES / f"{device.name}.csv").read_text()
            for line in text.splitlines()[2:]:
                for word in line.split(",")[1:]:
                    self.assertEqual(word, f"{float(word):.5g}", f"{device.name}: {line}")


class HandChecks(unittest.TestCase):
    def test_npn_gm_against_ic_over_thermal_voltage(self):
        # nx = 8 near 0.1 mA, where the emitter resistance takes off under 2 %
        _, rows = read_table("npn13G2")
        row = pick(rows, corner="tt", nx=8, vbe=0.725, vce=1.1)
        thermal = BOLTZMANN * 300.15 / CHARGE
        self.assertGreater(row["ic"], 50e-6)
        self.assertLess(row["ic"], 200e-6)
        self.assertAlmostEqual(row["gm"] / (row["ic"] / thermal), 1.0, delta=0.1)

    def test_cmim_against_area_and_perimeter(self):
        # SG13G2 Process Specification, section 2.12 MIM Capacitor: 1.5 fF/um2 and 40 aF/um
        _, rows = read_table("cap_cmim")
        row = pick(rows, corner="tt", w=10, l=20)
        hand = 1.5e-15 * 10 * 20 + 40e-18 * 2 * (10 + 20)
        self.assertAlmostEqual(row["c_lf"] / hand, 1.0, delta=0.01)
        self.assertAlmostEqual(row["c_rf"] / hand, 1.0, delta=0.01)

    def test_rppd_against_sheet_and_heads(self):
        # the rppd subcircuit's own parameters: rsh_rppd 260 ohm at typ, weff = w + 0.006 um,
        # and rzspec = 35 ohm um at each head
        _, rows = read_table("rppd")
        row = pick(rows, corner="tt", w=1.0, l=10)
        hand = 260 * 10 / (1.0 + 0.006) + 2 * 35 / 1.0
        self.assertAlmostEqual(row["r"] / hand, 1.0, delta=0.02)

    def test_nmos_current_positive_and_rising(self):
        _, rows = read_table("sg13_lv_nmos")
        self.assertTrue(all(row["id"] > 0 for row in rows))
        curves = {}
        for row in rows:
            if row["corner"] == "tt":
                curves.setdefault((row["l"], row["vds"]), []).append((row["vgs"], row["id"]))
        for key, curve in curves.items():
            currents = [current for _, current in sorted(curve)]
            self.assertTrue(all(b > a for a, b in zip(currents, currents[1:])), key)

    def test_varactor_minimum_and_sides(self):
        _, rows = read_table("sg13_lv_pmos")
        curve = sorted((row["v_gw"], row["c_lf"]) for row in rows if row["corner"] == "tt" and row["l"] == 0.5)
        voltage, least = min(curve, key=lambda point: point[1])
        self.assertGreaterEqual(voltage, -0.3 - 1e-9)
        self.assertLessEqual(voltage, -0.1 + 1e-9)
        capacitance = dict(curve)
        self.assertGreater(capacitance[-1.0], 2 * least)
        self.assertGreater(capacitance[1.0], 2 * least)

    def test_varactor_against_the_study_at_the_sides(self):
        _, rows = read_table("sg13_lv_pmos")
        for voltage, study in ((-1.0, 122e-15), (1.0, 97e-15)):
            row = pick(rows, corner="tt", l=0.5, v_gw=voltage)
            self.assertAlmostEqual(20 * row["c_lf"] / study, 1.0, delta=0.2, msg=f"at {voltage:g} V")

    @unittest.expectedFailure
    def test_varactor_against_the_study_at_zero(self):
        # The kit gives 36.1 fF for the 20/0.5 um ng 10 device at 0 V, 25 % above the
        # study's 29 fF, and its minimum is 35.5 fF at -0.15 V. We keep the study's figure.
        _, rows = read_table("sg13_lv_pmos")
        row = pick(rows, corner="tt", l=0.5, v_gw=0.0)
        self.assertAlmostEqual(20 * row["c_lf"] / 29e-15, 1.0, delta=0.2)


if __name__ == "__main__":
    unittest.main()
