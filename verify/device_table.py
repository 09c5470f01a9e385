#!/usr/bin/env python3
"""First-order tables of the kit's devices at every corner of a description, from ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "models/devices"
MARKER = "* @corner"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NUMBER = (int, float)
CORNER_KEYS = {"name": str, "process": str, "vdd": NUMBER, "temp": NUMBER, "res": str, "cap": str, "hbt": str}

# Newton warnings that ngspice recovers from (singular matrix, the npn's NaN temperature
# limit) are let through, because every point must still print a finite row.
FAILURE = re.compile(
    r"error|abort|no such|not available|invalid|not found|unable|interrupted|failed|timestep too small|iteration limit",
    re.IGNORECASE,
)


class DeviceError(Exception):
    pass


def steps(first, last, step):
    count = round((last - first) / step)
    return [round(first + index * step, 9) for index in range(count + 1)]


def grid(*axes):
    points = [()]
    for axis in axes:
        points = [point + (value,) for point in points for value in axis]
    return points


@dataclass(frozen=True)
class Device:
    name: str
    library: str
    prefix: str
    key: str
    columns: tuple
    biases: int
    points: tuple

    def section(self, corner):
        return f"{self.prefix}_{corner[self.key]}"


def kit_device(name, library, section, columns, points):
    prefix, key = section
    biases = len(points[0])
    return Device(name, library, prefix, key, tuple(columns.split(",")), biases, tuple(sorted(points)))


MOS_LENGTHS = (0.13, 0.25)
MOS_VDS = (0.025, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.32)

DEVICES = (
    kit_device(
        "npn13G2", "cornerHBT.lib", ("hbt", "hbt"), "nx,vbe,vce,ic,ib,gm,g_in,c_in,c_mu,g_out,c_out",
        grid(range(1, 9), steps(0.6, 1.1, 0.025), (0.3, 0.7, 1.1, 1.5)),
    ),
    kit_device(
        "sg13_lv_nmos", "cornerMOSlv.lib", ("mos", "process"), "l,vgs,vds,id,gm,gds,c_gg,c_dd",
        grid(MOS_LENGTHS, steps(0.0, 1.3, 0.05), MOS_VDS),
    ),
    kit_device(
        "sg13_lv_pmos", "cornerMOSlv.lib", ("mos", "process"), "l,v_gw,c_lf,c_rf,g_rf",
        grid((0.25, 0.5, 1.0), steps(-1.2, 1.2, 0.05)),
    ),
    kit_device(
        "cap_cmim", "cornerCAP.lib", ("cap", "cap"), "w,l,c_lf,c_rf,g_rf",
        [(5, 5), (10, 10), (20, 20), (40, 40), (10, 20)],
    ),
    kit_device("rppd", "cornerRES.lib", ("res", "res"), "w,l,r,c_body", grid((0.5, 1.0), (2, 5, 10, 20, 50))),
)
BY_NAME = {entry.name: entry for entry in DEVICES}


def corners(description):
    try:
        with open(description, "rb") as file:
            spec = tomllib.load(file).get("spec", {})
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise DeviceError(f"{description}: {problem}") from None
    entries = spec.get("corner")
    if not isinstance(entries, list) or not entries:
        raise DeviceError(f"{description} has no [[spec.corner]]")
    names = set()
    for index, entry in enumerate(entries):
        for key, kind in CORNER_KEYS.items():
            if not isinstance(entry.get(key), kind) or isinstance(entry.get(key), bool):
                raise DeviceError(f"{description}: corner {index + 1} has no usable '{key}'")
        if not re.fullmatch(r"[A-Za-z0-9_]+", entry["name"]) or entry["name"] in names:
            raise DeviceError(f"{description}: corner name '{entry['name']}' is not a unique plain word")
        names.add(entry["name"])
    return [{key: entry[key] for key in CORNER_KEYS} for entry in entries]


def kit_folders():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    base = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    return base / "models", base / "osdi"


def corner_lines(device, corner, models):
    library = models / device.library
    section = device.section(corner)
    try:
        text = library.read_text()
    except OSError as problem:
        raise DeviceError(f"{device.name} at {corner['name']}: {problem}") from None
    if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise DeviceError(f"{device.name} at {corner['name']}: {library} has no section {section}")
    return f".lib {library} {section}\n.temp {corner['temp']:g}"


def deck_text(device, corner, models):
    template = (DECKS / f"{device.name}.sp").read_text()
    lines = template.splitlines()
    if lines.count(MARKER) != 1:
        raise DeviceError(f"{device.name}: the deck must hold the line '{MARKER}' exactly once")
    return template.replace(MARKER, corner_lines(device, corner, models), 1)


def spiceinit_text(osdi):
    lines = []
    for name in OSDI:
        if not (osdi / name).is_file():
            raise DeviceError(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def check_log(device, corner, text):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise DeviceError(f"{device.name} at {corner}: ngspice: {line.strip()}")


def parse(device, corner, stdout):
    """Rows of one run keyed by bias point, refused unless every point is there exactly once."""
    width = len(device.columns)
    count = device.biases
    wanted = {tuple(round(value, 9) for value in point): point for point in device.points}
    rows = {}
    for line in stdout.splitlines():
        words = line.split()
        if not words or words[0] != "row":
            continue
        if len(words) != width + 1:
            raise DeviceError(f"{device.name} at {corner}: unparsed line '{line}'")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise DeviceError(f"{device.name} at {corner}: unparsed line '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DeviceError(f"{device.name} at {corner}: value not finite in '{line}'")
        key = tuple(round(value, 9) for value in values[:count])
        if key not in wanted:
            raise DeviceError(f"{device.name} at {corner}: unexpected point in '{line}'")
        if key in rows:
            raise DeviceError(f"{device.name} at {corner}: point repeated in '{line}'")
        rows[key] = values[count:]
    if not rows:
        raise DeviceError(f"{device.name} at {corner}: ngspice printed no table")
    for key, point in wanted.items():
        if key not in rows:
            names = ", ".join(f"{name}={value:g}" for name, value in zip(device.columns, point))
            raise DeviceError(f"{device.name} at {corner}: no row for {names}")
    return [(point, rows[key]) for key, point in wanted.items()]


def run(device, corner, folder, models, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(osdi))
    deck = folder / f"{device.name}.sp"
    deck.write_text(deck_text(device, corner, models))
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except OSError as problem:
        raise DeviceError(f"{device.name} at {corner['name']}: ngspice can't run: {problem}") from None
    (folder / f"{device.name}.out").write_text(result.stdout)
    (folder / f"{device.name}.err").write_text(result.stderr)
    check_log(device, corner["name"], result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise DeviceError(f"{device.name} at {corner['name']}: ngspice exit {result.returncode}: {last}")
    return parse(device, corner["name"], result.stdout)


def table(device, corner_list, results, description):
    note = f"# written by verify/device_table.py: models/devices/{device.name}.sp in ngspice"
    note += f" at the corners of {description}"
    lines = [note, ",".join(("corner",) + device.columns)]
    for corner in corner_list:
        for point, values in results[corner["name"]]:
            lines.append(",".join([corner["name"]] + [f"{value:.5g}" for value in [*point, *values]]))
    return "\n".join(lines) + "\n"


def generate(description, out, jobs, devices=DEVICES):
    corner_list = corners(description)
    models, osdi = kit_folders()
    work = [(device, corner) for device in devices for corner in corner_list]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {
            (device.name, corner["name"]): pool.submit(
                run, device, corner, Path(out) / "run" / f"{device.name}_{corner['name']}", models, osdi
            )
            for device, corner in work
        }
        results = {key: future.result() for key, future in futures.items()}
    return {
        device.name: table(
            device, corner_list, {corner["name"]: results[device.name, corner["name"]] for corner in corner_list},
            description,
        )
        for device in devices
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device tables of the kit at every corner, from ngspice")
    parser.add_argument("description")
    parser.add_argument("--out", required=True, help="folder for the CSVs and the runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)
    out = Path(options.out)
    try:
        for entry in DEVICES:
            (out / f"{entry.name}.csv").unlink(missing_ok=True)
        tables = generate(options.description, out, options.jobs)
        for name, text in tables.items():
            (out / f"{name}.csv").write_text(text)
    except (DeviceError, OSError) as problem:
        print(f"device_table: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
