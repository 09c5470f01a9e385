"""Coils drawn by luncoil into a folder of the caller's, for the tests of verify/."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def draw(description, folder):
    """The GDS of a description, drawn in folder; luncoil is built first."""
    subprocess.run(["cargo", "build", "--release", "--locked"], cwd=ROOT, check=True, capture_output=True)

    # luncoil writes any view we don't name below its working folder
    folders = []
    for kind in ("gds", "lef", "cells"):
        folders += [f"--{kind}", kind]
    luncoil = str(ROOT / "target/release/luncoil")
    subprocess.run([luncoil, "draw", str(ROOT / description), *folders], cwd=folder, check=True, capture_output=True)
    return Path(folder) / "gds" / f"{Path(description).stem}.gds"
