# ============================================================================
# test_psrr.py  Datasheet table of the PSRR curves
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from kensize import KensizeError, psrr

# Two run folders of signoff sim at tt: tt_iload_10m from the default sweep and
# tt_iload_10m_vdd_1.7 from --at vdd=1.7, which the table cannot place.
CASES = Path(__file__).resolve().parent / "cases" / "psrr_runs"


def write_curve(folder, name, rejection):
    """A curve from 10 Hz to 1 GHz, 20 points a decade, rejection(frequency) in dB."""
    run = folder / name
    run.mkdir(parents=True)
    frequencies = [10 ** (1 + index / 20) for index in range(8 * 20 + 1)]
    run.joinpath(psrr.CURVE).write_text("".join(f" {frequency:.10e}  {rejection(frequency):.10e} \n"
                                                for frequency in frequencies))
    return run / psrr.CURVE


def falling(dc_db, corner_hz):
    """A single-pole rejection: dc_db below corner_hz, falling 20 dB a decade above it."""
    return lambda frequency: dc_db - 10 * math.log10(1 + (frequency / corner_hz) ** 2)


def test_table_at_the_decades(tmp_path):
    # dc 40 dB with a corner at 10 kHz: 40 - 10 log10(1 + 100^2) = -0.0004 dB at 1 MHz, 20.0 dB at 100 kHz
    write_curve(tmp_path, "tt_iload_10m", falling(40, 1e4))
    curves = psrr.read_runs(tmp_path)
    points = curves[("tt", "10m")]
    assert psrr.at(points, 1e6) == pytest.approx(40 - 10 * math.log10(1 + 1e4), abs=1e-3)
    assert psrr.at(points, 1e6) == pytest.approx(0.0, abs=1e-3)
    assert psrr.at(points, 1e5) == pytest.approx(19.96, abs=0.01)
    text = psrr.report(curves)
    assert "| tt | 10mA | 40.0 | 40.0 | 40.0 | 37.0 | 20.0 | -0.0 |" in text


def test_between_points_in_log_frequency(tmp_path):
    # 20 dB at 10 Hz falling 1 dB a point: half a point past 10 Hz is 19.5 dB
    write_curve(tmp_path, "tt_iload_10u", lambda frequency: 20 - 20 * math.log10(frequency / 10))
    points = psrr.read_runs(tmp_path)[("tt", "10u")]
    assert psrr.at(points, 10 ** 1.025) == pytest.approx(19.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(30, 20), (20, 30)])
def test_worst_run_in_both_orders(tmp_path, first, second):
    write_curve(tmp_path, "ss_cold_iload_10m", lambda frequency: first)
    write_curve(tmp_path, "ff_hot_iload_10m", lambda frequency: second)
    curves = psrr.read_runs(tmp_path)
    assert psrr.worst(curves) == (("ss_cold", "10m") if first < second else ("ff_hot", "10m"))
    assert f"The least PSRR at 1 MHz is 20.0 dB" in psrr.report(curves)


def test_runs_in_corner_and_load_order(tmp_path):
    for name in ("ff_hot_iload_10u", "tt_iload_10m", "tt_iload_10u", "ss_hot_iload_10m"):
        write_curve(tmp_path, name, lambda frequency: 30)
    assert list(psrr.read_runs(tmp_path)) == [("tt", "10u"), ("tt", "10m"), ("ss_hot", "10m"), ("ff_hot", "10u")]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(KensizeError, match="no run folders"):
        psrr.read_runs(tmp_path / "none")


def test_missing_curve_fails(tmp_path):
    (tmp_path / "tt_iload_10m").mkdir()
    with pytest.raises(KensizeError, match="cannot read"):
        psrr.read_runs(tmp_path)


@pytest.mark.parametrize("line, message", [
    (" 1.0e6  nan \n", "not finite"),
    (" 1.0e6 \n", "expected a frequency and a rejection"),
    (" 1.0e6  twenty \n", "expected a frequency and a rejection"),
    (" 1.0e6  20  3 \n", "expected a frequency and a rejection"),
])
def test_garbled_curve_fails(tmp_path, line, message):
    path = write_curve(tmp_path, "tt_iload_10m", lambda frequency: 30)
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = line
    path.write_text("".join(lines))
    with pytest.raises(KensizeError, match=message):
        psrr.read_runs(tmp_path)


def test_short_curve_fails(tmp_path):
    path = write_curve(tmp_path, "tt_iload_10m", lambda frequency: 30)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(KensizeError, match="does not span"):
        psrr.read_runs(tmp_path)


def test_unknown_corner_fails(tmp_path):
    write_curve(tmp_path, "sf_hot_iload_10m", lambda frequency: 30)
    with pytest.raises(KensizeError, match="unknown corner sf_hot"):
        psrr.read_runs(tmp_path)


def test_run_at_another_supply_fails():
    with pytest.raises(KensizeError, match="tt_iload_10m_vdd_1.7: run folder name is not CORNER_iload_LOAD"):
        psrr.read_runs(CASES)


def test_case_reads_without_the_other_supply(tmp_path):
    shutil.copytree(CASES / "tt_iload_10m", tmp_path / "tt_iload_10m")
    curves = psrr.read_runs(tmp_path)
    assert list(curves) == [("tt", "10m")]
    assert psrr.at(curves[("tt", "10m")], 1e6) == pytest.approx(9.6106, abs=1e-4)


@pytest.mark.parametrize("name", ["tt_iload_10mA", "tt_iload_10m_sample_1", "tt_iload_", "TT_iload_10m", "tt_10m"])
def test_unparsed_run_folder_fails(tmp_path, name):
    write_curve(tmp_path, "tt_iload_10m", lambda frequency: 30)
    write_curve(tmp_path, name, lambda frequency: 30)
    with pytest.raises(KensizeError, match=f"{name}: run folder name is not CORNER_iload_LOAD"):
        psrr.read_runs(tmp_path)


def test_stray_file_fails(tmp_path):
    write_curve(tmp_path, "tt_iload_10m", lambda frequency: 30)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(KensizeError, match="values.csv: not a run folder"):
        psrr.read_runs(tmp_path)


def test_report_is_written_whole(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_curve(runs, "tt_iload_10m", lambda frequency: 30)
    report = tmp_path / "psrr.md"
    report.write_text("earlier report\n")
    with pytest.raises(KensizeError):
        psrr.command(type("Arguments", (), {"runs": tmp_path / "none", "report": report, "plot": None})())
    assert report.read_text() == "earlier report\n"
    psrr.command(type("Arguments", (), {"runs": runs, "report": report, "plot": None})())
    assert "| tt | 10mA | 30.0 |" in report.read_text()
