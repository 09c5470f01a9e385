#!/usr/bin/env python3
"""The cost terms of the Cyclone paper, section 4, derived with sympy and held against luncoil equations."""

import argparse
import collections
import functools
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import sympy

LUNCOIL = "target/release/luncoil"

INPUTS = ("rs", "r_diodes", "r_gate", "safety", "frequency", "inductance", "vdd", "coupling", "celsius",
          "noise_factor", "offset", "swing", "c_diode")
TERMS = ("r_eff", "g_m", "bias", "power", "phase_noise", "tuning")
HEADER = ",".join(TERMS)

BOLTZMANN = sympy.Rational("1.380649e-23")
CHARGE = sympy.Rational("1.602176634e-19")
ZERO_CELSIUS = sympy.Rational("273.15")

# relative on every term but phase noise, which is in dB and so held to 1e-9 dB,
# about 2.3e-10 of its density
RELATIVE = 1e-9
DECIBELS = 1e-9
DIGITS = 30

Point = collections.namedtuple("Point", INPUTS)

# typical bands, the temperature corners and past them, a lossless diode and
# gate with no varactor, and figures with every digit of a double in use
POINTS = (
    Point(3.2, 1.1, 0.45, 3.0, 3.6e9, 1.8e-9, 1.2, 0.5, 27.0, 2.0, 1e6, 0.8, 3.5e-13),
    Point(6.5, 2.3, 0.9, 2.5, 2.4e9, 4.2e-9, 1.8, 0.35, 85.0, 1.5, 1e5, 1.2, 8e-13),
    Point(1.1, 0.6, 0.25, 4.0, 10e9, 0.45e-9, 1.0, 0.8, 0.0, 3.0, 10e6, 0.4, 1.2e-13),
    Point(2.7, 0.8, 0.3, 2.0, 5.2e9, 1.1e-9, 1.32, 0.25, -40.0, 1.0, 6e5, 1.0, 2.6e-13),
    Point(4.4, 1.9, 0.7, 3.5, 3.15e9, 2.2e-9, 1.08, 0.6, 125.0, 2.5, 1e6, 0.6, 4.1e-13),
    Point(18.0, 9.5, 4.0, 5.0, 1e9, 10e-9, 3.3, 1.0, 150.0, 5.0, 1e3, 2.0, 5e-12),
    Point(0.5, 0.0, 0.0, 1.2, 20e9, 0.15e-9, 0.9, 0.15, -55.0, 0.3, 1e4, 0.2, 0.0),
    Point(0.1 + 0.2, 1 / 3, math.pi / 10, math.sqrt(2) * 2, 3.6e9 + 12345.678, 1.987654321e-9, 1.2 + 1e-12,
          2 / 7, 27.000000001, math.e, 999999.999, 0.7071067811865476, 4.4e-13 / 3),
)

Check = collections.namedtuple("Check", "point term luncoil derived difference agrees")

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class EquationError(Exception):
    pass


@functools.cache
def derive():
    """The symbols of INPUTS, and each of TERMS as an expression in them."""
    symbols = {name: sympy.Symbol(name, positive=True) for name in INPUTS}
    symbols["celsius"] = sympy.Symbol("celsius", real=True)
    for name in ("r_diodes", "r_gate", "c_diode"):
        symbols[name] = sympy.Symbol(name, nonnegative=True)
    rs, r_diodes, r_gate, safety, frequency, inductance, vdd, coupling, celsius, noise_factor, offset, swing, \
        c_diode = (symbols[name] for name in INPUTS)
    omega = 2 * sympy.pi * frequency
    kelvin = celsius + ZERO_CELSIUS
    thermal_voltage = BOLTZMANN * kelvin / CHARGE

    # equations 1 and 2
    delta_rs = r_diodes + r_gate
    r_eff = rs + delta_rs

    # equation 4
    g_m = safety * r_eff / (omega * inductance) ** 2

    # the npn pair, solved for its tail current
    current = sympy.Symbol("I", positive=True)
    solutions = sympy.solve(sympy.Eq(g_m, coupling * current / (4 * thermal_voltage)), current)
    if len(solutions) != 1:
        raise EquationError(f"G_M = n I / (4 VT) gives {len(solutions)} currents")
    bias = solutions[0]

    # equation 3
    power = vdd * bias

    # equation 5, the density in dB
    offset_omega = 2 * sympy.pi * offset
    density = BOLTZMANN * kelvin * r_eff * (1 + noise_factor) * (omega / offset_omega) ** 2 / (swing**2 / 2)
    phase_noise = 10 * sympy.log(density, 10)

    # equation 6
    tuning = sympy.sqrt(c_diode * omega**2 * inductance / 2)

    terms = dict(r_eff=r_eff, g_m=g_m, bias=bias, power=power, phase_noise=phase_noise, tuning=tuning)
    return symbols, {term: terms[term] for term in TERMS}


@functools.cache
def evaluate(point):
    """Each term at a point, worked to DIGITS digits from the exact value of each input double."""
    symbols, terms = derive()
    values = {symbols[name]: sympy.Rational(value) for name, value in zip(INPUTS, point)}
    figures = {}
    for term, expression in terms.items():
        figure = float(expression.evalf(DIGITS, subs=values))
        if not math.isfinite(figure):
            raise EquationError(f"{term} is {figure} at {point}")
        figures[term] = figure
    return figures


def points_text(points):
    return "\n".join([",".join(INPUTS), *(",".join(repr(float(value)) for value in point) for point in points)]) + "\n"


def number(field, where):
    if NUMBER.fullmatch(field):
        value = float(field)
        if math.isfinite(value):
            return value
    else:
        try:
            value = float(field)
        except ValueError:
            raise EquationError(f"{where}: '{field}' is not a number") from None
        if math.isfinite(value):
            raise EquationError(f"{where}: '{field}' is not a plain number")
    raise EquationError(f"{where}: '{field}' is not finite")


def parse(text, count):
    """The rows that luncoil equations printed, one dict of TERMS for each of count points."""
    if not text.endswith("\n"):
        raise EquationError("the output does not end in a newline")
    lines = text[:-1].split("\n")
    if lines[0] != HEADER:
        raise EquationError(f"the header is '{lines[0]}', not '{HEADER}'")
    rows = lines[1:]
    if len(rows) != count:
        raise EquationError(f"{len(rows)} lines for {count} points")

    printed = []
    for index, line in enumerate(rows):
        where = f"line {index + 2}"
        fields = line.split(",")
        if len(fields) != len(TERMS):
            raise EquationError(f"{where}: {len(fields)} columns, not {len(TERMS)}: '{line}'")
        printed.append({term: number(field, f"{where} {term}") for term, field in zip(TERMS, fields)})
    return printed


def compare(points, text):
    """A Check for every term at every point of the printed output; EquationError if it can't be read."""
    checks = []
    for index, (point, row) in enumerate(zip(points, parse(text, len(points)))):
        derived = evaluate(point)
        for term in TERMS:
            mine, theirs = derived[term], row[term]
            if term == "phase_noise":
                difference = abs(theirs - mine)
                agrees = difference <= DECIBELS
            else:
                difference = abs(theirs - mine) / abs(mine) if mine else (0.0 if theirs == 0 else math.inf)
                agrees = difference <= RELATIVE
            checks.append(Check(index, term, theirs, mine, difference, agrees))
    return checks


def describe(check):
    kind = "dB off" if check.term == "phase_noise" else "relative"
    verdict = "agrees" if check.agrees else "DIFFERS"
    return (f"point {check.point} {check.term:<11} luncoil {check.luncoil:+.15e}  sympy {check.derived:+.15e}  "
            f"{kind} {check.difference:.1e}  {verdict}")


def run(luncoil, points, folder):
    """What luncoil equations prints for the points, through a CSV in the folder."""
    table = Path(folder) / "points.csv"
    table.write_text(points_text(points))
    try:
        done = subprocess.run([str(luncoil), "equations", str(table)], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired, UnicodeDecodeError) as problem:
        raise EquationError(f"{luncoil} equations can't run: {problem}") from None
    if done.returncode < 0:
        raise EquationError(f"{luncoil} equations died of signal {-done.returncode}")
    if done.returncode != 0:
        raise EquationError(f"{luncoil} equations exited with {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--luncoil", default=LUNCOIL)
    options = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            text = run(options.luncoil, POINTS, folder)
        checks = compare(POINTS, text)
    except EquationError as problem:
        print(f"cost_sympy: {problem}", file=sys.stderr)
        return 1

    for check in checks:
        print(describe(check))
    differing = sum(not check.agrees for check in checks)
    if differing:
        print(f"cost_sympy: {differing} of {len(checks)} figures differ from the derivation", file=sys.stderr)
        return 1
    print(f"all {len(checks)} figures agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
