#!/bin/bash
# ============================================================================
# cload.sh  One compensation attempt with load capacitance
# ============================================================================
#
# usage: doc/attempts/cload.sh NAME "TABLE.KEY=VALUE ..." [SIGNOFF SIM ARGS]
# The copy goes to /tmp/kensize_cload/NAME with the sizes changed in its
# design/ldo.toml. The loop bench runs with the rows' own points unless
# --at arguments follow, and each deck is run again with a wrdata of the
# loop gain for gain_margin.py.

set -eu

name=$1
keys=$2
shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=/tmp/kensize_cload/$name

# scratch copy
rm -rf "$copy"
mkdir -p "$copy"
rsync -a --exclude .git --exclude .venv --exclude build "$root/" "$copy/"
ln -s "$root/.venv" "$copy/.venv"
cd "$copy"

# sizes
.venv/bin/python - design/ldo.toml $keys <<'EOF'
import re, sys
path, changes = sys.argv[1], sys.argv[2:]
lines = open(path).read().split("\n")
for change in changes:
    name, value = change.split("=")
    table, key = name.split(".")
    current, found = None, False
    for k, line in enumerate(lines):
        header = re.match(r"^\[(\w+)\]", line)
        if header:
            current = header.group(1)
            continue
        entry = re.match(r"^(\w+)(\s*=\s*)\S+(.*)$", line)
        if entry and current == table and entry.group(1) == key:
            lines[k] = key + entry.group(2) + value + entry.group(3)
            found = True
    if not found:
        sys.exit(f"cload.sh: no {name} in {path}")
open(path, "w").write("\n".join(lines))
EOF

# views
{ PYTHONPATH=. .venv/bin/python -m kensize render --design design/ldo.toml --out . && make netlist; } > build.txt 2>&1 \
    || { echo "cload.sh: the views did not build, see $copy/build.txt" >&2; exit 1; }

# loop bench
signoff sim signoff/ldo.toml loop --schematic -j 3 --out build/loop "$@" > loop.txt 2>&1 || true
grep '^row' loop.txt

# curves of every point, three at a time
ls -d "$copy"/build/loop/spec/loop/*/ | xargs -P 3 -I{} sh -c \
    'cd {} && sed "s/^echo \"ugf_mhz = .*/&\nwrdata curve.dat loop_mag loop_phase/" run.sp > curve.sp && ngspice -b curve.sp > curve.log 2>&1'
.venv/bin/python "$root/doc/attempts/gain_margin.py" build/loop/spec/loop/*/curve.dat > gain_margin.txt
sort -t' ' -k4 -n gain_margin.txt | head -3
