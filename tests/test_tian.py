# ============================================================================
# test_tian.py  Tests of the Tian against LC comparison
# ============================================================================

import importlib.util
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("tian", ROOT / "checks" / "tian.py")
tian = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tian)

POINT = {"iload": "10u", "vdd": "1.8"}


def read(name, bench):
    return tian.parse_point((CASES / name).read_text(), bench, "tt", POINT)


def figures(pm=76.2, ugf=0.0603, lg0=63.7):
    return {"pm_deg": pm, "ugf_mhz": ugf, "lg0_db": lg0}


def lc_figures(pm=76.2, ugf=0.0603, lg0=63.7):
    return {"lc_pm_deg": pm, "lc_ugf_mhz": ugf, "lc_lg0_db": lg0}


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_reads_both_benches():
    loop = read("tian_loop_10u.txt", "loop_tian")
    lc = read("tian_lc_10u.txt", "loop_lc")
    assert loop["pm_deg"] == 76.218
    assert loop["ugf_mhz"] == 0.060258
    assert loop["lg0_db"] == 63.657
    assert lc["lc_pm_deg"] == 76.219
    assert tian.compare(loop, lc) == []


def test_picks_the_point_among_others():
    assert read("tian_loop_two_points.txt", "loop_tian")["lg0_db"] == 63.657


def test_other_bench_is_not_read():
    with pytest.raises(tian.CheckError, match="no line"):
        read("tian_lc_10u.txt", "loop_tian")


@pytest.mark.parametrize("name, phrase", [
    ("tian_loop_other_point.txt", "no line"),
    ("tian_empty.txt", "no line"),
    ("tian_loop_twice.txt", "2 lines"),
    ("tian_loop_error.txt", "unreadable figure"),
])
def test_bad_loop_output_fails(name, phrase):
    with pytest.raises(tian.CheckError, match=phrase):
        read(name, "loop_tian")


@pytest.mark.parametrize("name, phrase", [
    ("tian_lc_garbled.txt", "not a number"),
    ("tian_lc_no_comma.txt", "not a number"),
    ("tian_lc_nan.txt", "lc_lg0_db is nan"),
])
def test_garbled_figure_fails(name, phrase):
    with pytest.raises(tian.CheckError, match=phrase):
        read(name, "loop_lc")


def test_missing_figure_fails():
    lc = read("tian_lc_missing.txt", "loop_lc")
    loop = read("tian_loop_10u.txt", "loop_tian")
    with pytest.raises(tian.CheckError, match="lc_lg0_db missing"):
        tian.compare(loop, lc)


@pytest.mark.parametrize("name", ["pm_deg", "ugf_mhz", "lg0_db"])
def test_missing_tian_figure_fails(name):
    loop = figures()
    del loop[name]
    with pytest.raises(tian.CheckError, match=f"{name} missing"):
        tian.compare(loop, lc_figures())


# ----------------------------------------------------------------------------
# Tolerances, each side of each limit and both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(76.0, 77.99), (76.0, 78.0)])
def test_phase_margin_within(low, high):
    assert tian.compare(figures(pm=low), lc_figures(pm=high)) == []
    assert tian.compare(figures(pm=high), lc_figures(pm=low)) == []


def test_phase_margin_just_past():
    for loop, lc in [(76.0, 78.01), (78.01, 76.0)]:
        problems = tian.compare(figures(pm=loop), lc_figures(pm=lc))
        assert len(problems) == 1 and problems[0].startswith("phase margin")


def test_unity_gain_within():
    for loop, lc in [(1.0, 1.0499), (1.0499, 1.0)]:
        assert tian.compare(figures(ugf=loop), lc_figures(ugf=lc)) == []


def test_unity_gain_just_past():
    for loop, lc in [(1.0, 1.0501), (1.0501, 1.0)]:
        problems = tian.compare(figures(ugf=loop), lc_figures(ugf=lc))
        assert len(problems) == 1 and problems[0].startswith("unity-gain frequency")


@pytest.mark.parametrize("loop, lc", [(0.0, 0.06), (0.06, 0.0), (-0.06, -0.06)])
def test_unity_gain_not_positive(loop, lc):
    problems = tian.compare(figures(ugf=loop), lc_figures(ugf=lc))
    assert len(problems) == 1 and "not both positive" in problems[0]


def test_low_frequency_gain_within():
    for loop, lc in [(63.0, 63.99), (63.99, 63.0)]:
        assert tian.compare(figures(lg0=loop), lc_figures(lg0=lc)) == []


def test_low_frequency_gain_just_past():
    for loop, lc in [(63.0, 64.01), (64.01, 63.0)]:
        problems = tian.compare(figures(lg0=loop), lc_figures(lg0=lc))
        assert len(problems) == 1 and problems[0].startswith("low-frequency gain")


def test_every_disagreement_is_listed():
    problems = tian.compare(figures(pm=70, ugf=0.05, lg0=60),
                            lc_figures(pm=76, ugf=0.06, lg0=63))
    assert len(problems) == 3


# ----------------------------------------------------------------------------
# Whole check on a stand-in for signoff
# ----------------------------------------------------------------------------

STAND_IN = """\
#!{python}
import os, sys
bench = sys.argv[3]
sys.stdout.write(open(os.environ["TIAN_CASE_" + bench.upper()]).read())
sys.exit(int(os.environ.get("TIAN_EXIT", "0")))
"""


def run_main(tmp_path, monkeypatch, loop, lc, exit_code=0):
    script = tmp_path / "signoff"
    script.write_text(STAND_IN.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("TIAN_CASE_LOOP_TIAN", str(CASES / loop))
    monkeypatch.setenv("TIAN_CASE_LOOP_LC", str(CASES / lc))
    monkeypatch.setenv("TIAN_EXIT", str(exit_code))
    return tian.main([])


def test_main_passes(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "tian_loop_10u.txt", "tian_lc_10u.txt") == 0
    assert "tian: PASS" in capsys.readouterr().out


def test_main_fails_on_failed_run(tmp_path, monkeypatch, capsys):
    code = run_main(tmp_path, monkeypatch, "tian_loop_10u.txt", "tian_lc_10u.txt", exit_code=1)
    assert code == 1
    assert "signoff sim exited with 1" in capsys.readouterr().out


@pytest.mark.parametrize("loop, lc", [
    ("tian_empty.txt", "tian_lc_10u.txt"),
    ("tian_loop_other_point.txt", "tian_lc_10u.txt"),
    ("tian_loop_10u.txt", "tian_lc_missing.txt"),
    ("tian_loop_10u.txt", "tian_lc_garbled.txt"),
])
def test_main_fails_on_bad_output(tmp_path, monkeypatch, capsys, loop, lc):
    assert run_main(tmp_path, monkeypatch, loop, lc) == 1
    output = capsys.readouterr().out
    assert "tian: FAIL" in output and "PASS" not in output


def test_main_fails_on_disagreement(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "tian_loop_swapped.txt", "tian_lc_10u.txt") == 1
    output = capsys.readouterr().out
    assert "Tian probe and LC break disagree" in output
    assert "low-frequency gain 69.974 dB against 63.657 dB" in output
