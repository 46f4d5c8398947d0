# ============================================================================
# test_loop.py  Tests of the printed loop model and the crossing search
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
SKY130_10UA = CASES / "loop_sky130_10ua.toml"
TWO_PI    = 2 * math.pi

with open(TWO_POLE, "rb") as handle:
    TWO_POLE_VALUES = tomllib.load(handle)

# Node A of the mirror, which the printed model does not use
MIRROR = {"gm_A": 7.9e-5, "C_A": 2.1e-13}

# Distinct mantissas, so a swapped pair of symbols changes every formula
DISTINCT = {
    "gm_i": 1.1e-4, "gm_S": 2.3e-5, "gm_P": 3.7e-2,
    "R_i":  4.1e5,  "R_S":  5.3e5,  "R_L":  670.0,
    "R_F1": 1.9e5,  "R_F2": 2.9e5,
    "C_i":  1.3e-13, "C_S": 6.1e-12, "C_L": 8.7e-11,
    "C_C1": 1.7e-12, "C_C2": 3.1e-12,
    "R_C1": 2.3e5,  "R_C2": 1.1e4,
    **MIRROR,
}


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def evaluate_printed(values, **options):
    return loop.evaluate(values, "printed", **options)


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
                  C_C2=C_C2, R_C1=R_C1, R_C2=R_C2, **MIRROR)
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
                          "C_i", "C_S", "C_L", "C_C1", "C_C2", "R_C1", "R_C2", "gm_A", "C_A",
                          "C_GD", "C_X1", "C_X2", "C_F", "k_M", "gm_SA", "C_SA", "tau_S", "tau_Z", "gm_T", "tau_T", "d_T", "d_i")
    assert {symbol.name for symbol in loop.T_PRINTED.free_symbols} == {*loop.PRINTED_NAMES, "s"}
    assert all(symbol.is_positive for symbol in loop.SYMBOLS if symbol.name not in ("R_C2", *loop.DEFAULTS))
    assert all(symbol.is_nonnegative for symbol in loop.SYMBOLS if symbol.name not in loop.SPLITS)
    assert loop.d_i.is_real and loop.d_T.is_real


@pytest.mark.parametrize("name", ["LG0", "z1", "z2", "p1", "p2", "p3", "p4"])
def test_equation_against_hand(name):
    expression = {"LG0": loop.LG0, **loop.PRINTED_ZEROS, **loop.PRINTED_POLES}[name]
    substituted = {symbol: {**loop.DEFAULTS, **DISTINCT}[symbol.name] for symbol in loop.SYMBOLS}
    assert float(expression.subs(substituted)) == pytest.approx(hand_figures(DISTINCT)[name], rel=1e-12)


def test_loop_gain_against_hand():
    hand = hand_figures(DISTINCT)
    s = 1j * TWO_PI * 1.3e6
    expected = (hand["LG0"] * (1 + s / hand["z1"]) * (1 + s / hand["z2"])
                / ((1 + s / hand["p1"]) * (1 + s / hand["p2"]) * (1 + s / hand["p3"]) * (1 + s / hand["p4"])))
    substituted = {symbol: {**loop.DEFAULTS, **DISTINCT}[symbol.name] for symbol in loop.SYMBOLS}
    substituted[loop.s] = s
    assert complex(loop.T_PRINTED.subs(substituted)) == pytest.approx(expected, rel=1e-12)


def test_numeric_figures_against_hand():
    hand = hand_figures(DISTINCT)
    result = evaluate_printed(DISTINCT)
    assert result.lg0 == pytest.approx(hand["LG0"], rel=1e-12)
    assert result.lg0_db == pytest.approx(20 * math.log10(hand["LG0"]), rel=1e-12)
    for name in ("z1", "z2"):
        assert result.zeros_hz[name] == pytest.approx(hand[name] / TWO_PI, rel=1e-12)
    for name in ("p1", "p2", "p3", "p4"):
        assert result.poles_hz[name] == pytest.approx(hand[name] / TWO_PI, rel=1e-12)


def test_z2_keeps_its_sign():
    assert not loop.T_PRINTED.has(sp.Abs)
    below = {loop.R_C2: 5.0, loop.gm_P: 0.1, loop.C_C2: 1e-12}
    above = {loop.R_C2: 15.0, loop.gm_P: 0.1, loop.C_C2: 1e-12}
    assert float(loop.PRINTED_ZEROS['z2'].subs(below)) == pytest.approx(-2e11)
    assert float(loop.PRINTED_ZEROS['z2'].subs(above)) == pytest.approx(2e11)


def test_two_pole_limit_is_exact():
    limit = loop.T_PRINTED.subs({loop.C_i: 0, loop.R_C1: 0, loop.C_C2: 0})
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
    result = evaluate_printed(loop.read_values(TWO_POLE))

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
@pytest.mark.parametrize("name", ["gm_i", "C_S", "C_L"])
def test_two_pole_tolerance_catches_factor_of_two(name, factor):
    # The tolerance of test_two_pole_ugf_and_pm must reject kensize's figures
    # for a part that is off by a factor of 2 (gm_i scales LG0, C_S p1, C_L p2).
    ugf_hz, pm_deg = two_pole_crossing(*two_pole_hand())
    result = evaluate_printed(dict(TWO_POLE_VALUES, **{name: TWO_POLE_VALUES[name] * factor}))
    assert (abs(result.require_ugf_hz() / ugf_hz - 1) > 1e-6
            or abs(result.require_pm_deg() - pm_deg) > 1e-3)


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
    result = evaluate_printed(values)

    assert result.zeros_hz["z2"] == pytest.approx(z2 / TWO_PI, rel=1e-12)
    assert (result.zeros_hz["z2"] < 0) == (side == "right")
    assert result.require_ugf_hz() == pytest.approx(ugf_hz, rel=1e-6)
    assert result.require_pm_deg() == pytest.approx(pm_deg, abs=1e-3)


def test_right_half_plane_zero_lowers_phase():
    # RC2 of 0 and 2/gm_P put z2 at the same distance on either side
    results = {r_c2: evaluate_printed(zero_case(r_c2)[0]) for r_c2 in (0.0, 1000.0, 2000.0)}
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
    result = evaluate_printed(values)
    assert result.require_ugf_hz() == pytest.approx(ugf_hz, rel=1e-6)
    assert result.require_pm_deg() == pytest.approx(180 - 3 * math.degrees(math.atan(ugf_hz / 0.1)), abs=1e-3)


def test_ldo_example_against_polynomial():
    result = evaluate_printed(loop.read_values(LDO_10MA))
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
    result = evaluate_printed(TWO_POLE_VALUES, **{bound: two_pole_ugf() / ratio})
    assert result.status == status
    if status == "ok":
        assert result.ugf_hz == pytest.approx(two_pole_ugf(), rel=1e-6)
    else:
        assert result.ugf_hz is None and result.pm_deg is None and result.crossings == ()


@pytest.mark.parametrize("scale, status", [(0.99, "none"), (1.01, "ok")])
def test_gain_near_one(scale, status):
    a0, w1, w2 = two_pole_hand()
    values = dict(TWO_POLE_VALUES, gm_i=TWO_POLE_VALUES["gm_i"] * scale / a0)
    result = evaluate_printed(values)
    assert result.lg0 == pytest.approx(scale, rel=1e-12)
    assert result.status == status
    if status == "ok":
        assert result.ugf_hz == pytest.approx(two_pole_crossing(scale, w1, w2)[0], rel=1e-6)


def test_no_crossing_refuses_a_number():
    result = evaluate_printed(dict(TWO_POLE_VALUES, gm_i=TWO_POLE_VALUES["gm_i"] / 1000))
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
    result = evaluate_printed(values_for(**case), f_high_hz=f_high_hz)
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
    result = evaluate_printed(values_for(**case))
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
    result = evaluate_printed(values, f_low_hz=peak_hz / 1.01, f_high_hz=peak_hz * 1.01, points_per_decade=10 ** 6)
    assert result.status == "multiple"
    assert [crossing.direction for crossing in result.crossings] == ["up", "down"]


def test_narrow_hump_on_the_default_grid():
    # The peak lies inside one grid step of 1.2% and clears 1 by 1e-9
    values, peak_hz = narrow_hump()
    result = evaluate_printed(values)
    assert result.status == "multiple"
    assert [crossing.direction for crossing in result.crossings] == ["up", "down"]
    low, high = (crossing.frequency_hz for crossing in result.crossings)
    assert low < peak_hz < high and high / low < 1.001


# ----------------------------------------------------------------------------
# Refused values
# ----------------------------------------------------------------------------

def test_negative_gain_has_no_phase():
    values = dict(TWO_POLE_VALUES, gm_P=-TWO_POLE_VALUES["gm_P"])
    with pytest.raises(KensizeError, match="LG0 is negative"):
        evaluate_printed(values)


def test_right_half_plane_pole_is_refused():
    values = dict(ZERO_CASE, gm_P=-ZERO_CASE["gm_P"], gm_S=-ZERO_CASE["gm_S"])
    with pytest.raises(KensizeError, match="p1 lies in the right half plane"):
        evaluate_printed(values)


@pytest.mark.parametrize("name, value, accepted", [
    ("R_L",  -1e-12, False),
    ("R_L",  0.0,    True),
    ("C_C2", -1e-18, False),
    ("gm_S", 0.0,    False),
    ("gm_A", 0.0,    False),
    ("C_A",  -1e-18, False),
    ("R_S",  math.inf, False),
    ("R_S",  math.nan, False),
    ("R_S",  True,   False),
    ("R_S",  "1e6",  False),
])
def test_value_limits(name, value, accepted):
    values = dict(TWO_POLE_VALUES, **{name: value})
    if accepted:
        # R_L of zero shorts the output, so LG0 and the output pole vanish
        result = evaluate_printed(values)
        assert result.lg0 == 0 and result.status == "none"
        assert math.isinf(result.poles_hz["p2"])
    else:
        with pytest.raises(KensizeError, match=name):
            evaluate_printed(values)


def test_undefined_divider_is_refused():
    with pytest.raises(KensizeError, match="undefined"):
        evaluate_printed(dict(TWO_POLE_VALUES, R_L=0.0, R_F1=0.0, R_F2=0.0))


@pytest.mark.parametrize("options, accepted", [
    (dict(f_low_hz=0.0), False),
    (dict(f_low_hz=1e3, f_high_hz=1e3), False),
    (dict(f_low_hz=1e3, f_high_hz=1e3 * (1 + 1e-9)), True),
    (dict(points_per_decade=19), False),
    (dict(points_per_decade=20), True),
    (dict(points_per_decade=20.0), False),
])
def test_search_limits(options, accepted):
    if accepted:
        result = evaluate_printed(TWO_POLE_VALUES, **options)
        if "f_high_hz" in options:
            assert result.status == "none" and result.f_high_hz == options["f_high_hz"]
        else:
            assert result.require_ugf_hz() == pytest.approx(two_pole_ugf(), rel=1e-6)
    else:
        with pytest.raises(KensizeError, match="search"):
            evaluate_printed(TWO_POLE_VALUES, **options)


def test_coarsest_grid_agrees():
    result = evaluate_printed(TWO_POLE_VALUES, points_per_decade=loop.MIN_POINTS_PER_DECADE)
    assert result.require_ugf_hz() == pytest.approx(two_pole_ugf(), rel=1e-6)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run_command(capsys, *arguments):
    code = cli.main(["loop", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def columns(output, label):
    """The printed, circuit and gap columns of one figure line."""
    line = next(line for line in output.splitlines() if line.startswith(label + " "))
    return line[7:37].strip(), line[37:67].strip(), line[67:].strip()


def test_command_prints_both_models_with_the_gap(capsys):
    printed = loop.evaluate(loop.read_values(LDO_10MA), "printed")
    circuit = loop.evaluate(loop.read_values(LDO_10MA), "circuit")
    code, out, err = run_command(capsys, LDO_10MA)
    assert code == 0, err
    assert columns(out, "UGF") == (loop.engineering(printed.ugf_hz, "Hz"), loop.engineering(circuit.ugf_hz, "Hz"),
                                   f"{(printed.ugf_hz / circuit.ugf_hz - 1) * 100:+.1f}%")
    assert columns(out, "PM") == (f"{printed.pm_deg:.2f} deg", f"{circuit.pm_deg:.2f} deg",
                                  f"{printed.pm_deg - circuit.pm_deg:+.2f} deg")
    assert columns(out, "LG0")[2] == "+0.00%"
    assert "printed model" in out and "circuit model" in out
    assert f"  p1    {loop.engineering(printed.poles_hz['p1'], 'Hz')}" in out


def test_gap_takes_printed_less_circuit():
    # Unequal figures in both orders, so a swapped sense shows
    slow = loop.evaluate(loop.read_values(LDO_10MA), "printed")
    fast = loop.evaluate(loop.read_values(LDO_10MA), "circuit")
    assert slow.ugf_hz < fast.ugf_hz and slow.pm_deg > fast.pm_deg
    forward, backward = loop.gap_figures(slow, fast), loop.gap_figures(fast, slow)
    assert forward["UGF"].startswith("-") and backward["UGF"].startswith("+")
    assert forward["PM"].startswith("+") and backward["PM"].startswith("-")


def test_command_marks_right_half_plane_zero(capsys, tmp_path):
    path = tmp_path / "rhp.toml"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in zero_case(0.0)[0].items()))
    code, out, err = run_command(capsys, path)
    assert code == 0, err
    assert any(line.startswith("  z2 ") and line.endswith("right half plane") for line in out.splitlines())


def test_command_without_crossing(capsys):
    code, out, err = run_command(capsys, TWO_POLE, "--f-high", "1e5")
    assert code == 1
    assert columns(out, "UGF")[:2] == ("none", "none")
    assert "|T| does not cross 1 between 1 Hz and 100 kHz" in out
    assert err.startswith("kensize: error: circuit model has no unity-gain frequency")


def test_command_with_multiple_crossings(capsys):
    circuit = loop.evaluate(loop.read_values(SKY130_10UA), "circuit")
    code, out, err = run_command(capsys, SKY130_10UA)
    assert code == 1
    assert columns(out, "UGF")[1] == "3 crossings"
    assert columns(out, "PM")[1] == f"{circuit.least_pm_deg:.2f} deg least"
    assert out.count("crossing ") >= 3
    assert "crosses 1 3 times" in err


def test_command_missing_file(capsys, tmp_path):
    code, out, err = run_command(capsys, tmp_path / "absent.toml")
    assert code == 1
    assert err.startswith("kensize: error: cannot read ") and "absent.toml" in err


def test_command_garbled_file(capsys):
    code, out, err = run_command(capsys, GARBLED)
    assert code == 1
    assert "is not valid TOML" in err and "line 6" in err


def test_command_binary_file(capsys, tmp_path):
    path = tmp_path / "values.toml"
    path.write_bytes(bytes(range(256)))
    code, out, err = run_command(capsys, path)
    assert code == 1
    assert err == f"kensize: error: {path} is not a text file (it is not UTF-8)\n"


def edited_two_pole(tmp_path, drop=None, add=""):
    lines = [line for line in TWO_POLE.read_text().splitlines(keepends=True)
             if drop is None or not line.startswith(drop + " ")]
    path = tmp_path / "edited.toml"
    path.write_text("".join(lines) + add)
    return path


def test_command_missing_symbol(capsys, tmp_path):
    code, out, err = run_command(capsys, edited_two_pole(tmp_path, drop="C_A"))
    assert code == 1
    assert "missing symbol C_A" in err


def test_command_unknown_symbol(capsys, tmp_path):
    code, out, err = run_command(capsys, edited_two_pole(tmp_path, add="g_mL = 1.0e-2\n"))
    assert code == 1
    assert "unknown symbol g_mL" in err


def test_command_non_number(capsys, tmp_path):
    path = edited_two_pole(tmp_path, drop="R_L", add='R_L = "1.5k"\n')
    code, out, err = run_command(capsys, path)
    assert code == 1
    assert "R_L must be a finite number, not '1.5k'" in err


def test_command_refused_circuit_fails(capsys, tmp_path):
    path = edited_two_pole(tmp_path, drop="gm_P", add="gm_P = -1.0e-2\n")
    code, out, err = run_command(capsys, path)
    assert code == 1
    assert "printed model refused: LG0 is negative" in out
    assert err.startswith("kensize: error: LG0 is negative")


def test_entry_point():
    result = subprocess.run([sys.executable, "-m", "kensize", "loop", str(TWO_POLE)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(" " * 7 + "printed, (1) to (8)")
