# ============================================================================
# test_agree.py  Loop models against the Tian probe
# ============================================================================

import math
from pathlib import Path

import pytest

from kensize import KensizeError, agree, cli, loop, spice


class Model:
    """A stand-in loop result with one crossing."""

    def __init__(self, ugf_hz, pm_deg):
        self.ugf_hz = ugf_hz
        self.pm_deg = pm_deg


PROBE = agree.Probe(pm_deg=60.0, ugf_hz=2e6)


# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pm_deg, within", [(64.9, True), (65.1, False), (55.1, True), (54.9, False)])
def test_phase_margin_just_inside_and_past_the_tolerance(pm_deg, within):
    assert agree.gap(Model(2e6, pm_deg), PROBE).within is within


@pytest.mark.parametrize("ugf_hz, within", [(2.398e6, True), (2.402e6, False), (1.602e6, True), (1.598e6, False)])
def test_unity_gain_just_inside_and_past_the_tolerance(ugf_hz, within):
    assert agree.gap(Model(ugf_hz, 60.0), PROBE).within is within


def test_gap_is_model_less_probe():
    found = agree.gap(Model(3e6, 50.0), PROBE)
    assert found.pm_deg == pytest.approx(-10.0)
    assert found.ugf == pytest.approx(0.5)


def test_a_refused_model_or_no_single_crossing_is_a_miss():
    assert agree.gap(KensizeError("refused"), PROBE) is None
    assert agree.gap(Model(None, None), PROBE) is None


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def test_probe_figures_in_si_units():
    found = agree.probe_figures({"pm_deg": 71.5, "ugf_mhz": 3.2, "lg0_db": 60.0}, "run")
    assert found.pm_deg == 71.5
    assert found.ugf_hz == pytest.approx(3.2e6)


@pytest.mark.parametrize("values", [
    {"ugf_mhz": 3.2},
    {"pm_deg": 71.5},
    {"pm_deg": math.nan, "ugf_mhz": 3.2},
    {"pm_deg": 71.5, "ugf_mhz": 0.0},
    {"pm_deg": 71.5, "ugf_mhz": -1.0},
])
def test_missing_or_garbled_bench_figures_fail(values):
    with pytest.raises(KensizeError):
        agree.probe_figures(values, "run")


def test_deck_sets_the_corner_after_the_bench(tmp_path):
    bench = tmp_path / "loop.spice"
    bench.write_text("title line\n.param iload = 10m\n.control\nset num_threads = 1\n.endc\n.end\n")
    deck = agree.tian_deck(spice.corner("ss_cold"), 1e-3, bench=bench)
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[-1] == ".end" and deck.count(".end\n") == 1
    assert lines.index(".param iload=0.001") > lines.index(".param iload = 10m")
    assert ".param vdd=1.6" in lines


def test_missing_bench_fails(tmp_path):
    with pytest.raises(KensizeError, match="cannot read the loop bench"):
        agree.tian_deck(spice.corner("tt"), 1e-3, bench=tmp_path / "none.spice")


CASES       = Path(__file__).parent / "cases"
CONVERGENCE = spice.ROOT / "benches" / "convergence.spice"


def test_include_from_the_project_root_is_made_absolute():
    deck = agree.tian_deck(spice.corner("tt"), 1e-3, bench=CASES / "loop_root_include.spice")
    assert deck.count(f".include {CONVERGENCE}\n") == 2
    assert ".include benches/" not in deck and '"benches/' not in deck


def test_include_beside_the_bench_is_taken_before_the_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "convergence.spice").write_text("* local clamps\n")
    bench = tmp_path / "benches" / "loop.spice"
    bench.write_text("title\n.include convergence.spice\n.include benches/convergence.spice\n.end\n")
    lines = agree.resolve_includes(bench.read_text().splitlines()[1:], bench, root=tmp_path)
    local = tmp_path / "benches" / "convergence.spice"
    assert lines == [f".include {local}", f".include {local}", ".end"]


def test_missing_include_fails():
    with pytest.raises(KensizeError, match="include file benches/none.spice not found"):
        agree.tian_deck(spice.corner("tt"), 1e-3, bench=CASES / "loop_missing_include.spice")


def test_loop_bench_has_no_relative_include_left():
    deck = agree.tian_deck(spice.corner("tt"), 1e-3)
    assert f".include {CONVERGENCE}" in deck.splitlines()
    for line in deck.splitlines():
        if agree.INCLUDE.match(line):
            assert Path(agree.INCLUDE.match(line)[3]).is_absolute(), line


def test_a_point_outside_the_tolerance_is_a_miss_with_its_pending_key():
    points = [agree.Point(1e-3, PROBE, {"printed": KensizeError("refused"), "circuit": Model(2e6, 70.0)},
                          {"gm_i": 1e-5}, None)]
    assert points[0].miss()
    assert agree.pending_key("tt", 1e-3) == "kensize:agreement:tt_1mA"


@pytest.mark.parametrize("argv, shown", [
    (["agree", "--report", "reports/agreement.md"], "kensize agree --report reports/agreement.md"),
    (["agree", "--loads", "1m", "--corner", "ss_cold"], "kensize agree --corner ss_cold --loads 1m"),
    (["agree"], "kensize agree"),
])
def test_report_names_the_command_that_made_it(argv, shown):
    arguments = cli.build_parser()[0].parse_args(argv)
    assert agree.invocation(arguments) == shown
    refused = {name: KensizeError("refused") for name in loop.MODELS}
    points = [agree.Point(1e-3, PROBE, refused, {"gm_i": 1e-5}, None)]
    text = agree.report_text(points, "tt", ("2026-01-01", "abc1234"), agree.invocation(arguments))
    assert text.startswith(f"Generated by `{shown}`")
    assert "at commit abc1234" in text


# ----------------------------------------------------------------------------
# Regulator
# ----------------------------------------------------------------------------

def test_probe_on_the_regulator_at_one_load(tmp_path):
    found = agree.probe(spice.corner("tt"), 1e-3, runs=tmp_path)
    assert 0 < found.pm_deg < 180
    assert 1e4 < found.ugf_hz < 1e8
    assert loop.engineering(found.ugf_hz, "Hz")
