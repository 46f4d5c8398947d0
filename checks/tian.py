#!/usr/bin/env python3
# ============================================================================
# tian.py  Tian probe against the LC loop break
# ============================================================================

import argparse
import math
import os
import subprocess
import sys

DESCRIPTION = """\
Runs benches/loop.spice (Tian double injection, as bench loop_tian) and
benches/loop_lc.spice (inductor and capacitor break) at one point with
signoff sim, and compares the loop gain that each prints. Exit status is 0
when phase margin, unity-gain frequency and low-frequency gain agree within
the tolerances, and 1 on a disagreement or when a figure can't be had
(failed run, no line for the point, missing or unreadable figure)."""

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ldo.toml"

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

PM_DEG = 2.0
UGF_RATIO = 1.05
LG0_DB = 1.0

# Each entry pairs a loop figure with its loop_lc figure.
FIGURES = [
    ("pm_deg", "lc_pm_deg"),
    ("ugf_mhz", "lc_ugf_mhz"),
    ("lg0_db", "lc_lg0_db"),
]


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def parse_point(text, bench, corner, point):
    """Figures of the one line that signoff sim prints for a bench at a point.

    point maps each --at name to its value as printed (iload="10m").
    """
    found = []
    for line in text.splitlines():
        head, colon, tail = line.partition(":")
        words = head.split()
        if not colon or len(words) < 2 or words[0] != bench or words[1] != corner:
            continue
        at = {}
        for word in words[2:]:
            name, equals, value = word.partition("=")
            if not equals:
                raise CheckError(f"{bench}: unreadable point '{head}'")
            at[name] = value
        if at == point:
            found.append(tail)

    label = f"{bench} {corner} " + " ".join(f"{k}={v}" for k, v in point.items())
    if not found:
        raise CheckError(f"{label}: no line for this point in the output")
    if len(found) > 1:
        raise CheckError(f"{label}: {len(found)} lines for this point in the output")

    figures = {}
    for pair in found[0].split(","):
        name, equals, value = pair.strip().partition("=")
        name = name.strip()
        if not equals or not name:
            raise CheckError(f"{label}: unreadable figure '{pair.strip()}'")
        if name in figures:
            raise CheckError(f"{label}: figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CheckError(f"{label}: {name} is '{value.strip()}', not a number") from None
        if not math.isfinite(number):
            raise CheckError(f"{label}: {name} is {value.strip()}")
        figures[name] = number
    return figures


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(tian, lc):
    """Disagreements between the two sets of figures, one line each."""
    for own, other in FIGURES:
        if own not in tian:
            raise CheckError(f"loop_tian: figure {own} missing")
        if other not in lc:
            raise CheckError(f"loop_lc: figure {other} missing")

    problems = []

    pm, lc_pm = tian["pm_deg"], lc["lc_pm_deg"]
    if abs(pm - lc_pm) > PM_DEG:
        problems.append(f"phase margin {pm:g} deg against {lc_pm:g} deg, "
                        f"{abs(pm - lc_pm):.3g} deg apart (at most {PM_DEG:g})")

    ugf, lc_ugf = tian["ugf_mhz"], lc["lc_ugf_mhz"]
    if ugf <= 0 or lc_ugf <= 0:
        problems.append(f"unity-gain frequency {ugf:g} MHz against {lc_ugf:g} MHz, "
                        f"not both positive")
    elif max(ugf, lc_ugf) / min(ugf, lc_ugf) > UGF_RATIO:
        spread = (max(ugf, lc_ugf) / min(ugf, lc_ugf) - 1) * 100
        problems.append(f"unity-gain frequency {ugf:g} MHz against {lc_ugf:g} MHz, "
                        f"{spread:.3g}% apart (at most {(UGF_RATIO - 1) * 100:g}%)")

    lg0, lc_lg0 = tian["lg0_db"], lc["lc_lg0_db"]
    if abs(lg0 - lc_lg0) > LG0_DB:
        problems.append(f"low-frequency gain {lg0:g} dB against {lc_lg0:g} dB, "
                        f"{abs(lg0 - lc_lg0):.3g} dB apart (at most {LG0_DB:g})")

    return problems


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(bench, corner, point):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic"]
    for name, value in point.items():
        command += ["--at", f"{name}={value}"]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"{bench}: can't run signoff: {error}") from None
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-10:])
        raise CheckError(f"{bench}: signoff sim exited with {run.returncode}\n{tail}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    # Ti weighs in only where the divider's current is a fair part of the
    # pass device's, so a reversed current injection is seen at light load
    # and hardly at all at 10 mA.
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--iload", default="10u")
    parser.add_argument("--vdd", default="1.8")
    args = parser.parse_args(argv)

    point = {"iload": args.iload, "vdd": args.vdd}
    label = f"{args.corner} iload={args.iload} vdd={args.vdd}"

    try:
        tian = parse_point(simulate("loop_tian", args.corner, point), "loop_tian", args.corner, point)
        lc = parse_point(simulate("loop_lc", args.corner, point), "loop_lc", args.corner, point)
        problems = compare(tian, lc)
    except CheckError as error:
        print(f"tian: FAIL at {label}: {error}")
        return 1

    print(f"tian: at {label}")
    print(f"  {'figure':<8} {'tian':>10} {'lc':>10}")
    for own, other in FIGURES:
        print(f"  {own:<8} {tian[own]:>10.5g} {lc[other]:>10.5g}")
    if problems:
        print("tian: FAIL, Tian probe and LC break disagree")
        for problem in problems:
            print(f"  {problem}")
        return 1
    print("tian: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
