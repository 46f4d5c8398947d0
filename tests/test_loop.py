# ============================================================================
# test_loop.py  Tests of the loop model and the loop command
# ============================================================================

import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp
from scipy.optimize import minimize_scalar

from kensize import KensizeError, cli, loop

CASES     = Path(__file__).resolve().parent / "cases"
TWO_POLE  = CASES / "loop_two_pole.toml"
LDO_10MA  = CASES / "loop_ldo_10ma.toml"
GARBLED   = CASES / "loop_garbled.toml"
TWO_PI    = 2 * math.pi

with open(TWO_POLE, "rb") as handle:
    TWO_POLE_VALUES = tomllib.load(handle)

# Distinct mantissas, so a swapped pair of symbols changes every formula
DISTINCT = {
    "gm_i": 1.1e-4, "gm_S": 2.3e-5, "gm_P": 3.7e-2,
    "R_i":  4.1e5,  "R_S":  5.3e5,  "R_L":  670.0,
    "R_F1": 1.9e5,  "R_F2": 2.9e5,
    "C_i":  1.3e-13, "C_S": 6.1e-12, "C_L": 8.7e-11,
    "C_C1": 1.7e-12, "C_C2": 3.1e-12,
    "R_C1": 2.3e5,  "R_C2": 1.1e4,
}


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def parallel(a, b):
    return a * b / (a + b)


def hand_figures(v):
    """Equations (2) to (8) in rad/s, written out again from the paper."""
    r_out = parallel(v["R_L"], v["R_F1"] + v["R_F2"])
    return {
        "LG0": v["gm_i"] * v["gm_S"] * v["gm_P"] * v["R_i"] * v["R_S"] * r_out
               * v["R_F2"] / (v["R_F1"] + v["R_F2"]),
        "z1":  1 / (v["R_C1"] * v["C_C1"]),
        "z2":  1 / ((v["R_C2"] - 1 / v["gm_P"]) * v["C_C2"]),
        "p1":  1 / (v["R_S"] * (v["C_S"] + v["C_C2"] * (1 + v["gm_P"] * r_out))),
        "p2":  1 / (parallel(r_out, v["R_S"]) * (v["C_S"] + v["C_L"])),
        "p3":  1 / (v["R_i"] * v["C_i"]),
        "p4":  1 / ((v["C_S"] + v["C_C2"]) * parallel(v["R_C1"], v["R_S"])),
    }


def two_pole_crossing(a0, w1, w2, z=math.inf):
    """UGF in Hz and PM in degrees of A0 (1 + s/z) / ((1 + s/w1) (1 + s/w2)).

    With x = w^2, |T| = 1 reads
    x^2 + x (w1^2 + w2^2 - A0^2 w1^2 w2^2 / z^2) + w1^2 w2^2 (1 - A0^2) = 0,
    and the phase is atan(w/z) - atan(w/w1) - atan(w/w2), so the sign of z
    leaves the UGF alone and moves the PM.
    """
    b = w1 ** 2 + w2 ** 2 - a0 ** 2 * w1 ** 2 * w2 ** 2 / z ** 2
    c = w1 ** 2 * w2 ** 2 * (1 - a0 ** 2)
    w = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    phase = math.atan(w / z) - math.atan(w / w1) - math.atan(w / w2)
    return w / TWO_PI, 180 + math.degrees(phase)


def polynomial_crossings(lg0, zeros_hz, poles_hz):
    """Every f where |T| = 1, from the polynomial in x = (f / 1 MHz)^2."""
    scale = 1e6
    left = np.polynomial.Polynomial([lg0 ** 2])
    for zero in zeros_hz:
        if math.isfinite(zero):
            left *= np.polynomial.Polynomial([1, (scale / zero) ** 2])
    right = np.polynomial.Polynomial([1])
    for pole in poles_hz:
        if math.isfinite(pole):
            right *= np.polynomial.Polynomial([1, (scale / pole) ** 2])
    difference = right - left
    derivative = difference.deriv()
    found = []
    for root in difference.roots():
        if abs(root.imag) > 1e-9 * abs(root) or root.real <= 0:
            continue
        x = root.real
        for _ in range(5):
            x -= difference(x) / derivative(x)
        found.append(scale * math.sqrt(x))
    return sorted(found)


def values_for(lg0, z1, z2, p1, p2, p3, p4, miller_share=0.5):
    """Part values that put LG0 and the zeros and poles (Hz) where asked.

    miller_share is the part of the p1 time constant taken by CC2. Note that
    p4 can come no closer to p1 than the equations allow, so a p4 near p1
    needs a small share.
    """
    gm_P, R_L, R_F1, R_F2, R_i, R_S, gm_S = 1e-2, 1e3, 1e5, 3e5, 1e6, 1e9, 1e-5
    r_out = parallel(R_L, R_F1 + R_F2)
    tau = {name: 0.0 if math.isinf(f) else 1 / (TWO_PI * f)
           for name, f in dict(z1=z1, z2=z2, p1=p1, p2=p2, p3=p3, p4=p4).items()}

    gm_i = lg0 / (gm_S * gm_P * R_i * R_S * r_out * R_F2 / (R_F1 + R_F2))
    C_i = tau["p3"] / R_i
    miller = 1 + gm_P * r_out
    C_C2 = miller_share * tau["p1"] / (R_S * miller)
    R_C2 = tau["z2"] / C_C2 + 1 / gm_P
    C_S = tau["p1"] / R_S - C_C2 * miller
    C_L = tau["p2"] / parallel(r_out, R_S) - C_S
    if math.isinf(p4):
        assert math.isinf(z1)
        R_C1, C_C1 = 0.0, 1e-12
    else:
        split = tau["p4"] / (C_S + C_C2)
        R_C1 = split * R_S / (R_S - split)
        C_C1 = tau["z1"] / R_C1
    values = dict(gm_i=gm_i, gm_S=gm_S, gm_P=gm_P, R_i=R_i, R_S=R_S, R_L=R_L,
                  R_F1=R_F1, R_F2=R_F2, C_i=C_i, C_S=C_S, C_L=C_L, C_C1=C_C1,
                  C_C2=C_C2, R_C1=R_C1, R_C2=R_C2)
    assert all(value >= 0 for value in values.values()), values
    return values


def two_pole_hand():
    v = TWO_POLE_VALUES
    r_out = parallel(v["R_L"], v["R_F1"] + v["R_F2"])
    a0 = v["gm_i"] * v["R_i"] * v["gm_S"] * v["R_S"] * v["gm_P"] * r_out * 0.75
    w1 = 1 / (v["R_S"] * v["C_S"])
    w2 = 1 / (parallel(r_out, v["R_S"]) * (v["C_S"] + v["C_L"]))
    return a0, w1, w2


# ----------------------------------------------------------------------------
# Symbols and equations
# ----------------------------------------------------------------------------

def test_symbol_names():
    assert loop.NAMES == ("gm_i", "gm_S", "gm_P", "R_i", "R_S", "R_L", "R_F1", "R_F2",
                          "C_i", "C_S", "C_L", "C_C1", "C_C2", "R_C1", "R_C2")
    assert {symbol.name for symbol in loop.T.free_symbols} == {*loop.NAMES, "s"}
    assert all(symbol.is_positive for symbol in loop.SYMBOLS if symbol.name != "R_C2")
    assert loop.R_C2.is_nonnegative


@pytest.mark.parametrize("name", ["LG0", "z1", "z2", "p1", "p2", "p3", "p4"])
def test_equation_against_hand(name):
    expression = getattr(loop, name)
    substituted = {symbol: DISTINCT[symbol.name] for symbol in loop.SYMBOLS}
    assert float(expression.subs(substituted)) == pytest.approx(hand_figures(DISTINCT)[name], rel=1e-12)


def test_loop_gain_against_hand():
    hand = hand_figures(DISTINCT)
    s = 1j * TWO_PI * 1.3e6
    expected = (hand["LG0"] * (1 + s / hand["z1"]) * (1 + s / hand["z2"])
                / ((1 + s / hand["p1"]) * (1 + s / hand["p2"]) * (1 + s / hand["p3"]) * (1 + s / hand["p4"])))
    substituted = {symbol: DISTINCT[symbol.name] for symbol in loop.SYMBOLS}
    substituted[loop.s] = s
    assert complex(loop.T.subs(substituted)) == pytest.approx(expected, rel=1e-12)


def test_numeric_figures_against_hand():
    hand = hand_figures(DISTINCT)
    result = loop.evaluate(DISTINCT)
    assert result.lg0 == pytest.approx(hand["LG0"], rel=1e-12)
    assert result.lg0_db == pytest.approx(20 * math.log10(hand["LG0"]), rel=1e-12)
    for name in ("z1", "z2"):
        assert result.zeros_hz[name] == pytest.approx(hand[name] / TWO_PI, rel=1e-12)
    for name in ("p1", "p2", "p3", "p4"):
        assert result.poles_hz[name] == pytest.approx(hand[name] / TWO_PI, rel=1e-12)


def test_z2_keeps_its_sign():
    assert not loop.T.has(sp.Abs)
    below = {loop.R_C2: 5.0, loop.gm_P: 0.1, loop.C_C2: 1e-12}
    above = {loop.R_C2: 15.0, loop.gm_P: 0.1, loop.C_C2: 1e-12}
    assert float(loop.z2.subs(below)) == pytest.approx(-2e11)
    assert float(loop.z2.subs(above)) == pytest.approx(2e11)


def test_two_pole_limit_is_exact():
    limit = loop.T.subs({loop.C_i: 0, loop.R_C1: 0, loop.C_C2: 0})
    r_out = loop.parallel(loop.R_L, loop.R_F1 + loop.R_F2)
    expected = loop.LG0 / ((1 + loop.s * loop.R_S * loop.C_S)
                           * (1 + loop.s * loop.parallel(r_out, loop.R_S) * (loop.C_S + loop.C_L)))
    assert sp.simplify(limit - expected) == 0


# ----------------------------------------------------------------------------
# UGF and PM against closed forms
# ----------------------------------------------------------------------------

def test_two_pole_ugf_and_pm():
    a0, w1, w2 = two_pole_hand()
    ugf_hz, pm_deg = two_pole_crossing(a0, w1, w2)
    result = loop.evaluate(loop.read_values(TWO_POLE))

    assert result.status == "ok"
    assert result.lg0 == pytest.approx(a0, rel=1e-12)
    assert result.poles_hz["p1"] == pytest.approx(w1 / TWO_PI, rel=1e-12)
    assert result.poles_hz["p2"] == pytest.approx(w2 / TWO_PI, rel=1e-12)
    assert all(math.isinf(f) for f in (result.zeros_hz["z1"], result.zeros_hz["z2"],
                                       result.poles_hz["p3"], result.poles_hz["p4"]))
    assert result.require_ugf_hz() == pytest.approx(ugf_hz, rel=1e-6)
    assert result.require_pm_deg() == pytest.approx(pm_deg, abs=1e-3)
    assert result.crossings[0].direction == "down"


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("term", ["a0", "w1", "w2"])
def test_two_pole_tolerance_catches_factor_of_two(term, factor):
    a0, w1, w2 = two_pole_hand()
    ugf_hz, pm_deg = two_pole_crossing(a0, w1, w2)
    wrong = dict(a0=a0, w1=w1, w2=w2)
    wrong[term] *= factor
    wrong_ugf_hz, wrong_pm_deg = two_pole_crossing(**wrong)
    assert abs(wrong_ugf_hz / ugf_hz - 1) > 1e-3 or abs(wrong_pm_deg - pm_deg) > 0.1


ZERO_CASE = dict(TWO_POLE_VALUES, gm_S=1e-4, gm_P=1e-3, C_S=1e-12, C_C2=10e-12, C_L=4e-12)


def zero_case(r_c2):
    values = dict(ZERO_CASE, R_C2=r_c2)
    at_infinity = r_c2 == 1 / values["gm_P"]
    hand = hand_figures(dict(values, R_C1=1.0, C_C1=1.0, C_i=1.0, R_C2=0.0 if at_infinity else r_c2))
    z2 = math.inf if at_infinity else hand["z2"]
    return values, two_pole_crossing(hand["LG0"], hand["p1"], hand["p2"], z2), z2


@pytest.mark.parametrize("r_c2, side", [(0.0, "right"), (2000.0, "left"), (1000.0, "none")])
def test_zero_sign_moves_pm(r_c2, side):
    values, (ugf_hz, pm_deg), z2 = zero_case(r_c2)
    result = loop.evaluate(values)

    assert result.zeros_hz["z2"] == pytest.approx(z2 / TWO_PI, rel=1e-12)
    assert (result.zeros_hz["z2"] < 0) == (side == "right")
    assert result.require_ugf_hz() == pytest.approx(ugf_hz, rel=1e-6)
    assert result.require_pm_deg() == pytest.approx(pm_deg, abs=1e-3)


def test_right_half_plane_zero_lowers_phase():
    # RC2 of 0 and 2/gm_P put z2 at the same distance on either side
    results = {r_c2: loop.evaluate(zero_case(r_c2)[0]) for r_c2 in (0.0, 1000.0, 2000.0)}
    pm = {r_c2: result.require_pm_deg() for r_c2, result in results.items()}

    assert results[0.0].zeros_hz["z2"] == pytest.approx(-results[2000.0].zeros_hz["z2"], rel=1e-12)
    assert results[0.0].ugf_hz == pytest.approx(results[2000.0].ugf_hz, rel=1e-9)
    assert pm[0.0] < pm[1000.0] - 10
    assert pm[2000.0] > pm[1000.0] + 10


def test_unwrap_starts_below_the_range():
    # Three poles at 0.1 Hz give about -270 degrees at the 1 Hz lower bound
    a0 = 1e9
    values = values_for(a0, math.inf, math.inf, 0.1, 0.1, 0.1, math.inf)
    ugf_hz = 0.1 * math.sqrt(a0 ** (2 / 3) - 1)
    result = loop.evaluate(values)
    assert result.require_ugf_hz() == pytest.approx(ugf_hz, rel=1e-6)
    assert result.require_pm_deg() == pytest.approx(180 - 3 * math.degrees(math.atan(ugf_hz / 0.1)), abs=1e-3)


def test_ldo_example_against_polynomial():
    result = loop.evaluate(loop.read_values(LDO_10MA))
    expected = polynomial_crossings(result.lg0, result.zeros_hz.values(), result.poles_hz.values())
    assert len(expected) == 1
    assert result.require_ugf_hz() == pytest.approx(expected[0], rel=1e-6)


# ----------------------------------------------------------------------------
# Search range and crossing count
# ----------------------------------------------------------------------------

def two_pole_ugf():
    return two_pole_crossing(*two_pole_hand())[0]


@pytest.mark.parametrize("bound, ratio, status", [
    ("f_high_hz", 0.99, "ok"),
    ("f_high_hz", 1.01, "none"),
    ("f_low_hz",  1.01, "ok"),
    ("f_low_hz",  0.99, "none"),
])
def test_crossing_at_the_search_bounds(bound, ratio, status):
    # The UGF sits at ratio times the bound
    result = loop.evaluate(TWO_POLE_VALUES, **{bound: two_pole_ugf() / ratio})
    assert result.status == status
    if status == "ok":
        assert result.ugf_hz == pytest.approx(two_pole_ugf(), rel=1e-6)
    else:
        assert result.ugf_hz is None and result.pm_deg is None and result.crossings == ()


@pytest.mark.parametrize("scale, status", [(0.99, "none"), (1.01, "ok")])
def test_gain_near_one(scale, status):
    a0, w1, w2 = two_pole_hand()
    values = dict(TWO_POLE_VALUES, gm_i=TWO_POLE_VALUES["gm_i"] * scale / a0)
    result = loop.evaluate(values)
    assert result.lg0 == pytest.approx(scale, rel=1e-12)
    assert result.status == status
    if status == "ok":
        assert result.ugf_hz == pytest.approx(two_pole_crossing(scale, w1, w2)[0], rel=1e-6)


def test_no_crossing_refuses_a_number():
    result = loop.evaluate(dict(TWO_POLE_VALUES, gm_i=TWO_POLE_VALUES["gm_i"] / 1000))
    assert result.status == "none"
    with pytest.raises(KensizeError, match=r"no phase margin: \|T\| does not cross 1 between 1 Hz and 10 GHz"):
        result.require_pm_deg()
    with pytest.raises(KensizeError, match=r"no unity-gain frequency: \|T\| does not cross 1"):
        result.require_ugf_hz()


UP_THEN_DOWN   = dict(lg0=0.5, z1=100.0, z2=100.0, p1=1e4, p2=1e5, p3=1e6, p4=1e7)
DOWN_THEN_UP_A = dict(lg0=100.0, z1=1e6, z2=2e6, p1=1e3, p2=1e8, p3=2e8, p4=3e8)
DOWN_THEN_UP_B = dict(DOWN_THEN_UP_A, z1=2e6, z2=1e6)


@pytest.mark.parametrize("case, f_high_hz, directions", [
    (UP_THEN_DOWN,   1e10, ["up", "down"]),
    (DOWN_THEN_UP_A, 5e7,  ["down", "up"]),
    (DOWN_THEN_UP_B, 5e7,  ["down", "up"]),
    (DOWN_THEN_UP_A, 1e10, ["down", "up", "down"]),
])
def test_multiple_crossings(case, f_high_hz, directions):
    result = loop.evaluate(values_for(**case), f_high_hz=f_high_hz)
    zeros, poles = [case["z1"], case["z2"]], [case[name] for name in ("p1", "p2", "p3", "p4")]
    expected = [f for f in polynomial_crossings(case["lg0"], zeros, poles) if f <= f_high_hz]

    assert result.status == "multiple"
    assert [crossing.direction for crossing in result.crossings] == directions
    assert [crossing.frequency_hz for crossing in result.crossings] == pytest.approx(expected, rel=1e-6)
    assert result.ugf_hz is None and result.pm_deg is None
    with pytest.raises(KensizeError, match=rf"no phase margin: \|T\| crosses 1 {len(directions)} times"):
        result.require_pm_deg()


def test_multiple_crossing_phases():
    # Each crossing phase against the sum of arctangents
    case = UP_THEN_DOWN
    result = loop.evaluate(values_for(**case))
    for crossing in result.crossings:
        f = crossing.frequency_hz
        phase = (2 * math.atan(f / case["z1"])
                 - sum(math.atan(f / case[name]) for name in ("p1", "p2", "p3", "p4")))
        assert crossing.phase_deg == pytest.approx(math.degrees(phase), abs=1e-3)


def narrow_hump():
    # Slope +2 turns to -2 near 10 kHz, and LG0 lifts the peak 1e-9 above 1
    case = dict(lg0=1.0, z1=100.0, z2=100.0, p1=1e4, p2=1e4, p3=1e4, p4=2e4)

    def shape(exponent):
        f = 10 ** exponent
        gain = (1 + 1j * f / 100) ** 2 / ((1 + 1j * f / 1e4) ** 3 * (1 + 1j * f / 2e4))
        return -math.log(abs(gain))

    peak = minimize_scalar(shape, bounds=(3, 5), method="bounded", options=dict(xatol=1e-10))
    case["lg0"] = (1 + 1e-9) * math.exp(peak.fun)
    return values_for(**case, miller_share=0.01), 10 ** peak.x


def test_narrow_hump_on_a_fine_grid():
    values, peak_hz = narrow_hump()
    result = loop.evaluate(values, f_low_hz=peak_hz / 1.01, f_high_hz=peak_hz * 1.01, points_per_decade=10 ** 6)
    assert result.status == "multiple"
    assert [crossing.direction for crossing in result.crossings] == ["up", "down"]


@pytest.mark.xfail(strict=True, reason="two crossings inside one grid step are missed, so a "
                                       "hump that barely clears |T| = 1 reads as no crossing")
def test_narrow_hump_on_the_default_grid():
    values, peak_hz = narrow_hump()
    assert loop.evaluate(values).status == "multiple"


# ----------------------------------------------------------------------------
# Refused values
# ----------------------------------------------------------------------------

def test_negative_gain_has_no_phase():
    values = dict(TWO_POLE_VALUES, gm_P=-TWO_POLE_VALUES["gm_P"])
    with pytest.raises(KensizeError, match="LG0 is negative"):
        loop.evaluate(values)


def test_right_half_plane_pole_is_refused():
    values = dict(ZERO_CASE, gm_P=-ZERO_CASE["gm_P"], gm_S=-ZERO_CASE["gm_S"])
    with pytest.raises(KensizeError, match="p1 lies in the right half plane"):
        loop.evaluate(values)


@pytest.mark.parametrize("name, value, accepted", [
    ("R_L",  -1e-12, False),
    ("R_L",  0.0,    True),
    ("C_C2", -1e-18, False),
    ("gm_S", 0.0,    False),
    ("R_S",  math.inf, False),
    ("R_S",  math.nan, False),
    ("R_S",  True,   False),
    ("R_S",  "1e6",  False),
])
def test_value_limits(name, value, accepted):
    values = dict(TWO_POLE_VALUES, **{name: value})
    if accepted:
        loop.evaluate(values)
    else:
        with pytest.raises(KensizeError, match=name):
            loop.evaluate(values)


def test_undefined_divider_is_refused():
    with pytest.raises(KensizeError, match="undefined"):
        loop.evaluate(dict(TWO_POLE_VALUES, R_L=0.0, R_F1=0.0, R_F2=0.0))


@pytest.mark.parametrize("options, accepted", [
    (dict(f_low_hz=0.0), False),
    (dict(f_low_hz=1e3, f_high_hz=1e3), False),
    (dict(f_low_hz=1e3, f_high_hz=1e3 * (1 + 1e-9)), True),
    (dict(points_per_decade=19), False),
    (dict(points_per_decade=20), True),
])
def test_search_limits(options, accepted):
    if accepted:
        loop.evaluate(TWO_POLE_VALUES, **options)
    else:
        with pytest.raises(KensizeError, match="search"):
            loop.evaluate(TWO_POLE_VALUES, **options)


def test_coarsest_grid_agrees():
    result = loop.evaluate(TWO_POLE_VALUES, points_per_decade=loop.MIN_POINTS_PER_DECADE)
    assert result.require_ugf_hz() == pytest.approx(two_pole_ugf(), rel=1e-6)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run_command(capsys, *arguments):
    code = cli.main(["loop", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure(output, label):
    line = next(line for line in output.splitlines() if line.startswith(label + " "))
    return line.split(None, 1)[1]


@pytest.mark.parametrize("path", [TWO_POLE, LDO_10MA])
def test_command_on_examples(capsys, path):
    result = loop.evaluate(loop.read_values(path))
    code, out, err = run_command(capsys, path)
    assert code == 0, err
    assert figure(out, "UGF") == loop.engineering(result.ugf_hz, "Hz")
    assert figure(out, "PM") == f"{result.pm_deg:.2f} deg"
    assert figure(out, "LG0").startswith(f"{result.lg0:.6g} V/V")
    assert figure(out, "p1") == loop.engineering(result.poles_hz["p1"], "Hz")


def test_command_marks_right_half_plane_zero(capsys, tmp_path):
    path = tmp_path / "rhp.toml"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in zero_case(0.0)[0].items()))
    code, out, err = run_command(capsys, path)
    assert code == 0, err
    assert figure(out, "z2").endswith("right half plane")


def test_command_without_crossing(capsys):
    code, out, err = run_command(capsys, TWO_POLE, "--f-high", "1e5")
    assert code == 1
    assert figure(out, "UGF").startswith("none, |T| does not cross 1 between 1 Hz and 100 kHz")
    assert err.startswith("kensize: error: no unity-gain frequency")


def test_command_with_multiple_crossings(capsys, tmp_path):
    path = tmp_path / "multiple.toml"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values_for(**UP_THEN_DOWN).items()))
    code, out, err = run_command(capsys, path)
    assert code == 1
    assert figure(out, "UGF").startswith("multiple, |T| crosses 1 2 times")
    assert out.count("crossing") == 2
    assert "crosses 1 2 times" in err


def test_command_missing_file(capsys, tmp_path):
    code, out, err = run_command(capsys, tmp_path / "absent.toml")
    assert code == 1
    assert err.startswith("kensize: error: cannot read ") and "absent.toml" in err


def test_command_garbled_file(capsys):
    code, out, err = run_command(capsys, GARBLED)
    assert code == 1
    assert "is not valid TOML" in err and "line 6" in err


def edited_two_pole(tmp_path, drop=None, add=""):
    lines = [line for line in TWO_POLE.read_text().splitlines(keepends=True)
             if drop is None or not line.startswith(drop + " ")]
    path = tmp_path / "edited.toml"
    path.write_text("".join(lines) + add)
    return path


def test_command_missing_symbol(capsys, tmp_path):
    code, out, err = run_command(capsys, edited_two_pole(tmp_path, drop="C_L"))
    assert code == 1
    assert "missing symbol C_L" in err


def test_command_unknown_symbol(capsys, tmp_path):
    code, out, err = run_command(capsys, edited_two_pole(tmp_path, add="g_mL = 1.0e-2\n"))
    assert code == 1
    assert "unknown symbol g_mL" in err


def test_command_non_number(capsys, tmp_path):
    path = edited_two_pole(tmp_path, drop="R_L", add='R_L = "1.5k"\n')
    code, out, err = run_command(capsys, path)
    assert code == 1
    assert "R_L must be a finite number, not '1.5k'" in err


def test_entry_point():
    result = subprocess.run([sys.executable, "-m", "kensize", "loop", str(TWO_POLE)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "PM " in result.stdout
