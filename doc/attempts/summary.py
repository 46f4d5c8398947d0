#!/usr/bin/env python3
# ============================================================================
# summary.py  Worst figures of the load-step attempts
# ============================================================================
#
# usage: doc/attempts/summary.py NAME ... [--scratch DIR]
# Reads the figures that run.sh left in DIR/NAME and prints one block per
# attempt. A missing file or a line that does not parse stops the summary.

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(load_step|loop|dc) (\w+)((?: \w+=\S+)*): (.+)$")


def results(path):
    rows = []
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            continue
        at = dict(pair.split("=", 1) for pair in match.group(3).split())
        values = {}
        for pair in match.group(4).split(", "):
            key, value = pair.split("=", 1)
            values[key] = float(value)
        rows.append((match.group(2), at, values))
    if not rows:
        sys.exit(f"summary: no results in {path}")
    return rows


def where(row):
    corner, at, _ = row
    return " ".join([corner] + [f"{key}={value}" for key, value in at.items()])


def pick(rows, key, choose):
    have = [row for row in rows if key in row[2]]
    if not have:
        sys.exit(f"summary: no {key}")
    row = choose(have, key=lambda row: row[2][key])
    return f"{row[2][key]:g} at {where(row)}"


def waves(path):
    times, vout, node_s = [], [], []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            sys.exit(f"summary: garbled line in {path}")
        times.append(float(fields[0]))
        vout.append(float(fields[1]))
        node_s.append(float(fields[3]))
    return times, vout, node_s


def at_time(times, values, moment):
    index = min(range(len(times)), key=lambda i: abs(times[i] - moment))
    return values[index]


def edge(times, vout, node_s, start, stop, rising_load):
    s_before = at_time(times, node_s, start - 10e-9)
    s_after = at_time(times, node_s, stop - 100e-9)
    target = s_before + 0.9 * (s_after - s_before)
    window = [i for i in range(len(times)) if start <= times[i] <= stop]
    if rising_load:
        reached = [i for i in window if node_s[i] <= target]
        extreme = min(window, key=lambda i: vout[i])
    else:
        reached = [i for i in window if node_s[i] >= target]
        extreme = max(window, key=lambda i: vout[i])
    if not reached:
        sys.exit("summary: node S never reached 90% of its swing")
    return (s_before, s_after, (times[reached[0]] - start) * 1e9,
            vout[extreme], (times[extreme] - start) * 1e9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="+")
    parser.add_argument("--scratch", default="/tmp/kensize_attempts")
    args = parser.parse_args()

    for name in args.names:
        figures = Path(args.scratch) / name / "figures"
        print(f"== {name}")
        print("  status: " + ", ".join(figures.joinpath("status").read_text().split("\n")[:-1]))

        # load step, per supply
        steps = [row for row in results(figures / "load_step.txt") if "vdd" in row[1]]
        print(f"  undershoot_mv worst {pick(steps, 'undershoot_mv', max)}, best {pick(steps, 'undershoot_mv', min)}")
        print(f"  overshoot_mv  worst {pick(steps, 'overshoot_mv', max)}, best {pick(steps, 'overshoot_mv', min)}")

        # loop, the rows with a load
        loops = [row for row in results(figures / "loop.txt") if row[1].get("iload") != "0"]
        full = [row for row in loops if row[1].get("iload") == "10m"]
        print(f"  pm_deg least {pick(loops, 'pm_deg', min)}")
        print(f"  ugf_mhz least at 10 mA {pick(full, 'ugf_mhz', min)}")

        # dc
        for corner in ("ff_hot", "tt"):
            (_, _, values), = results(figures / f"dc_{corner}.txt")
            print(f"  dc {corner}: vout {values['vout_min_v']:g} to {values['vout_max_v']:g} V, "
                  f"iq_ua {values['iq_ua']:g}")

        # node S against VOUT at ss_hot, 1.95 V
        deck = Path(args.scratch) / name / "build/load_step/spec/load_step/ss_hot_vdd_1.95"
        times, vout, node_s = waves(deck / "waves.txt")
        for label, start, stop, rising in (("rise", 5e-6, 25e-6, True), ("fall", 25e-6, 60e-6, False)):
            before, after, reach, extreme, moment = edge(times, vout, node_s, start, stop, rising)
            print(f"  ss_hot 1.95 V {label}: S {before:.3f} to {after:.3f} V, 90% at +{reach:.0f} ns, "
                  f"VOUT extreme {extreme:.3f} V at +{moment:.0f} ns")


if __name__ == "__main__":
    main()
