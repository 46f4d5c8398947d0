#!/bin/bash
# ============================================================================
# fast_path.sh  One fast-path attempt in a scratch copy
# ============================================================================
#
# usage: doc/attempts/fast_path.sh NAME [SCRATCH] [JOBS]
# NAME is baseline or the stem of a patch in doc/attempts, applied to the
# committed netlists of the copy. The copy goes to SCRATCH/NAME (default
# /tmp/kensize_fast) and the printed figures to SCRATCH/NAME/figures. Every
# command runs even if an earlier one misses a row, and its exit code is
# written to the status file.

set -u

name=$1
scratch=${2:-/tmp/kensize_fast}
jobs=${3:-2}
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$scratch/$name
figures=$copy/figures

# scratch copy
rm -rf "$copy"
mkdir -p "$copy"
rsync -a --exclude .git --exclude .venv --exclude build "$root/" "$copy/"
mkdir -p "$figures"
cd "$copy"

# The patches change netlist/*.spice, the views that --schematic reads, so
# nothing is rendered or netlisted here.
if [ "$name" != baseline ]; then
    patch -p1 < "doc/attempts/$name.patch" > "$figures/patch.txt" 2>&1 \
        || { echo "patch: failed" >> "$figures/status"; exit 1; }
fi

run() {
    local label=$1
    shift
    "$@" > "$figures/$label.txt" 2>&1
    echo "$label: exit $?" >> "$figures/status"
}

corners=tt,ss_cold,ss_hot,ff_cold,ff_hot
run load_step    signoff sim signoff/ldo.toml load_step --schematic --corner $corners -j "$jobs" --out build/load_step
run load_restart signoff sim signoff/ldo.toml load_restart --schematic --corner $corners -j "$jobs" --out build/load_restart
run loop         signoff sim signoff/ldo.toml loop --schematic --corner $corners -j "$jobs" --out build/loop
run dc           signoff sim signoff/ldo.toml dc --schematic --corner $corners --samples 0 -j "$jobs" --out build/dc
run dc_mismatch  signoff sim signoff/ldo.toml dc --schematic --corner tt -j "$jobs" --out build/dc_mismatch
run dropout      signoff sim signoff/ldo.toml dropout --schematic --corner $corners -j "$jobs" --out build/dropout
run line_step    signoff sim signoff/ldo.toml line_step --schematic --corner $corners -j "$jobs" --out build/line_step

# waveforms of the worst corner, from the deck that signoff wrote
deck=build/load_step/spec/load_step/ss_hot_vdd_1.6
awk '{ print } /^tran / { print "wrdata waves.txt v(vout) v(xdut.s) v(xdut.xea.nu) i(vdd)" }' \
    "$deck/run.sp" > "$deck/waves.sp"
(cd "$deck" && ngspice -b waves.sp > waves.out 2>&1)
echo "waves: exit $?" >> "$figures/status"

grep -h '^row' "$figures"/*.txt > "$figures/rows.txt"
