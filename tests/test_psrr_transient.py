# ============================================================================
# test_psrr_transient.py  PSRR at 1 MHz against a supply sine in time
# ============================================================================

import math
import re
import subprocess

from kensize import oppoint, spice

ROOT = oppoint.ROOT
BENCH = ROOT / "benches" / "psrr.spice"

# 10 mV of supply sine, read over the last two of twelve periods
SINE_V = 0.01
TOLERANCE_DB = 1.0


def regulator(corner):
    return [spice.model_header(spice.corner(corner)).rstrip(), *oppoint.includes(oppoint.NETLIST),
            f".include {ROOT / 'benches' / 'convergence.spice'}"]


def run(tmp_path, name, lines):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}


def ac_figure(tmp_path, corner, iload):
    title, *body = BENCH.read_text().splitlines()
    assert ".param iload = 10m" in body
    body = [f".param iload = {iload}" if line == ".param iload = 10m" else line
            for line in body if not line.startswith(".include")]
    return run(tmp_path, "ac", [title, *regulator(corner), ".param vdd = 1.8", *body])["psrr_1mhz_db"]


def transient_figure(tmp_path, corner, iload):
    lines = [
        "psrr in time: a 1 MHz sine on the supply",
        *regulator(corner),
        "Xdut vdd 0 vref vout vout ldo",
        f"Vdd   vdd  0 dc 1.8 sin(1.8 {SINE_V} 1meg)",
        "Vref  vref 0 dc 0.9",
        f"Bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)",
        ".nodeset v(vout)=1.2 v(xdut.fb)=0.9",
        ".control",
        "set num_threads = 1",
        "tran 1n 12u 0 2n",
        "meas tran high max v(vout) from=10u to=12u",
        "meas tran low  min v(vout) from=10u to=12u",
        "let psrr_tran_db = -20 * log10((high - low) / (2 * {}))".format(SINE_V),
        'echo "psrr_tran_db = $&psrr_tran_db"',
        ".endc",
        ".end",
    ]
    return run(tmp_path, "tran", lines)["psrr_tran_db"]


def test_ac_bench_agrees_with_a_supply_sine_at_tt(tmp_path):
    # A wrong sense of the ratio or a lost factor of 2 moves the AC figure by 6 dB or more
    ac_db = ac_figure(tmp_path, "tt", "10m")
    tran_db = transient_figure(tmp_path, "tt", "10m")
    assert math.isfinite(ac_db) and math.isfinite(tran_db)
    assert abs(ac_db - tran_db) <= TOLERANCE_DB, (ac_db, tran_db)
