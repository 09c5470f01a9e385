#!/usr/bin/env python3
"""Figures of the coil model against the filament sums and Magic, as the tables of doc/coil_model.rst."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from verify import fit_model

LUNCOIL = "target/release/luncoil"

SRF_DECK = """* differential self-resonance of {cell}
.param coil_rsh_tm2=0.011 coil_rsh_tm1=0.018
.include {root}/models/coil_card.spice
.include {root}/models/inductor3.spice
.include {root}/cells/{cell}.spice
X1 la lc lb 0 {cell}
Rc lc 0 1e12
Va la 0 dc 0 ac 0.5
Vb lb 0 dc 0 ac -0.5
.ac dec 200 1e9 2e11
.control
run
let z = (v(la) - v(lb))/(-i(va))
let x = imag(z)
meas ac srf when x=0 cross=1
.endc
.end
"""


def description(cell):
    return "designs/coil.toml" if cell == "coil" else f"tests/cases/coils/{cell}.toml"


def values(cell):
    run = subprocess.run([LUNCOIL, "values", description(cell)], capture_output=True, text=True, check=True)
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}


def srf(cell, root, folder):
    deck = Path(folder) / f"{cell}_srf.sp"
    deck.write_text(SRF_DECK.format(cell=cell, root=root))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    match = re.search(r"^srf\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not match:
        raise RuntimeError(f"{cell}: no self-resonance below 200 GHz\n{run.stdout}{run.stderr}")
    return float(match.group(1))


def magic(cell, root, folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, COIL_GDS=str(Path(root) / "build/gds" / f"{cell}.gds"), COIL_CELL=cell)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
         str(Path(root) / "verify/magic_cap.tcl")],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    if "magic_cap: done" not in run.stdout:
        raise RuntimeError(f"{cell}: Magic failed\n{run.stdout}")
    scale = {"f": 1e-15, "p": 1e-12}
    total, found = 0.0, 0
    for line in (Path(folder) / "coil_cap.spice").read_text().splitlines():
        if line.startswith("C"):
            words = line.split()
            if len(words) < 4 or words[3][-1] not in scale:
                raise RuntimeError(f"{cell}: unreadable capacitor '{line}'")
            total += float(words[3][:-1]) * scale[words[3][-1]]
            found += 1
    if not found:
        raise RuntimeError(f"{cell}: Magic wrote no capacitor")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    root = Path.cwd()
    sums = {coil["coil"]: coil for coil in fit_model.read("tests/cases/filament_sums.csv")}

    print("inductance: cell, path sum nH, corrected nH, filament nH, bare error %, corrected error %, "
          "k model, k filament")
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for cell in options.cells:
            mine = values(cell)
            reference = sums[cell]
            rows.append((cell, mine, reference, srf(cell, root, folder), magic(cell, root, folder)))
    for cell, mine, reference, _, _ in rows:
        total = reference["l_total_nh"]
        print(f"{cell}, {mine['l_path_nh']:.3f}, {mine['l_total_nh']:.3f}, {total:.3f}, "
              f"{100 * (mine['l_path_nh'] / total - 1):+.1f}, {100 * (mine['l_total_nh'] / total - 1):+.1f}, "
              f"{mine['k']:.3f}, {reference['k']:.3f}")
    print("shunt: cell, Rs dc ohm, plate fF, Cox fF, Magic fF, Cp fF, Rsub ohm, Csub fF, SRF GHz")
    for cell, mine, _, resonance, capacitance in rows:
        print(f"{cell}, {mine['rs_dc_ohm']:.3f}, {mine['plate_ff']:.1f}, {mine['cox_ff']:.1f}, "
              f"{capacitance * 1e15:.1f}, {mine['cp_ff']:.2f}, {mine['rsub_ohm']:.0f}, {mine['csub_ff']:.1f}, "
              f"{resonance / 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
