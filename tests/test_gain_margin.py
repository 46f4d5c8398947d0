# ============================================================================
# test_gain_margin.py  Tests of the gain margin of loop curves
# ============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("gain_margin", ROOT / "doc" / "attempts" / "gain_margin.py")
gain_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gain_margin)


def write(path, rows):
    path.write_text("".join(f" {f:.8e}  {m:.8e}  {f:.8e}  {p:.8e} \n" for f, m, p in rows))
    return path


def two_pole(f_unity=1e6, f_second=5e6, f_third=8e6, points=400):
    """|T| and phase of f_unity / jf over two real poles."""
    rows = []
    for k in range(points):
        f = 10 ** (4 + 4 * k / (points - 1))
        magnitude = f_unity / f / math.hypot(1, f / f_second) / math.hypot(1, f / f_third)
        phase = -90 - math.degrees(math.atan(f / f_second) + math.atan(f / f_third))
        rows.append((f, magnitude, phase))
    return rows


def test_margin_of_three_poles_by_hand(tmp_path):
    found = gain_margin.margin(gain_margin.read_curve(write(tmp_path / "t.dat", two_pole())))

    # phase -180 where atan(f/5M) + atan(f/8M) = 90 deg, f = sqrt(40) MHz
    f_180 = math.sqrt(5e6 * 8e6)
    hand = -20 * math.log10(1e6 / f_180 / math.hypot(1, f_180 / 5e6) / math.hypot(1, f_180 / 8e6))
    assert found.at_hz == pytest.approx(f_180, rel=0.01)
    assert found.gain_db == pytest.approx(hand, abs=0.05)
    assert found.crossings == 1


def test_peak_through_unity_counts_three_crossings(tmp_path):
    rows = [(f, m * (4.0 if 3e6 < f < 5e6 else 1.0), p) for f, m, p in two_pole(f_unity=2e6)]
    found = gain_margin.margin(gain_margin.read_curve(write(tmp_path / "t.dat", rows)))
    assert found.crossings == 3


@pytest.mark.parametrize("f_unity, positive", [(12.9e6, True), (13.1e6, False)])
def test_margin_just_inside_and_past_zero(tmp_path, f_unity, positive):
    found = gain_margin.margin(gain_margin.read_curve(write(tmp_path / "t.dat", two_pole(f_unity=f_unity))))
    assert (found.gain_db > 0) is positive


def test_phase_above_minus_180_gives_no_margin(tmp_path):
    rows = [(f, m, max(p, -170)) for f, m, p in two_pole()]
    found = gain_margin.margin(gain_margin.read_curve(write(tmp_path / "t.dat", rows)))
    assert found.gain_db is None and found.at_hz is None


def test_gain_never_below_unity_fails(tmp_path):
    rows = [(f, 10.0, p) for f, _, p in two_pole()]
    with pytest.raises(ValueError, match="never falls"):
        gain_margin.margin(gain_margin.read_curve(write(tmp_path / "t.dat", rows)))


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two points"),
    (" 1e4 2.0 1e4\n 1e5 1.0 1e5\n", "3 columns"),
    (" 1e4 2.0 1e4 -90\n 1e5 x 1e5 -90\n", "not a number"),
    (" 1e4 0.0 1e4 -90\n 1e5 1.0 1e5 -90\n", "must be positive"),
])
def test_garbled_curve_fails(tmp_path, text, message):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        gain_margin.read_curve(path)


def test_missing_file_fails_with_exit_code(tmp_path, capsys):
    assert gain_margin.main([str(tmp_path / "none.dat")]) == 1
    assert "gain_margin:" in capsys.readouterr().err
