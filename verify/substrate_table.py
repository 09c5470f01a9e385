#!/usr/bin/env python3
"""Substrate field solves of every coil, as the CSV that the shunt model is checked against:
at the band, the differential conductance and the capacitance that the silicon adds
(thin panels at each metal's bottom), or with --whole the whole differential
capacitance at 3.6 GHz with panels through each metal's thickness."""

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

# The whole coil: with oxide in place of the silicon, panel planes 0.5 um apart
# through each metal's thickness, which give a lower bound on the thick conductors'
# capacitance (substrate.PLANES); what the silicon adds, from the thin panels of the
# band's table, which leave out the walls that face each other, not the silicon
WHOLE_PLANES = 7
WHOLE_FREQUENCY = 3.6e9
WHOLE_HEADER = "coil,w_um,s_um,d_um,nr_r,planes,f_ghz,c_oxide_ff,c_silicon_ff,c_total_ff"


def coil_rows(job):
    name, gds, size = job
    values = substrate.figures(substrate.read_drawn(gds), FREQUENCIES)
    rows = []
    for frequency in FREQUENCIES:
        tag = f"{frequency / 1e9:.2f}ghz"
        conductance, capacitance = values[f"g_diff_{tag}_us"], values[f"c_diff_{tag}_ff"]
        rows.append(f"{name},{','.join(size)},{frequency / 1e9:g},{conductance:.4g},{capacitance:.4g}")
    return rows


def whole_rows(job):
    name, gds, size = job
    drawn = substrate.read_drawn(gds)
    oxide = substrate.oxide_capacitance(drawn, substrate.Setup(planes=WHOLE_PLANES))
    silicon = substrate.figures(drawn, [WHOLE_FREQUENCY])["c_diff_ff"]
    figures = f"{oxide:.4g},{silicon:.4g},{oxide + silicon:.4g}"
    return [f"{name},{','.join(size)},{WHOLE_PLANES},{WHOLE_FREQUENCY / 1e9:g},{figures}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Substrate field solves of every coil")
    parser.add_argument("--luncoil", required=True)
    parser.add_argument("--gds", required=True, help="folder of the coils' GDS")
    parser.add_argument("--out", required=True, help="CSV to write")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--whole", action="store_true", help="the whole differential capacitance at 3.6 GHz instead")
    parser.add_argument("descriptions", nargs="+")
    options = parser.parse_args(argv)
    try:
        jobs = coil_jobs(options.luncoil, options.gds, options.descriptions)
        with multiprocessing.Pool(max(1, options.jobs)) as pool:
            tables = pool.map(whole_rows if options.whole else coil_rows, jobs, chunksize=1)
    except (CoilError, OSError) as problem:
        print(f"substrate_table: {problem}", file=sys.stderr)
        return 1

    note = "# written by verify/substrate_table.py: luncoil sizes and verify/substrate.py on each coil's GDS"
    note += f", tie ring {substrate.TIE_DISTANCE:g} um outside IND, backside grounded, {substrate.STEP:g} um grid"
    if options.whole:
        note += (
            f"; c_oxide_ff with oxide in place of the silicon and {WHOLE_PLANES} panel planes through each metal's"
            " thickness, c_silicon_ff what the silicon adds with one plane at each metal's bottom, c_total_ff their"
            " sum, LA against LB with LC grounded"
        )
    header = WHOLE_HEADER if options.whole else HEADER
    Path(options.out).write_text("\n".join([note, header, *sum(tables, [])]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
