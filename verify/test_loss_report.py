import contextlib
import io
import unittest
from pathlib import Path

from verify import fit_loss, loss_report

HERE = Path(__file__).resolve().parent


class FixedBars:
    """Strips alone whose loss is their DC resistance times a set factor."""

    def __init__(self, factor=1.0):
        self.factor_value = factor

    def alone(self, row, frequency):
        return row["r_vias_ohm"] + (row["r_dc_tm2_ohm"] + row["r_dc_tm1_ohm"]) * self.factor_value


def rows(ratios):
    # vias 0, metal 1 ohm at DC; the solve's loss is the ratio given at each frequency
    table = [{"f_ghz": 0.0, "r_ohm": 1.0, "r_vias_ohm": 0.0, "r_dc_tm2_ohm": 1.0, "r_dc_tm1_ohm": 0.0}]
    for ghz, ratio in ratios:
        table.append({"f_ghz": ghz, "r_ohm": ratio, "r_vias_ohm": 0.0, "r_dc_tm2_ohm": 1.0, "r_dc_tm1_ohm": 0.0})
    return table


class Onset(unittest.TestCase):
    def test_crossing_between_two_points(self):
        # 1.05 at 1 GHz and 1.15 at 4 GHz cross 1.10 half-way in log f, at 2 GHz
        found = loss_report.onset(rows([(1.0, 1.05), (4.0, 1.15)]), FixedBars())
        self.assertAlmostEqual(found / 1e9, 2.0, delta=1e-9)

    def test_order_of_the_rows_does_not_matter(self):
        forward = loss_report.onset(rows([(1.0, 1.05), (4.0, 1.15), (8.0, 1.3)]), FixedBars())
        backward = loss_report.onset(rows([(8.0, 1.3), (4.0, 1.15), (1.0, 1.05)]), FixedBars())
        self.assertEqual(forward, backward)

    def test_just_below_and_just_above_the_rise(self):
        self.assertIsNone(loss_report.onset(rows([(1.0, 1.0), (8.0, 1.0999)]), FixedBars()))
        self.assertEqual(loss_report.onset(rows([(1.0, 1.10), (8.0, 1.2)]), FixedBars()), -1e9)

    def test_measured_against_the_strips_alone(self):
        # the same solve over strips that already lose 5 % more never reaches 1.10 of them
        self.assertIsNone(loss_report.onset(rows([(1.0, 1.05), (4.0, 1.15)]), FixedBars(1.05)))


class Report(unittest.TestCase):
    def test_unknown_cell_fails(self):
        with self.assertRaises(RuntimeError), contextlib.redirect_stdout(io.StringIO()):
            loss_report.main(["nokit_coil"])

    def test_missing_table_fails(self):
        with self.assertRaises(OSError):
            loss_report.main(["coil", "--table", str(HERE / "no_such_table.csv")])

    def test_garbled_table_fails(self):
        with self.assertRaises(fit_loss.FitError):
            loss_report.main(["coil", "--table", str(HERE / "test_loss_report.py")])


if __name__ == "__main__":
    unittest.main()
