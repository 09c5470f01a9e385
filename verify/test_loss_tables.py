import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import loss_tables  # noqa: E402
from neumann import CoilError  # noqa: E402

DESCRIPTION = ROOT / "designs/coil.toml"


def run_main(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = loss_tables.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


class Sizes(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def fake(self, body):
        script = Path(self.folder.name) / "luncoil"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
        return script

    def test_sizes_of_a_fake_luncoil(self):
        script = self.fake('echo "w = 10"\necho "s = 2"\necho "d = 106"\necho "nr_r = 2"\n')
        self.assertEqual(loss_tables.sizes(script, DESCRIPTION), ["10", "2", "106", "2"])

    def test_no_width_line_fails(self):
        script = self.fake('echo "s = 2"\necho "d = 106"\necho "nr_r = 2"\n')
        with self.assertRaisesRegex(CoilError, "printed no 'w'"):
            loss_tables.sizes(script, DESCRIPTION)

    def test_garbled_width_line_fails(self):
        script = self.fake('echo "w=10"\necho "s = 2"\necho "d = 106"\necho "nr_r = 2"\n')
        with self.assertRaises(CoilError):
            loss_tables.sizes(script, DESCRIPTION)

    def test_failing_luncoil_fails(self):
        script = self.fake('echo "luncoil: no such coil" >&2\nexit 1\n')
        with self.assertRaisesRegex(CoilError, "no such coil"):
            loss_tables.sizes(script, DESCRIPTION)

    def test_missing_luncoil_fails(self):
        with self.assertRaises(CoilError):
            loss_tables.sizes(Path(self.folder.name) / "absent" / "luncoil", DESCRIPTION)


class CellName(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def test_the_coil_table_names_the_cell(self):
        path = self.write("vco.sized.toml", '[tech]\nkit = "ihp-sg13g2"\n\n[coil]\nname = "coil_vco"\nturns = 4\n')
        self.assertEqual(loss_tables.cell_name(path), "coil_vco")

    def test_a_description_without_a_coil_name_takes_its_stem(self):
        self.assertEqual(loss_tables.cell_name(self.write("strip.toml", "")), "strip")

    def test_garbled_description_fails(self):
        with self.assertRaises(CoilError):
            loss_tables.cell_name(self.write("noise.toml", "[coil\nname = "))


class Main(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.here = Path(self.folder.name)

    def arguments(self, luncoil):
        tables = ["--coils", self.here / "coils.csv", "--bars", self.here / "bars.csv"]
        return ["--luncoil", luncoil, "--gds", self.here, *tables, "--jobs", "1", DESCRIPTION]

    def refused(self, luncoil):
        code, out, err = run_main(*self.arguments(luncoil))
        self.assertEqual((code, out), (1, ""))
        self.assertEqual(len(err.splitlines()), 1, err)
        self.assertTrue(err.startswith("loss_tables: "), err)
        self.assertFalse((self.here / "coils.csv").exists())
        self.assertFalse((self.here / "bars.csv").exists())

    def test_missing_gds_fails(self):
        self.refused(ROOT / "target/release/luncoil")

    def test_missing_luncoil_fails(self):
        # main reaches sizes only with the coil's GDS in place
        library = gdstk.Library()
        library.new_cell("coil").add(gdstk.rectangle((0, 0), (100, 10), layer=134))
        library.write_gds(str(self.here / "coil.gds"))
        self.refused(self.here / "absent" / "luncoil")


class Bars(unittest.TestCase):
    def test_rows_of_a_wide_bar(self):
        rows = loss_tables.bar_rows(("TopMetal2", 10))
        self.assertEqual(len(rows), len(loss_tables.BAR_FREQUENCIES))
        self.assertEqual(len(rows), 11)
        fields = [row.split(",") for row in rows]
        self.assertTrue(all(len(field) == len(loss_tables.BAR_HEADER.split(",")) for field in fields))
        self.assertEqual({tuple(field[:4]) for field in fields}, {("TopMetal2", "10", "3", "0.011")})
        ratios = [float(field[-1]) for field in fields]
        self.assertTrue(ratios[0] > 1.0)
        self.assertTrue(all(low < high for low, high in zip(ratios, ratios[1:])), ratios)


if __name__ == "__main__":
    unittest.main()
