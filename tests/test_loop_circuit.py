# ============================================================================
# test_loop_circuit.py  Circuit loop model against hand and ngspice
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from kensize import KensizeError, loop, spice
from test_loop import polynomial_crossings

CASES = Path(__file__).resolve().parent / "cases"
TWO_PI = 2 * math.pi

SETS = {
    "sky130_10ma":          CASES / "loop_sky130_10ma.toml",
    "sky130_10ua":          CASES / "loop_sky130_10ua.toml",
    "sky130_10ma_rc2_zero": CASES / "loop_sky130_10ma_rc2_zero.toml",
    "ldo_10ma":             CASES / "loop_ldo_10ma.toml",
    "two_pole":             CASES / "loop_two_pole.toml",
    "regulator_10ma":       CASES / "loop_regulator_10ma.toml",
    "regulator_10ua":       CASES / "loop_regulator_10ua.toml",
}

# Circuit model against the ideal-source deck, which solve the same circuit
PM_TOLERANCE  = 0.2     # deg
UGF_TOLERANCE = 0.01    # relative


def values(name):
    return loop.read_values(SETS[name])


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """Figures of the ideal-source deck for every set, one ngspice run each."""
    folder = tmp_path_factory.mktemp("loop_deck")
    jobs = [(loop.model_deck(values(name)), folder / name) for name in SETS]
    results = spice.run_many(jobs, workers=2)
    return {name: result.values for name, result in zip(SETS, results)}


def last_down(result):
    return [crossing for crossing in result.crossings if crossing.direction == "down"][-1]


def within_tolerance(crossing, figures):
    return (abs(crossing.frequency_hz / figures["ugf_hz"] - 1) <= UGF_TOLERANCE
            and abs(crossing.pm_deg - figures["pm_deg"]) <= PM_TOLERANCE)


def numeric_loop_gain(v, frequency, second_stage=1):
    """-v_fb / v_test from the nodal matrix written out again in numpy."""
    s = 1j * TWO_PI * frequency
    y1 = s * v["C_C1"] / (1 + s * v["R_C1"] * v["C_C1"])
    y2 = s * v["C_C2"] / (1 + s * v["R_C2"] * v["C_C2"])
    g_out = 1 / v["R_L"] + 1 / (v["R_F1"] + v["R_F2"]) + s * v["C_L"]
    # unknowns O1, A, S, OUT; branch currents folded into admittances
    matrix = np.array([
        [1 / v["R_i"] + s * v["C_i"], v["gm_A"], 0, 0],
        [0, v["gm_A"] + s * v["C_A"] + y1, -y1, 0],
        [-second_stage * v["gm_S"], -y1, 1 / v["R_S"] + s * v["C_S"] + y1 + y2, -y2],
        [0, 0, v["gm_P"] - y2, g_out + y2],
    ], dtype=complex)
    drive = second_stage * v["gm_i"] / 2
    right = np.array([drive, -drive, 0, 0], dtype=complex)
    output = np.linalg.solve(matrix, right)[3]
    return -output * v["R_F2"] / (v["R_F1"] + v["R_F2"])


# ----------------------------------------------------------------------------
# Circuit model against hand
# ----------------------------------------------------------------------------

def test_dc_gain_is_the_printed_lg0():
    polynomials = loop.circuit_polynomials()
    assert sp.simplify(polynomials.numerator[0] / polynomials.denominator[0] - loop.LG0) == 0


@pytest.mark.parametrize("name", ["sky130_10ma", "sky130_10ua", "ldo_10ma"])
@pytest.mark.parametrize("frequency", [1e3, 2.7e6, 3.1e8])
def test_loop_gain_against_a_numeric_solve(name, frequency):
    v = values(name)
    gain = loop._circuit(v)[3]
    assert complex(gain(np.array([frequency]))[0]) == pytest.approx(numeric_loop_gain(v, frequency), rel=1e-9)


def test_inverting_second_stage_against_a_numeric_solve():
    v = values("sky130_10ma")
    top, bottom = loop.circuit_coefficients(v, second_stage=-1)
    s = 1j * TWO_PI * 2.7e6
    expected = numeric_loop_gain(v, 2.7e6, second_stage=-1)
    assert np.polyval(top[::-1], s) / np.polyval(bottom[::-1], s) == pytest.approx(expected, rel=1e-9)


def test_two_pole_limit_against_hand():
    # With C_i, C_A, CC1 and CC2 of zero the poles are exactly 1/(R_S C_S)
    # and 1/(R_out C_L), which the printed (6) does not give.
    v = values("two_pole")
    r_out = v["R_L"] * (v["R_F1"] + v["R_F2"]) / (v["R_L"] + v["R_F1"] + v["R_F2"])
    a0 = v["gm_i"] * v["R_i"] * v["gm_S"] * v["R_S"] * v["gm_P"] * r_out * 0.75
    w1, w2 = 1 / (v["R_S"] * v["C_S"]), 1 / (r_out * v["C_L"])
    b = w1 ** 2 + w2 ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * w1 ** 2 * w2 ** 2 * (1 - a0 ** 2))) / 2)
    result = loop.evaluate(v, "circuit")
    assert sorted(result.poles_hz.values()) == pytest.approx(sorted([w1 / TWO_PI, w2 / TWO_PI]), rel=1e-9)
    assert result.require_ugf_hz() == pytest.approx(w / TWO_PI, rel=1e-6)
    assert result.require_pm_deg() == pytest.approx(180 - math.degrees(math.atan(w / w1) + math.atan(w / w2)), abs=1e-3)


def test_z2_is_an_exact_factor_of_the_numerator():
    numerator = sum(c * loop.s ** k for k, c in enumerate(loop.circuit_polynomials().numerator))
    factor = 1 + loop.s / loop.PRINTED_ZEROS["z2"]
    quotient, remainder = sp.div(sp.Poly(numerator, loop.s), sp.Poly(sp.expand(factor * loop.gm_P), loop.s))
    assert remainder.is_zero


def test_first_coefficient_is_the_sum_of_time_constants():
    denominator = loop.circuit_polynomials().denominator
    assert sp.simplify(denominator[1] / denominator[0] - loop.B1) == 0


def test_cc2_loop_is_exact_without_cc1():
    denominator = loop.circuit_polynomials().denominator
    limit = {loop.C_i: 0, loop.C_A: 0, loop.C_C1: 0}
    for k, coefficient in enumerate(loop.CC2_LOOP, start=1):
        assert sp.simplify((denominator[k] / denominator[0]).subs(limit) - coefficient) == 0


def test_cc1_loop_is_exact_without_cc2():
    denominator = loop.circuit_polynomials().denominator
    limit = {loop.C_L: 0, loop.C_A: 0, loop.C_C2: 0}
    for k, coefficient in enumerate(loop.CC1_LOOP, start=1):
        assert sp.simplify((denominator[k] / denominator[0]).subs(limit) - coefficient) == 0


def test_cc1_reaches_the_first_stage_through_the_mirror():
    # A direct Miller capacitor from S to O1 would load O1 by R_i CC1
    direct = loop.miller_coefficients(loop.R_i, loop.C_i, loop.R_S, loop.C_S, loop.gm_S,
                                      loop.R_C1 + 1 / loop.gm_A, loop.C_C1)
    assert sp.simplify(direct[0] - loop.CC1_LOOP[0] - loop.R_i * loop.C_C1) == 0


def test_inverting_second_stage_makes_the_cc1_current_positive_feedback():
    v = values("sky130_10ma")
    zeros, poles = loop.circuit_roots(v, second_stage=-1)
    assert sum(root.real > 0 for root in poles) == 2
    assert all(root.real < 0 for root in loop.circuit_roots(v)[1])


def test_second_stage_sense_must_be_one_or_minus_one():
    with pytest.raises(KensizeError, match="second_stage must be 1 or -1, not 0"):
        loop.nodal_equations(second_stage=0)


def test_right_half_plane_pole_is_refused():
    v = dict(values("sky130_10ma"), gm_S=-values("sky130_10ma")["gm_S"], gm_i=-values("sky130_10ma")["gm_i"])
    with pytest.raises(KensizeError, match="right half plane: the open loop is unstable"):
        loop.evaluate(v, "circuit")


def test_negative_dc_gain_is_refused():
    v = dict(values("sky130_10ma"), gm_i=-values("sky130_10ma")["gm_i"])
    with pytest.raises(KensizeError, match="LG0 is negative"):
        loop.evaluate(v, "circuit")


def test_unknown_model_is_refused():
    with pytest.raises(KensizeError, match="unknown loop model 'nokit'"):
        loop.evaluate(values("two_pole"), "nokit")


# ----------------------------------------------------------------------------
# Roots
# ----------------------------------------------------------------------------

def test_roots_of_a_spread_polynomial():
    roots = [-1e2, -3e5, -2e9]
    coefficients = np.polynomial.polynomial.polyfromroots(roots)
    assert [root.real for root in loop.polynomial_roots(coefficients)] == pytest.approx(roots[::-1][::-1], rel=1e-12)


@pytest.mark.parametrize("coefficients, message", [
    ([0.0, 0.0], "polynomial is zero"),
    ([0.0, 1.0], "root at s = 0"),
])
def test_degenerate_polynomial_fails(coefficients, message):
    with pytest.raises(KensizeError, match=message):
        loop.polynomial_roots(coefficients)


@pytest.mark.parametrize("order", [[3.0, 1.0], [1.0, 3.0]])
def test_nearest_root_in_both_orders(order):
    roots = [complex(-value) for value in order]
    assert loop.nearest(-1.2, roots) == -1.0
    assert loop.nearest(-2.9, roots) == -3.0


def test_nearest_root_needs_a_root():
    with pytest.raises(KensizeError, match="no exact root"):
        loop.nearest(-1.0, [])


# ----------------------------------------------------------------------------
# Second simulation, the ideal-source deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(SETS))
def test_circuit_model_against_the_deck(deck, name):
    figures = deck[name]
    result = loop.evaluate(values(name), "circuit")
    assert result.lg0 == pytest.approx(figures["lg0"], rel=1e-5)
    assert len(result.crossings) == figures["crossings"]
    crossing = last_down(result)
    assert crossing.frequency_hz == pytest.approx(figures["ugf_hz"], rel=UGF_TOLERANCE)
    assert crossing.pm_deg == pytest.approx(figures["pm_deg"], abs=PM_TOLERANCE)


PRINTED_GAP = "the printed equations (1) to (8) miss the circuit's UGF or PM by more than 1% or 0.2 deg"


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=PRINTED_GAP))
                                  for name in SETS])
def test_printed_model_against_the_deck(deck, name):
    result = loop.evaluate(values(name), "printed")
    assert result.crossings, "the printed model has no crossing"
    assert within_tolerance(last_down(result), deck[name])


def test_deck_card_of_zero_resistance_becomes_a_source():
    text = loop.model_deck(values("sky130_10ma_rc2_zero"))
    assert "\nVRC2 s  x2 dc 0\n" in text and "\nRC1 s  x1 {R_C1}\n" in text
    assert text.splitlines()[0].startswith("loop_model:")
    assert ".param R_C2 = 0.0" in text


def test_deck_without_the_card_fails(tmp_path):
    path = tmp_path / "loop_model.spice"
    path.write_text("\n".join(line for line in (spice.ROOT / "benches/loop_model.spice").read_text().splitlines()
                              if not line.startswith("RC2 ")) + "\n")
    with pytest.raises(KensizeError, match="has 0 cards RC2, not one"):
        loop.model_deck(values("sky130_10ma_rc2_zero"), path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(KensizeError, match="cannot read the loop deck"):
        loop.model_deck(values("two_pole"), tmp_path / "absent.spice")


def test_deck_that_prints_no_figure_fails(tmp_path):
    path = tmp_path / "loop_model.spice"
    path.write_text((spice.ROOT / "benches/loop_model.spice").read_text().replace('echo "pm_deg = $&pm_deg"\n', ""))
    with pytest.raises(KensizeError, match="printed no pm_deg"):
        loop.deck_figures(values("two_pole"), tmp_path / "run", path)


# ----------------------------------------------------------------------------
# Tolerance against the printed dominant pole
# ----------------------------------------------------------------------------

def with_dominant_pole(name, pole_hz):
    """The circuit model with its lowest pole moved to pole_hz."""
    v = values(name)
    lg0, zeros, poles, gain = loop._circuit(v)
    exact = poles["p1"]

    def moved(frequencies):
        jf = 1j * np.asarray(frequencies, dtype=float)
        return gain(frequencies) * (1 + jf / exact) / (1 + jf / pole_hz)

    return loop.find_crossings(moved, 1.0, 1e10, 200, exact / 1e3)


def closed(name, label):
    return next(row.hz for row in loop.closed_form_table(values(name))
                if (row.source, row.name) == label)


@pytest.mark.parametrize("name", ["sky130_10ua", "sky130_10ma"])
def test_corrected_p1_holds_the_tolerance(deck, name):
    crossing = with_dominant_pole(name, closed(name, ("corrected", "p1")))[-1]
    assert within_tolerance(crossing, deck[name])


@pytest.mark.parametrize("name", ["sky130_10ua", "sky130_10ma"])
def test_tolerance_rejects_the_printed_p1(deck, name):
    crossing = with_dominant_pole(name, closed(name, ("printed (5)", "p1")))[-1]
    assert not within_tolerance(crossing, deck[name])


def test_tolerance_rejects_the_first_order_p1_at_10_ua(deck):
    # 1/b1 lies 6.7% below the dominant root, because the output pole sits
    # only 14 times above it at 10 uA, and that moves the PM by 2.4 deg.
    crossing = with_dominant_pole("sky130_10ua", closed("sky130_10ua", ("corrected", "p1_first")))[-1]
    assert not within_tolerance(crossing, deck["sky130_10ua"])


# ----------------------------------------------------------------------------
# Closed forms against the exact roots
# ----------------------------------------------------------------------------

def row(name, source, label):
    return next(entry for entry in loop.closed_form_table(values(name)) if (entry.source, entry.name) == (source, label))


@pytest.mark.parametrize("name", ["sky130_10ma", "sky130_10ua", "ldo_10ma"])
def test_corrected_zeros(name):
    assert abs(row(name, "corrected", "z1").error) < 0.01
    assert abs(row(name, "corrected", "z2").error) < 1e-9


@pytest.mark.parametrize("name", ["sky130_10ma", "sky130_10ua", "ldo_10ma"])
def test_corrected_dominant_pole(name):
    assert abs(row(name, "corrected", "p1").error) < 1e-3


def test_forms_of_the_cc2_regime():
    # In the illustrative set CC2's Miller term sets p1, as the paper assumes
    assert abs(row("ldo_10ma", "corrected", "p4").error) < 0.05
    pair = row("ldo_10ma", "corrected", "CC2 loop (p2, p_RC2)")
    assert abs(pair.error) < 0.05 and pair.q == pytest.approx(pair.exact_q, rel=0.1)


def test_forms_of_the_cc1_regime():
    # In the SKY130 set at 10 uA CC1's Miller term through the mirror sets p1
    assert abs(row("sky130_10ua", "corrected", "p2_held").error) < 0.15
    assert abs(row("sky130_10ua", "corrected", "p_RC2_held").error) < 0.05
    assert abs(row("sky130_10ua", "corrected", "CC1 loop (p_RC1)").error) < 0.05


def test_printed_p2_ignores_cc2_and_the_pass_device():
    p2 = loop.PRINTED_POLES["p2"]
    assert sp.diff(p2, loop.C_C2) == 0 and sp.diff(p2, loop.gm_P) == 0
    v = values("two_pole")
    r_out = v["R_L"] * (v["R_F1"] + v["R_F2"]) / (v["R_L"] + v["R_F1"] + v["R_F2"])
    pair = loop.closed_forms(v)["CC2 loop (p2, p_RC2)"]
    assert sorted(abs(root) for root in pair) == pytest.approx(sorted([1 / (v["R_S"] * v["C_S"]), 1 / (r_out * v["C_L"])]), rel=1e-12)
    assert row("two_pole", "printed (6)", "p2").hz != pytest.approx(1 / (TWO_PI * r_out * v["C_L"]), rel=0.01)


def test_printed_p4_lies_far_below_z1():
    v = values("ldo_10ma")
    z1 = row("ldo_10ma", "corrected", "z1").exact_hz
    assert row("ldo_10ma", "printed (8)", "p4").hz < 0.3 * z1
    _, poles = loop.circuit_roots(v)
    assert min(abs(abs(pole) / TWO_PI / z1 - 1) for pole in poles) < 0.05


def test_printed_p1_drops_the_output_term_at_10_ua():
    v = values("sky130_10ua")
    r_out = v["R_L"] * (v["R_F1"] + v["R_F2"]) / (v["R_L"] + v["R_F1"] + v["R_F2"])
    printed = v["R_S"] * (v["C_S"] + v["C_C2"] * (1 + v["gm_P"] * r_out))
    output = r_out * (v["C_L"] + v["C_C2"])
    assert output / printed > 0.18
    assert row("sky130_10ua", "printed (5)", "p1").error > 0.18


# ----------------------------------------------------------------------------
# SKY130 element sets against the kit
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    title, body = (CASES / "loop_sky130_devices.spice").read_text().split("\n", 1)
    deck = f"{title}\n{spice.model_header(spice.corner('tt'))}{body}"
    return spice.run(deck, tmp_path_factory.mktemp("devices")).values


def test_sky130_sets_against_the_kit(devices):
    d = devices
    for load in ("10ma", "10ua"):
        v = values(f"sky130_{load}")
        assert v["gm_P"] == pytest.approx(d[f"gm_p_{load}"], rel=5e-3)
        assert v["R_L"] == pytest.approx(1 / d[f"gds_p_{load}"], rel=5e-3)
        assert v["C_S"] == pytest.approx(d[f"cgg_p_{load}"] + 100e-15, rel=5e-3)
        assert v["gm_i"] == pytest.approx(d["gm_in"], rel=5e-3)
        assert v["R_i"] == pytest.approx(1 / (d["gds_in"] + d["gds_mirror"]), rel=5e-3)
        assert v["gm_A"] == pytest.approx(d["gm_mirror"], rel=5e-3)
        assert v["C_A"] == pytest.approx(2 * d["cgg_mirror"] + 20e-15, rel=5e-3)
        assert v["gm_S"] == pytest.approx(d["gm_second"], rel=5e-3)
        assert v["R_S"] == pytest.approx(1 / (d["gds_second"] + d["gds_load"]), rel=5e-3)
        assert v["C_i"] == pytest.approx(d["cgg_second"] + 25e-15, rel=5e-3)


def test_pass_gm_against_a_hand_figure(devices):
    # Square law at 10 mA: gm = 2 I / (VSG - |Vt|) lies within a factor of 2
    # of the simulated gm, with |Vt| of 0.96 V from the deck's device
    overdrive = 1.8 - devices["vg_10ma"] - 0.96
    assert 0.5 < (2 * 10e-3 / overdrive) / devices["gm_p_10ma"] < 2.0


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# LG0, zeros and poles (Hz) of a loop that crosses down near 228 kHz and
# comes back up to 1 + 1e-6 at 8.36 MHz, fitted by least squares
HUMP = dict(lg0=2162.0730212864864, zeros=(969665.9728854597, 969665.9728854597),
            poles=(100.0, 8585581.281155244, 8585581.281155244, 1e9))


def hump_gain(frequencies):
    jf = 1j * np.asarray(frequencies, dtype=float)
    gain = HUMP["lg0"] * np.ones_like(jf)
    for zero in HUMP["zeros"]:
        gain = gain * (1 + jf / zero)
    for pole in HUMP["poles"]:
        gain = gain / (1 + jf / pole)
    return gain


def test_hump_that_barely_clears_unity_gives_three_crossings():
    expected = polynomial_crossings(HUMP["lg0"], HUMP["zeros"], HUMP["poles"])
    assert len(expected) == 3 and expected[0] == pytest.approx(228e3, rel=1e-3)
    assert 8.3e6 < expected[1] < 8.36e6 < expected[2] < 8.42e6
    crossings = loop.find_crossings(hump_gain, 1.0, 1e10, 200, 0.1)
    assert [crossing.direction for crossing in crossings] == ["down", "up", "down"]
    assert [crossing.frequency_hz for crossing in crossings] == pytest.approx(expected, rel=1e-7)


def test_hump_phases_against_the_sum_of_arctangents():
    for crossing in loop.find_crossings(hump_gain, 1.0, 1e10, 200, 0.1):
        f = crossing.frequency_hz
        phase = (sum(math.atan(f / zero) for zero in HUMP["zeros"])
                 - sum(math.atan(f / pole) for pole in HUMP["poles"]))
        assert crossing.phase_deg == pytest.approx(math.degrees(phase), abs=1e-6)


def test_phase_below_minus_360_is_not_wrapped():
    # Six poles at 1 kHz: the crossing lies near 9.95 kHz at -505.6 deg
    def gain(frequencies):
        return 1e6 / (1 + 1j * np.asarray(frequencies, dtype=float) / 1e3) ** 6

    crossings = loop.find_crossings(gain, 1.0, 1e10, 200, 1.0)
    assert len(crossings) == 1
    f = 1e3 * math.sqrt(1e6 ** (1 / 3) - 1)
    assert crossings[0].frequency_hz == pytest.approx(f, rel=1e-9)
    assert crossings[0].phase_deg == pytest.approx(-6 * math.degrees(math.atan(f / 1e3)), abs=1e-6)
    assert crossings[0].pm_deg < -180


@pytest.mark.parametrize("order", [(40.0, -10.0, 25.0), (25.0, 40.0, -10.0), (-10.0, 25.0, 40.0)])
def test_least_pm_in_every_order(order):
    crossings = [loop.Crossing(1e6 * (k + 1), pm - 180, "down") for k, pm in enumerate(order)]
    assert loop.least_pm(crossings).pm_deg == -10.0


def test_least_pm_tie_goes_to_the_first():
    crossings = [loop.Crossing(1e6, -150.0, "down"), loop.Crossing(2e6, -150.0, "up")]
    assert loop.least_pm(crossings).frequency_hz == 1e6


def test_least_pm_refuses_nothing_and_nan():
    with pytest.raises(KensizeError, match="no crossing"):
        loop.least_pm([])
    with pytest.raises(KensizeError, match="has phase nan"):
        loop.least_pm([loop.Crossing(1e6, math.nan, "down")])
