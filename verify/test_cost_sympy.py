import contextlib
import io
import math
import tempfile
import unittest
from pathlib import Path

from verify import cost_sympy
from verify.cost_sympy import HEADER, POINTS, TERMS, EquationError, Point

ROOT = Path(__file__).resolve().parent.parent
LUNCOIL = ROOT / "target/release/luncoil"


def run_main(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cost_sympy.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


def printed(change=None):
    """The output luncoil equations should print for POINTS, with change(index, term, value) applied."""
    lines = [HEADER]
    for index, point in enumerate(POINTS):
        figures = cost_sympy.evaluate(point)
        if change:
            figures = {term: change(index, term, value) for term, value in figures.items()}
        lines.append(",".join(repr(figures[term]) for term in TERMS))
    return "\n".join(lines) + "\n"


def replace_line(text, number, line):
    lines = text.split("\n")
    lines[number] = line
    return "\n".join(lines)


class Binary(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def fake(self, body):
        script = Path(self.folder.name) / "luncoil"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
        return script

    def test_luncoil_agrees_at_every_point(self):
        self.assertTrue(LUNCOIL.is_file(), f"{LUNCOIL} is not built")
        code, out, err = run_main("--luncoil", LUNCOIL)
        self.assertEqual(code, 0, err)
        lines = out.splitlines()
        self.assertEqual(len(lines), len(POINTS) * len(TERMS) + 1)
        self.assertTrue(all(line.endswith("agrees") for line in lines[:-1]))
        self.assertEqual(lines[-1], f"all {len(POINTS) * len(TERMS)} figures agree")

    def test_missing_luncoil_fails(self):
        code, out, err = run_main("--luncoil", Path(self.folder.name) / "absent" / "luncoil")
        self.assertEqual(code, 1)
        self.assertIn("can't run", err)
        self.assertEqual(out, "")

    def test_failing_luncoil_fails(self):
        script = self.fake(f'echo "{HEADER}"\necho "luncoil: the header must be" >&2\nexit 1\n')
        code, _, err = run_main("--luncoil", script)
        self.assertEqual(code, 1)
        self.assertIn("exited with 1: luncoil: the header must be", err)

    def test_crashing_luncoil_fails(self):
        script = self.fake(f'echo "{HEADER}"\nkill -SEGV $$\n')
        code, _, err = run_main("--luncoil", script)
        self.assertEqual(code, 1)
        self.assertIn("died of signal 11", err)

    def test_luncoil_printing_a_wrong_figure_fails(self):
        text = printed(lambda index, term, value: value * 2 if (index, term) == (3, "power") else value)
        script = self.fake(f"cat <<'END'\n{text}END\n")
        code, out, err = run_main("--luncoil", script)
        self.assertEqual(code, 1)
        self.assertIn("1 of 48 figures differ", err)
        self.assertRegex(out, r"point 3 power .* DIFFERS\n")

    def test_luncoil_is_given_every_input_exactly(self):
        script = self.fake('cp "$2" "$(dirname "$0")/seen.csv"\nexit 1\n')
        run_main("--luncoil", script)
        lines = (Path(self.folder.name) / "seen.csv").read_text().splitlines()
        self.assertEqual(lines[0], ",".join(Point._fields))
        self.assertEqual([tuple(float(field) for field in line.split(",")) for line in lines[1:]], list(POINTS))


class Tolerance(unittest.TestCase):
    def test_exact_figures_agree(self):
        checks = cost_sympy.compare(POINTS, printed())
        self.assertEqual(len(checks), len(POINTS) * len(TERMS))
        self.assertTrue(all(check.agrees for check in checks))

    def offset(self, term, fraction):
        """The figures with one term at one point moved by fraction of its tolerance."""
        def change(index, name, value):
            if index != 2 or name != term:
                return value
            if term == "phase_noise":
                return value + fraction * cost_sympy.DECIBELS
            return value * (1 + fraction * cost_sympy.RELATIVE)
        return cost_sympy.compare(POINTS, printed(change))

    def test_just_past_the_tolerance_fails(self):
        for term in TERMS:
            with self.subTest(term=term):
                failed = [(check.point, check.term) for check in self.offset(term, 1.1) if not check.agrees]
                self.assertEqual(failed, [(2, term)])

    def test_just_inside_the_tolerance_agrees(self):
        for term in TERMS:
            with self.subTest(term=term):
                self.assertTrue(all(check.agrees for check in self.offset(term, 0.9)))

    def test_a_factor_of_two_fails(self):
        for term in TERMS:
            with self.subTest(term=term):
                text = printed(lambda index, name, value: value * 2 if (index, name) == (0, term) else value)
                failed = [(check.point, check.term) for check in cost_sympy.compare(POINTS, text) if not check.agrees]
                self.assertEqual(failed, [(0, term)])

    def test_nonzero_where_zero_is_due_fails(self):
        self.assertEqual(cost_sympy.evaluate(POINTS[6])["tuning"], 0.0)
        text = printed(lambda index, term, value: 1e-300 if (index, term) == (6, "tuning") else value)
        failed = [check for check in cost_sympy.compare(POINTS, text) if not check.agrees]
        self.assertEqual([(check.point, check.term) for check in failed], [(6, "tuning")])


class Garbled(unittest.TestCase):
    def fails(self, text, message):
        with self.assertRaisesRegex(EquationError, message):
            cost_sympy.compare(POINTS, text)

    def test_non_number_fails(self):
        line = printed().split("\n")[3]
        self.fails(replace_line(printed(), 3, line.replace(",", ",x", 1)), "line 4 g_m: 'x.*' is not a number")

    def test_trailing_garbage_fails(self):
        line = printed().split("\n")[2]
        self.fails(replace_line(printed(), 2, line + "V"), "line 3 tuning: .* is not a number")

    def test_python_only_number_fails(self):
        self.fails(replace_line(printed(), 1, "1_0,1,1,1,1,1"), "line 2 r_eff: '1_0' is not a plain number")

    def test_missing_column_fails(self):
        line = printed().split("\n")[5]
        self.fails(replace_line(printed(), 5, line.rsplit(",", 1)[0]), "line 6: 5 columns, not 6")

    def test_empty_column_fails(self):
        line = printed().split("\n")[5]
        self.fails(replace_line(printed(), 5, line.replace(",", ",,", 1)), "line 6: 7 columns")

    def test_missing_line_fails(self):
        lines = printed().split("\n")
        self.fails("\n".join(lines[:4] + lines[5:]), f"{len(POINTS) - 1} lines for {len(POINTS)} points")

    def test_extra_line_fails(self):
        text = printed()
        self.fails(text + text.split("\n")[1] + "\n", f"{len(POINTS) + 1} lines for {len(POINTS)} points")

    def test_blank_line_fails(self):
        self.fails(printed() + "\n", "lines for")

    def test_wrong_header_fails(self):
        self.fails(replace_line(printed(), 0, "r_eff,g_m,current,power,phase_noise,tuning"), "the header is")

    def test_no_output_fails(self):
        self.fails("", "does not end in a newline")

    def test_header_alone_fails(self):
        self.fails(HEADER + "\n", f"0 lines for {len(POINTS)} points")

    def test_cut_short_fails(self):
        self.fails(printed()[:-4], "does not end in a newline")

    def test_nan_fails(self):
        self.fails(printed(lambda index, term, value: math.nan if (index, term) == (4, "bias") else value),
                   "line 6 bias: 'nan' is not finite")

    def test_rust_nan_fails(self):
        line = printed().split("\n")[1].split(",")
        self.fails(replace_line(printed(), 1, ",".join(line[:4] + ["NaN"] + line[5:])),
                   "line 2 phase_noise: 'NaN' is not finite")

    def test_infinity_fails(self):
        self.fails(printed(lambda index, term, value: -math.inf if (index, term) == (1, "phase_noise") else value),
                   "line 3 phase_noise: '-inf' is not finite")

    def test_overflowing_number_fails(self):
        self.fails(replace_line(printed(), 1, "1e999,1,1,1,1,1"), "line 2 r_eff: '1e999' is not finite")


class HandCalculation(unittest.TestCase):
    def test_one_point_by_hand(self):
        point = Point(rs=5.0, r_diodes=1.2, r_gate=0.8, safety=3.0, frequency=3.6e9, inductance=2e-9, vdd=1.2,
                      coupling=0.5, celsius=27.0, noise_factor=2.0, offset=1e6, swing=0.8, c_diode=0.4e-12)
        derived = cost_sympy.evaluate(point)

        # 7 ohm, omega L 45.24 ohm, VT 25.87 mV
        r_eff = 5.0 + 1.2 + 0.8
        omega = 2 * math.pi * 3.6e9
        thermal_voltage = 1.380649e-23 * 300.15 / 1.602176634e-19
        g_m = 3.0 * r_eff / (omega * 2e-9) ** 2
        bias = 4 * thermal_voltage * g_m / 0.5
        density = 1.380649e-23 * 300.15 * r_eff * (1 + 2.0) * (3.6e9 / 1e6) ** 2 / (0.8**2 / 2)
        hand = {
            "r_eff": r_eff,
            "g_m": g_m,
            "bias": bias,
            "power": 1.2 * bias,
            "phase_noise": 10 * math.log10(density),
            "tuning": math.sqrt(0.4e-12 * omega**2 * 2e-9 / 2),
        }

        # rounded, so that a slip shared by both would still show
        rounded = {"r_eff": 7.0, "g_m": 10.261e-3, "bias": 2.1232e-3, "power": 2.5479e-3, "phase_noise": -114.529,
                   "tuning": 0.45239}
        for term in TERMS:
            with self.subTest(term=term):
                if term == "phase_noise":
                    self.assertLess(abs(derived[term] - hand[term]), 1e-9)
                else:
                    self.assertLess(abs(derived[term] / hand[term] - 1), 1e-9)
                self.assertLess(abs(derived[term] / rounded[term] - 1), 1e-4)


if __name__ == "__main__":
    unittest.main()
