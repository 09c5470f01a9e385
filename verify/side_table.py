#!/usr/bin/env python3
"""Writes the side-capacitance table: verify/laplace.py's solve of TopMetal2
tracks driven against each other in turn, with oxide in place of the silicon,
over the drawable widths and spacings. Each section gives the capacitance of
two tracks alone and what each further gap adds inside a row of them."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import laplace  # noqa: E402

# um; the widths run from TM2.a to one grid step below the slit rule's 30 um, the
# spacings from TM2.b to the coil's widest spacing, all on the solve's grid
WIDTHS = (2.0, 4.0, 8.0, 12.5, 20.0, 29.5)
SPACINGS = (2.0, 3.0, 4.0, 6.0, 10.0, 20.0)
GRID = 0.5
HEADER = "w_um,s_um,grid_um,pair_ff_per_um,inner_ff_per_um"


def row(section):
    width, gap = section
    pair = laplace.pair(width, gap, GRID)
    inner = laplace.inner(width, gap, GRID)
    return f"{width:g},{gap:g},{GRID:g},{pair:.6g},{inner:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args(argv)
    sections = [(width, gap) for width in WIDTHS for gap in SPACINGS]
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        rows = list(pool.map(row, sections))
    lines = [
        f"# written by verify/side_table.py: verify/laplace.py on TopMetal2 tracks at +1/2 V and -1/2 V in turn, "
        f"oxide in place of the silicon, at a {GRID:g} um grid: two tracks, and what each further gap adds "
        "inside a row (six tracks over four, halved)",
        HEADER,
        *rows,
    ]
    Path(options.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
