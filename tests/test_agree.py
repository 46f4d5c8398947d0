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

BENCH_FIGURES = {"pm_deg": 71.5, "ugf_mhz": 3.2, "lg0_db": 60.0, "lg_decade_db": 20.5}


def test_probe_figures_in_si_units():
    found = agree.probe_figures(BENCH_FIGURES, "run")
    assert found.pm_deg == 71.5
    assert found.ugf_hz == pytest.approx(3.2e6)
    assert (found.lg0_db, found.lg_decade_db) == (60.0, 20.5)


@pytest.mark.parametrize("changes", [
    {"pm_deg": None},
    {"ugf_mhz": None},
    {"lg0_db": None},
    {"lg_decade_db": None},
    {"pm_deg": math.nan},
    {"lg_decade_db": math.inf},
    {"ugf_mhz": 0.0},
    {"ugf_mhz": -1.0},
])
def test_missing_or_garbled_bench_figures_fail(changes):
    values = {name: value for name, value in {**BENCH_FIGURES, **changes}.items() if value is not None}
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
    assert agree.pending_key("tt", 1e-3) == "kensize:agreement:base_tt_1mA"
    assert agree.pending_key("ss_hot", 10e-3, "rc2_x4") == "kensize:agreement:rc2_x4_ss_hot_10mA"


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

GAINED = agree.Probe(pm_deg=60.0, ugf_hz=2e6, lg0_db=60.0, lg_decade_db=20.0)


@pytest.mark.parametrize("low_db, decade_db, within", [
    (61.99, 20.0, True), (62.01, 20.0, False), (58.01, 20.0, True), (57.99, 20.0, False),
    (60.0, 21.99, True), (60.0, 22.01, False), (60.0, 18.01, True), (60.0, 17.99, False),
])
def test_loop_gain_just_inside_and_past_the_tolerance(low_db, decade_db, within):
    found = agree.gap(Model(2e6, 60.0), GAINED, (low_db, decade_db))
    assert found.within is within


def test_loop_gain_gap_is_model_less_probe():
    found = agree.gap(Model(2e6, 60.0), GAINED, (57.0, 21.5))
    assert (found.lg0_db, found.decade_db) == pytest.approx((-3.0, 1.5))


def test_model_gains_against_hand():
    # Two poles, 1 / (R_S C_S) and 1 / (R_out C_L), under the DC gain of the
    # two-pole set, with the crossing taken at 1 MHz
    v = loop.read_values(Path(__file__).parent / "cases" / "loop_two_pole.toml")
    r_out = v["R_L"] * (v["R_F1"] + v["R_F2"]) / (v["R_L"] + v["R_F1"] + v["R_F2"])
    lg0 = v["gm_i"] * v["R_i"] * v["gm_S"] * v["R_S"] * v["gm_P"] * r_out * 0.75
    f1, f2 = 1 / (2 * math.pi * v["R_S"] * v["C_S"]), 1 / (2 * math.pi * r_out * v["C_L"])

    def hand(f):
        return 20 * math.log10(lg0 / math.sqrt((1 + (f / f1) ** 2) * (1 + (f / f2) ** 2)))

    low, decade = agree.model_gains(v, "circuit", agree.Probe(pm_deg=90.0, ugf_hz=1e6))
    assert low == pytest.approx(hand(10.0), abs=1e-6)
    assert decade == pytest.approx(hand(1e5), abs=1e-6)


@pytest.mark.parametrize("argv, shown", [
    (["agree", "--report", "reports/agreement.md"], "kensize agree --report reports/agreement.md"),
    (["agree", "--loads", "1m", "--corners", "ss_cold"], "kensize agree --corners ss_cold --loads 1m"),
    (["agree", "--detuned", "none"], "kensize agree --detuned none"),
    (["agree"], "kensize agree"),
])
def test_report_names_the_command_that_made_it(argv, shown):
    arguments = cli.build_parser()[0].parse_args(argv)
    assert agree.invocation(arguments) == shown
    refused = {name: KensizeError("refused") for name in loop.MODELS}
    points = [agree.Point(1e-3, PROBE, refused, {"gm_i": 1e-5}, None)]
    designs = [agree.Design(agree.BASE, Path("netlist"), Path("design/ldo.toml"), "none")]
    text = agree.report_text(points, designs, ("2026-01-01", "abc1234"), agree.invocation(arguments))
    assert text.startswith(f"Generated by `{shown}`")
    assert "at commit abc1234" in text
    assert "`kensize:agreement:base_tt_1mA`" in text


@pytest.mark.parametrize("text, names", [
    ("none", []),
    ("rc2_x4", ["rc2_x4"]),
    ("rc2_x2,rc1_x4", ["rc2_x2", "rc1_x4"]),
    ("wide:rc2.length=3,rc1.length=2", ["wide"]),
])
def test_detuned_lists(text, names):
    assert [entry.name for entry in agree.detuned_list(text)] == names


@pytest.mark.parametrize("text", ["rc2_x4,rc2_x4", "base:rc2.length=2", "nothing", "rc2_x4,"])
def test_bad_detuned_lists_fail(text):
    with pytest.raises(KensizeError):
        agree.detuned_list(text)


@pytest.mark.parametrize("corners, loads, shared", [
    ("tt,tt", "10u", True),
    ("tt", "10u,10u", True),
    ("tt", "10u,10.000001u", True),
    ("tt", "10u,10.0001u", False),
    ("tt,ss_hot", "10u", False),
])
def test_points_that_share_a_run_folder_fail(tmp_path, capsys, monkeypatch, corners, loads, shared):
    def simulate(*arguments):
        raise KensizeError("simulated")

    monkeypatch.setattr(agree, "simulate", simulate)
    code = cli.main(["agree", "--corners", corners, "--loads", loads, "--detuned", "none",
                     "--runs", str(tmp_path / "runs")])
    said = capsys.readouterr().err
    assert code != 0
    assert ("run folder base/tt_10uA is also that of design base at tt, 10uA" in said) is shared
    assert ("simulated" in said) is not shared


# ----------------------------------------------------------------------------
# Regulator
# ----------------------------------------------------------------------------

def test_probe_on_the_regulator_at_one_load(tmp_path):
    found = agree.probe(spice.corner("tt"), 1e-3, runs=tmp_path)
    assert 0 < found.pm_deg < 180
    assert 1e4 < found.ugf_hz < 1e8
    assert loop.engineering(found.ugf_hz, "Hz")


# ----------------------------------------------------------------------------
# Old lumping of the pass device's C_gd
# ----------------------------------------------------------------------------

# The rc2_x4 design (RC2 four times as long) at tt and 10 mA. The elements
# were written by kensize oppoint on that design's netlist, and the probe's
# figures are those of the make agreement run that reports/agreement.md names.
RC2_X4 = Path(__file__).parent / "cases" / "agreement_rc2_x4_tt_10ma.toml"
RC2_X4_PROBE = agree.Probe(pm_deg=-8.2226, ugf_hz=18.6827e6, lg0_db=69.234, lg_decade_db=6.69055)


def test_pass_gate_drain_as_its_own_element_agrees_on_rc2_x4():
    elements = loop.read_values(RC2_X4)
    found = agree.gap(loop.evaluate(elements), RC2_X4_PROBE, agree.model_gains(elements, "circuit", RC2_X4_PROBE))
    assert found.within


def test_pass_gate_drain_lumped_into_cc2_misses_on_rc2_x4():
    # The earlier mapping put C_gd in series with RC2, inside C_C2
    elements = dict(loop.read_values(RC2_X4))
    elements["C_C2"] += elements["C_GD"]
    elements["C_GD"] = 0.0
    found = agree.gap(loop.evaluate(elements), RC2_X4_PROBE)
    assert abs(found.pm_deg) > agree.PM_TOLERANCE_DEG
    assert not found.within


# ----------------------------------------------------------------------------
# Detuned design off regulation
# ----------------------------------------------------------------------------

def test_detuned_design_off_regulation_fails_without_a_report(tmp_path, capsys):
    # Three times the top resistor asks 1.8 V of the output, which a 1.8 V supply can't give
    report = tmp_path / "agreement.md"
    code = cli.main(["agree", "--corners", "tt", "--loads", "10m", "--detuned", "high:rfb.top_length=3",
                     "--runs", str(tmp_path / "runs"), "--report", str(report)])
    said = capsys.readouterr()
    assert code != 0
    assert "design high at tt, 10mA" in said.err
    assert "not the regulating solution" in said.err
    assert not report.exists()
    assert "probe" not in said.out
