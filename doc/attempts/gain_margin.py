#!/usr/bin/env python3
# ============================================================================
# gain_margin.py  Gain margin of loop-gain curves from the loop bench
# ============================================================================
#
# usage: doc/attempts/gain_margin.py FILE ...
# Each FILE is a wrdata of loop_mag and loop_phase (frequency, |T|,
# frequency, phase in degrees, unwrapped from 10 Hz). A missing file or a
# line that does not parse stops the script.

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Margin:
    gain_db:   float | None
    at_hz:     float | None
    crossings: int


def read_curve(path):
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, not 4")
        try:
            frequency, magnitude, _, phase = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if frequency <= 0 or magnitude <= 0:
            raise ValueError(f"{path}:{number}: frequency and |T| must be positive")
        points.append((frequency, 20 * math.log10(magnitude), phase))
    if len(points) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return points


def margin(points):
    """Gain margin at the first fall of the phase through -180 degrees.

    A peak of |T| that rises through 0 dB again after the first crossing
    shows as more than one crossing.
    """
    crossings = sum((points[k - 1][1] > 0) != (points[k][1] > 0) for k in range(1, len(points)))
    if crossings == 0:
        raise ValueError("|T| never falls through 0 dB")

    for k in range(1, len(points)):
        (f0, g0, p0), (f1, g1, p1) = points[k - 1], points[k]
        if p1 < -180 <= p0:
            x = (-180 - p0) / (p1 - p0)
            return Margin(-(g0 + x * (g1 - g0)), f0 * (f1 / f0) ** x, crossings)
    return Margin(None, None, crossings)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain margin of loop bench curves")
    parser.add_argument("files", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.files:
            found = margin(read_curve(path))
            if found.gain_db is None:
                print(f"{path}: phase stays above -180 deg, {found.crossings} crossing(s) of 0 dB")
            else:
                print(f"{path}: gain margin {found.gain_db:.2f} dB at {found.at_hz / 1e6:.2f} MHz, "
                      f"{found.crossings} crossing(s) of 0 dB")
    except (OSError, ValueError) as error:
        print(f"gain_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
