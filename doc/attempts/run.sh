#!/bin/bash
# ============================================================================
# run.sh  One load-step attempt in a scratch copy
# ============================================================================
#
# usage: doc/attempts/run.sh NAME [SCRATCH]
# NAME is baseline or the stem of a patch in doc/attempts. The copy goes to
# SCRATCH/NAME (default /tmp/kensize_attempts) and the printed figures to
# SCRATCH/NAME/figures. Every command runs even if an earlier one misses a
# row, and its exit code is written to the status file.

set -u

name=$1
scratch=${2:-/tmp/kensize_attempts}
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$scratch/$name
figures=$copy/figures

# scratch copy
rm -rf "$copy"
mkdir -p "$copy"
rsync -a --exclude .git --exclude .venv --exclude build "$root/" "$copy/"
mkdir -p "$figures"
cd "$copy"

if [ "$name" != baseline ]; then
    patch -p1 < "doc/attempts/$name.patch" > "$figures/patch.txt" 2>&1 \
        || { echo "patch: failed" >> "$figures/status"; exit 1; }
fi

# views from the sizes
mkdir -p "$HOME/.xschem"
{ make setup && .venv/bin/kensize render && make netlist; } > "$figures/build.txt" 2>&1 \
    || { echo "build: failed" >> "$figures/status"; exit 1; }

# benches, one core each
run() {
    local label=$1
    shift
    "$@" > "$figures/$label.txt" 2>&1
    echo "$label: exit $?" >> "$figures/status"
}

run load_step signoff sim signoff/ldo.toml load_step --schematic -j 1 --out build/load_step
run loop      signoff sim signoff/ldo.toml loop --schematic -j 1 --out build/loop
run dc_ff_hot signoff sim signoff/ldo.toml dc --corner ff_hot --schematic --samples 0 -j 1 --out build/dc_ff_hot
run dc_tt     signoff sim signoff/ldo.toml dc --corner tt --schematic --samples 0 -j 1 --out build/dc_tt
run oppoint   .venv/bin/kensize oppoint --corner tt --load 10m

# waveforms of the worst corner, from the deck that signoff wrote
deck=build/load_step/spec/load_step/ss_hot_vdd_1.95
awk '{ print } /^tran / { print "wrdata waves.txt v(vout) v(xdut.s)" }' \
    "$deck/run.sp" > "$deck/waves.sp"
(cd "$deck" && ngspice -b waves.sp > waves.out 2>&1)
echo "waves: exit $?" >> "$figures/status"
