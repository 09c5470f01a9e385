#!/usr/bin/env python3
"""Substrate field solves of every coil at the band, as the CSV that the shunt model is checked against."""

import argparse
import multiprocessing
import os
import sys
from pathlib import Path

# substrate sets one BLAS thread for each worker before numpy loads
sys.path.insert(0, str(Path(__file__).resolve().parent))
import substrate  # noqa: E402
from loss_tables import coil_jobs  # noqa: E402
from neumann import CoilError  # noqa: E402

FREQUENCIES = (3.15e9, 3.6e9, 4.05e9)
HEADER = "coil,w_um,s_um,d_um,nr_r,f_ghz,g_diff_us,c_diff_ff"


def coil_rows(job):
    name, gds, size = job
    values = substrate.figures(substrate.read_drawn(gds), FREQUENCIES)
    rows = []
    for frequency in FREQUENCIES:
        tag = f"{frequency / 1e9:.2f}ghz"
        conductance, capacitance = values[f"g_diff_{tag}_us"], values[f"c_diff_{tag}_ff"]
        rows.append(f"{name},{','.join(size)},{frequency / 1e9:g},{conductance:.4g},{capacitance:.4g}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Substrate field solves of every coil")
    parser.add_argument("--luncoil", required=True)
    parser.add_argument("--gds", required=True, help="folder of the coils' GDS")
    parser.add_argument("--out", required=True, help="CSV to write")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("descriptions", nargs="+")
    options = parser.parse_args(argv)
    try:
        jobs = coil_jobs(options.luncoil, options.gds, options.descriptions)
        with multiprocessing.Pool(max(1, options.jobs)) as pool:
            tables = pool.map(coil_rows, jobs, chunksize=1)
    except (CoilError, OSError) as problem:
        print(f"substrate_table: {problem}", file=sys.stderr)
        return 1

    note = "# written by verify/substrate_table.py: luncoil sizes and verify/substrate.py on each coil's GDS"
    note += f", tie ring {substrate.TIE_DISTANCE:g} um outside IND, backside grounded, {substrate.STEP:g} um grid"
    Path(options.out).write_text("\n".join([note, HEADER, *sum(tables, [])]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
