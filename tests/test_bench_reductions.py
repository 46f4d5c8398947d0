# ============================================================================
# test_bench_reductions.py  Worst-case picks inside the SCDM benches
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def block(bench, first, last):
    """The control lines of a bench from the one that starts with first to the one that starts with last."""
    lines = (BENCHES / bench).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    end = next(index for index, line in enumerate(lines) if index > start and line.startswith(last))
    return lines[start:end + 1]


def run_control(tmp_path, values, lines):
    """Runs control lines in ngspice after setting the given values, and returns what they print."""
    deck = ["reduction", "V1 a 0 dc 0", "R1 a 0 1k", ".control", "set num_threads = 1", "op",
            *(f"let {name} = {value}" for name, value in values.items()), *lines, ".endc", ".end"]
    (tmp_path / "deck.spice").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.mark.parametrize("low, high", [(0.004, 0.001), (0.001, 0.004)])
def test_leakage_drift_is_the_greater_of_both_ends(tmp_path, low, high):
    lines = block("scdm_step.spice", "let leak_drift_low_mv", 'echo "leak_drift_mv')
    values = {"x_low_start": 0.0, "x_low_end": low, "x_high_start": 0.0, "x_high_end": -high}
    printed = run_control(tmp_path, values, lines)
    assert printed["leak_drift_mv"] == pytest.approx(max(low, high) * 1e3)
    assert printed["leak_drift_low_mv"] == pytest.approx(low * 1e3)
    assert printed["leak_drift_high_mv"] == pytest.approx(high * 1e3)


@pytest.mark.parametrize("ends", [(300.0, 250.0), (250.0, 300.0)])
def test_corner_is_the_greater_of_both_ends_of_node_s(tmp_path, ends):
    lines = block("scdm_ac.spice", "let fc_hz", 'echo "joined_fc_hz')
    values = {"fc_ends": "vector(2)", "joined_fc_ends": "vector(2)"}
    setup = [f"let fc_ends[{index}] = {value}" for index, value in enumerate(ends)]
    setup += [f"let joined_fc_ends[{index}] = {value / 10}" for index, value in enumerate(ends)]
    printed = run_control(tmp_path, values, setup + lines)
    assert printed["fc_hz"] == pytest.approx(300.0)
    assert printed["joined_fc_hz"] == pytest.approx(30.0)


def test_variation_is_the_span_over_the_mean(tmp_path):
    # 2.0, 2.2 and 2.4 pF: (2.4 - 2.0) / 2.2 = 18.18%
    lines = block("scdm_ac.spice", "let c_mean_pf", "let joined_c_var_pct")
    setup = ["let c_stack = vector(3)", "let c_joined = vector(3)"]
    for index, value in enumerate([2.2e-12, 2.4e-12, 2.0e-12]):
        setup += [f"let c_stack[{index}] = {value}", f"let c_joined[{index}] = {value}"]
    printed = run_control(tmp_path, {}, setup + lines + ['echo "c_mean_pf = $&c_mean_pf"',
                                                         'echo "c_var_pct = $&c_var_pct"'])
    assert printed["c_mean_pf"] == pytest.approx(2.2)
    assert printed["c_var_pct"] == pytest.approx(0.4 / 2.2 * 100, rel=1e-5)


def test_missing_block_fails():
    with pytest.raises(StopIteration):
        block("scdm_step.spice", "let nokit_drift", 'echo "leak_drift_mv')
