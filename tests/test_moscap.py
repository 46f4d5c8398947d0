# ============================================================================
# test_moscap.py  Tests of the CC1 bias and depletion fit
# ============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator
from scipy.optimize import curve_fit

from kensize import KensizeError
from kensize import moscap
from kensize.moscap import (DepletionFit, SpanFit, cc1_capacitance, depletion_check, fit_depletion, fit_span,
                            square_law, v_a, v_o2, vgb_cc1, vgb_own_thresholds)

CASES = Path(__file__).resolve().parent / "cases"

MU_COX = 100e-6

# Synthetic valley, pMOS-like, in F and V
A_BUILT       = 3.0e-12
B_BUILT       = 0.45
C_BUILT       = 0.8e-12
INVERSION     = 3.3e-12
ACCUMULATION  = 3.65e-12
SWEEP         = np.linspace(-1.8, 1.8, 145)

# Recovery tolerances on the synthetic valley. The edges are interpolated
# linearly between 25 mV samples of a convex curve.
FIT_TOLERANCE  = 1e-6
EDGE_TOLERANCE = 0.5e-3

# Depletion region used by the load checks
REGION = DepletionFit(a=3.0e-12, b=0.45, c=0.8e-12, v_low=-0.95, v_high=0.08, residual=0.01, points=20)


def pfet_table():
    return np.loadtxt(CASES / "pfet_cv_tt.csv", delimiter=",", comments="#", skiprows=2, unpack=True)


def smooth_valley(vgb, plateau_low=INVERSION, plateau_high=ACCUMULATION, join=0.6):
    """Exact quadratic up to join of the rise, then tanh walls with matched slope."""
    curve = C_BUILT + A_BUILT * (vgb + B_BUILT) ** 2
    for plateau, sign in ((plateau_low, -1.0), (plateau_high, 1.0)):
        level = C_BUILT + join * (plateau - C_BUILT)
        reach = np.sqrt((level - C_BUILT) / A_BUILT)
        beyond = sign * (vgb - (-B_BUILT + sign * reach))
        slope = 2.0 * A_BUILT * reach
        wall = level + (plateau - level) * np.tanh(slope * beyond / (plateau - level))
        curve = np.where(beyond > 0, wall, curve)
    return curve


def clipped_valley(vgb, a, b, c, plateau_low, plateau_high):
    """Quadratic valley cut flat at one plateau on each side."""
    curve = c + a * (vgb + b) ** 2
    return np.where(vgb < -b, np.minimum(curve, plateau_low), np.minimum(curve, plateau_high))


def built_edges(vgb, capacitance):
    """Edges of the EDGE_FRACTION rule solved on the built quadratic."""
    minimum = capacitance.min()
    edges = []
    for side, sign in ((vgb < -B_BUILT, -1.0), (vgb > -B_BUILT, 1.0)):
        level = minimum + moscap.EDGE_FRACTION * (capacitance[side].max() - minimum)
        edges.append(-B_BUILT + sign * np.sqrt((level - C_BUILT) / A_BUILT))
    return edges


def rejects(phrase, function, *arguments, **options):
    with pytest.raises(KensizeError) as caught:
        function(*arguments, **options)
    assert phrase in str(caught.value), str(caught.value)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Equations (10) to (12)
# ----------------------------------------------------------------------------

def test_bias_against_hand_calculation():
    # 2 x 10 mA / (100 uA/V2 x 5000) = 0.04, overdrive 0.2 V
    # 25 uA / (100 uA/V2 x 25) = 0.01, overdrive 0.1 V
    assert v_o2(1.8, 0.45, 10e-3, MU_COX, 5000) == pytest.approx(1.15, abs=1e-9)
    assert v_a(1.8, 0.45, 25e-6, MU_COX, 25) == pytest.approx(1.25, abs=1e-9)
    assert vgb_cc1(25e-6, 10e-3, MU_COX, 25, 5000) == pytest.approx(-0.10, abs=1e-9)


def test_vgb_is_v_o2_minus_v_a():
    loads = np.array([0.0, 1e-3, 7e-3])
    expected = v_o2(1.7, 0.5, loads, MU_COX, 2000) - v_a(1.7, 0.5, 12e-6, MU_COX, 30)
    assert np.allclose(vgb_cc1(12e-6, loads, MU_COX, 30, 2000), expected, rtol=0, atol=1e-12)


def test_vgb_vectorised_and_falls_with_load():
    vgb = vgb_cc1(25e-6, [0.0, 2.5e-3, 10e-3], MU_COX, 25, 5000)
    assert isinstance(vgb, np.ndarray)
    assert np.allclose(vgb, [0.10, 0.0, -0.10], rtol=0, atol=1e-9)
    assert isinstance(vgb_cc1(25e-6, 0.0, MU_COX, 25, 5000), float)


def bias(function, **changes):
    arguments = {
        v_o2:    dict(vdd=1.8, vtp=0.45, i_load=1e-3, mu_cox=MU_COX, w_over_l_pass=5000),
        v_a:     dict(vdd=1.8, vtp=0.45, i_tail=25e-6, mu_cox=MU_COX, w_over_l_i4=25),
        vgb_cc1: dict(i_tail=25e-6, i_load=1e-3, mu_cox=MU_COX, w_over_l_i4=25, w_over_l_pass=5000),
    }[function]
    arguments.update(changes)
    return function(**arguments)


@pytest.mark.parametrize("function, field, value, phrase", [
    (v_o2,    "i_load",        -1e-3,        "must not be negative"),
    (vgb_cc1, "i_load",        [0.0, -1e-6], "must not be negative"),
    (v_o2,    "vdd",           float("nan"), "must be finite"),
    (vgb_cc1, "i_tail",        float("inf"), "must be finite"),
    (v_a,     "vtp",           -0.45,        "must not be negative"),
    (vgb_cc1, "mu_cox",        0.0,          "must be positive"),
    (v_o2,    "w_over_l_pass", 0,            "must be positive"),
    (v_a,     "w_over_l_i4",   "25",         "must be numeric"),
    (v_o2,    "i_load",        None,         "must be numeric"),
])
def test_bias_rejects_bad_input(function, field, value, phrase):
    message = rejects(phrase, bias, function, **{field: value})
    assert message.startswith(field), message


# ----------------------------------------------------------------------------
# Own thresholds
# ----------------------------------------------------------------------------

def own(**changes):
    arguments = dict(vdd=1.8, i_tail=10e-6, i_load=10e-3, vtp_i4=1.05, vtp_pass=0.9, mu_cox_i4=50e-6,
                     mu_cox_pass=MU_COX, w_over_l_i4=20, w_over_l_pass=5000)
    arguments.update(changes)
    return vgb_own_thresholds(**arguments)


def test_own_thresholds_against_hand_calculation():
    # 2 x 10 mA / (100 uA/V2 x 5000) = 0.04, overdrive 0.2 V, V_o2 = 1.8 - 0.9 - 0.2 = 0.7 V
    # 10 uA / (50 uA/V2 x 20) = 0.01, overdrive 0.1 V, V_A = 1.8 - 1.05 - 0.1 = 0.65 V
    assert own() == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("vdd", [1.6, 1.95])
def test_equal_thresholds_give_equation_12(vdd):
    loads = np.array([0.0, 5e-6, 1e-3, 10e-3])
    vgb = own(vdd=vdd, i_load=loads, vtp_i4=0.8, vtp_pass=0.8, mu_cox_i4=MU_COX)
    assert np.allclose(vgb, vgb_cc1(10e-6, loads, MU_COX, 20, 5000), rtol=0, atol=1e-12)


@pytest.mark.parametrize("vtp_i4, vtp_pass, shift", [(1.0, 0.9, 0.1), (0.9, 1.0, -0.1)])
def test_threshold_difference_moves_vgb_in_both_orders(vtp_i4, vtp_pass, shift):
    printed = vgb_cc1(10e-6, 10e-3, MU_COX, 20, 5000)
    assert own(vtp_i4=vtp_i4, vtp_pass=vtp_pass, mu_cox_i4=MU_COX) - printed == pytest.approx(shift, abs=1e-9)


@pytest.mark.parametrize("field, value, phrase", [
    ("vtp_i4",      -0.1,         "vtp must not be negative"),
    ("vtp_pass",    float("nan"), "vtp must be finite"),
    ("mu_cox_i4",   0.0,          "mu_cox must be positive"),
    ("i_load",      "10m",        "i_load must be numeric"),
])
def test_own_thresholds_reject_bad_input(field, value, phrase):
    rejects(phrase, own, **{field: value})


# ----------------------------------------------------------------------------
# Square law
# ----------------------------------------------------------------------------

def built_device(vsg, vtp=0.9, mu_cox=60e-6, w_over_l=20, knee=0.4):
    """sqrt(I) straight from vtp to vtp + knee, then rising at half the slope."""
    slope = np.sqrt(mu_cox * w_over_l / 2)
    over = np.clip(vsg - vtp, 0.0, None)
    root = slope * np.where(over < knee, over, knee + 0.5 * (over - knee))
    return root ** 2


def test_square_law_recovers_a_built_device():
    vsg = np.linspace(0.0, 1.8, 901)
    law = square_law(vsg, built_device(vsg), 20)
    assert law.vtp == pytest.approx(0.9, abs=1e-9)
    assert law.mu_cox == pytest.approx(60e-6, rel=1e-9)
    assert 0.9 < law.vsg < 1.3


def test_square_law_takes_the_steepest_tangent():
    # A subthreshold tail below vtp leaves the tangent on the straight part
    vsg = np.linspace(0.0, 1.8, 901)
    current = built_device(vsg) + 1e-9 * np.exp((vsg - 0.9) / 0.1)
    law = square_law(vsg, current, 20)
    assert law.vtp == pytest.approx(0.9, abs=2e-3)
    assert law.mu_cox == pytest.approx(60e-6, rel=0.02)


@pytest.mark.parametrize("last, passes", [(0.99, True), (1.01, False)])
def test_square_law_sweep_end_limit(last, passes):
    # sqrt(I) steepens to the end, and its last step is a little under or
    # over the step before it
    vsg = np.linspace(0.0, 1.8, 181)
    root = (vsg / 1.8) ** 3 * 1e-3
    root[-1] = root[-2] + last * (root[-2] - root[-3])
    if passes:
        assert square_law(vsg, root ** 2, 20).vsg == vsg[-2]
    else:
        rejects("still steepens at the sweep end", square_law, vsg, root ** 2, 20)


@pytest.mark.parametrize("vsg, current, phrase", [
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 1e-9, 4e-9, -9e-9, 1.6e-8], "current must not be negative"),
    ([0.0, 0.1, 0.2, 0.2, 0.4], [0.0, 1e-9, 4e-9, 9e-9, 1.6e-8], "vsg must rise strictly"),
    ([0.0, 0.1, 0.2, 0.3],      [0.0, 1e-9, 4e-9, 9e-9],         "at least 5 points"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 1e-9, 4e-9, 9e-9],         "of one length"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [1e-6] * 5,                      "does not rise"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 1e-9, float("nan"), 9e-9, 1.6e-8], "current must be finite"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], ["0", "1n", "4n", "9n", "16n"], "current must be numeric"),
])
def test_square_law_rejects_bad_input(vsg, current, phrase):
    rejects(phrase, square_law, vsg, current, 20)


def test_square_law_needs_one_aspect_ratio():
    vsg = np.linspace(0.0, 1.8, 181)
    rejects("w_over_l must be positive", square_law, vsg, built_device(vsg), 0)
    rejects("w_over_l must be one number", square_law, vsg, built_device(vsg), [20, 20])


# ----------------------------------------------------------------------------
# Fit over a given span
# ----------------------------------------------------------------------------

def test_span_fit_on_one_wall_recovers_the_parabola():
    # The vertex at -0.45 V lies well below the span of -0.1 to 0.4 V
    capacitance = C_BUILT + A_BUILT * (SWEEP + B_BUILT) ** 2
    fit = fit_span(SWEEP, capacitance, -0.1, 0.4)
    assert isinstance(fit, SpanFit)
    assert (fit.a, fit.b, fit.c) == pytest.approx((A_BUILT, B_BUILT, C_BUILT), rel=1e-9)
    assert (fit.v_low, fit.v_high) == (-0.1, 0.4)
    assert fit.points == 21
    assert fit.residual < 1e-12


def test_span_fit_takes_a_concave_knee():
    capacitance = 3e-12 - 0.3e-12 * (SWEEP - 0.6) ** 2
    fit = fit_span(SWEEP, capacitance, -0.1, 0.4)
    assert fit.a == pytest.approx(-0.3e-12, rel=1e-9)
    assert -fit.b == pytest.approx(0.6, abs=1e-9)


def test_span_fit_against_a_second_route():
    vgb, capacitance = pfet_table()
    fit = fit_span(vgb, capacitance, -1.2, 0.2, max_residual=1.0, min_points=4)
    inside = (vgb >= -1.2) & (vgb <= 0.2)
    scale = 1e-12
    (a, b, c), _ = curve_fit(lambda v, a, b, c: a * (v + b) ** 2 + c, vgb[inside], capacitance[inside] / scale,
                             p0=(1.0, 0.5, 1.0))
    assert (fit.a, fit.b, fit.c) == pytest.approx((a * scale, b, c * scale), rel=1e-6)
    fitted = fit.a * (vgb[inside] + fit.b) ** 2 + fit.c
    assert fit.residual == pytest.approx(np.sqrt(np.mean(((fitted - capacitance[inside]) / capacitance[inside]) ** 2)))


def test_span_min_points_limit():
    capacitance = smooth_valley(SWEEP)
    assert fit_span(SWEEP, capacitance, 0.0, 0.1).points == 5
    rejects("only 4 points lie in the span", fit_span, SWEEP, capacitance, 0.0, 0.075)


def test_span_residual_limit():
    capacitance = smooth_valley(SWEEP)
    residual = fit_span(SWEEP, capacitance, -0.1, 0.9, max_residual=1.0).residual
    assert residual > 1e-3
    assert fit_span(SWEEP, capacitance, -0.1, 0.9, max_residual=residual * 1.001).residual == residual
    with pytest.raises(moscap.ResidualTooLarge) as raised:
        fit_span(SWEEP, capacitance, -0.1, 0.9, max_residual=residual * 0.999)
    assert raised.value.fit.residual == residual
    assert "span fit residual" in str(raised.value)


@pytest.mark.parametrize("low, high, passes", [
    (-1.8 - 0.5e-6, 0.0, True), (-1.8 - 2e-6, 0.0, False),
    (0.0, 1.8 + 0.5e-6, True), (0.0, 1.8 + 2e-6, False),
])
def test_span_within_the_sweep_limit(low, high, passes):
    capacitance = smooth_valley(SWEEP)
    if passes:
        fit_span(SWEEP, capacitance, low, high, max_residual=1.0)
    else:
        rejects("reaches outside the sweep", fit_span, SWEEP, capacitance, low, high)


@pytest.mark.parametrize("low, high, passes", [(-0.1, 0.4, True), (0.4, -0.1, False), (0.2, 0.2, False)])
def test_span_must_rise(low, high, passes):
    capacitance = C_BUILT + A_BUILT * (SWEEP + B_BUILT) ** 2
    if passes:
        fit_span(SWEEP, capacitance, low, high)
    else:
        rejects("the span must rise", fit_span, SWEEP, capacitance, low, high)


@pytest.mark.parametrize("bow, passes", [(1 + 1e-3, True), (1 - 1e-3, False)])
def test_span_straight_line_limit(bow, passes):
    # Over 0 to 0.4 V the half span is 0.2 V, and C is 1 pF at the centre
    capacitance = 1e-12 + 0.2e-12 * (SWEEP - 0.2) + moscap.MIN_BOW * bow * 1e-12 / 0.04 * (SWEEP - 0.2) ** 2
    if passes:
        fit_span(SWEEP, capacitance, 0.0, 0.4)
    else:
        rejects("is a straight line", fit_span, SWEEP, capacitance, 0.0, 0.4)


@pytest.mark.parametrize("low, high, phrase", [
    (float("nan"), 0.4, "v_low must be finite"),
    (-0.1, "0.4", "v_high must be numeric"),
    ([-0.1, 0.0], 0.4, "single numbers"),
])
def test_span_rejects_bad_ends(low, high, phrase):
    rejects(phrase, fit_span, SWEEP, smooth_valley(SWEEP), low, high)


def test_span_rejects_a_garbled_curve():
    rejects("vgb must rise strictly", fit_span, *garbled("unsorted"), -1.2, 0.2)


def test_cc1_capacitance_inside_a_span_fit_only():
    fit = SpanFit(a=2e-12, b=0.5, c=1e-12, v_low=-0.1, v_high=0.4, residual=0.0, points=21)
    assert cc1_capacitance(fit, -0.1) == pytest.approx(1.32e-12, rel=1e-12)
    rejects("outside the fitted span", cc1_capacitance, fit, 0.4 + 1e-9)


# ----------------------------------------------------------------------------
# Fit on known curves
# ----------------------------------------------------------------------------

def test_fit_recovers_synthetic_valley():
    capacitance = smooth_valley(SWEEP)
    v_low, v_high = built_edges(SWEEP, capacitance)
    fit = fit_depletion(SWEEP, capacitance)

    assert fit.a == pytest.approx(A_BUILT, rel=FIT_TOLERANCE)
    assert fit.b == pytest.approx(B_BUILT, abs=FIT_TOLERANCE)
    assert fit.c == pytest.approx(C_BUILT, rel=FIT_TOLERANCE)
    assert fit.v_low == pytest.approx(v_low, abs=EDGE_TOLERANCE)
    assert fit.v_high == pytest.approx(v_high, abs=EDGE_TOLERANCE)
    assert fit.points == np.count_nonzero((SWEEP >= v_low) & (SWEEP <= v_high))
    assert fit.residual < 1e-9


def test_fit_on_pfet_table():
    vgb, capacitance = pfet_table()
    fit = fit_depletion(vgb, capacitance)

    # Edges by hand, in fF/um2: 1.9 + 0.4 (7.5 - 1.9) = 4.14 between -1.2 V
    # (6.4) and -0.8 V (2.6), and 1.9 + 0.4 (8.3 - 1.9) = 4.46 between 0 V
    # (3.3) and 0.2 V (6.2).
    assert fit.v_low == pytest.approx(-1.2 + (6.4 - 4.14) / (6.4 - 2.6) * 0.4, abs=1e-9)
    assert fit.v_high == pytest.approx((4.46 - 3.3) / (6.2 - 3.3) * 0.2, abs=1e-9)
    assert fit.points == 5

    # Vertex form fitted directly, a second route to a, b and c
    inside = (vgb >= fit.v_low) & (vgb <= fit.v_high)
    scale = 1e-12
    (a, b, c), _ = curve_fit(lambda v, a, b, c: a * (v + b) ** 2 + c, vgb[inside], capacitance[inside] / scale,
                             p0=(1.0, 0.0, 1.0))
    assert fit.a == pytest.approx(a * scale, rel=1e-6)
    assert fit.b == pytest.approx(b, abs=1e-6)
    assert fit.c == pytest.approx(c * scale, rel=1e-6)

    fitted = fit.a * (vgb[inside] + fit.b) ** 2 + fit.c
    relative = (fitted - capacitance[inside]) / capacitance[inside]
    assert fit.residual == pytest.approx(np.sqrt(np.mean(relative ** 2)), rel=1e-9)

    assert (fit.a, fit.b, fit.c, fit.residual) == pytest.approx((2.9857e-12, 0.46632, 0.80401e-12, 0.015623),
                                                                rel=1e-4)
    assert -0.6 < -fit.b < -0.4


def test_fit_on_dense_pfet_curve():
    # A monotone cubic through the table stands in for a dense ngspice sweep
    vgb, capacitance = pfet_table()
    dense = np.linspace(-1.8, 1.2, 121)
    fit = fit_depletion(dense, PchipInterpolator(vgb, capacitance)(dense))
    table = fit_depletion(vgb, capacitance)
    assert fit.v_low == pytest.approx(table.v_low, abs=0.02)
    assert fit.v_high == pytest.approx(table.v_high, abs=0.02)
    assert fit.b == pytest.approx(table.b, abs=0.02)
    assert fit.points > 30
    assert fit.residual < moscap.MAX_RESIDUAL


def test_cc1_capacitance_against_hand_calculation():
    # 2 pF/V2 x (-0.1 + 0.5)^2 + 1 pF = 1.32 pF
    fit = DepletionFit(a=2e-12, b=0.5, c=1e-12, v_low=-0.9, v_high=0.1, residual=0.0, points=5)
    assert cc1_capacitance(fit, -0.1) == pytest.approx(1.32e-12, rel=1e-12)
    assert np.allclose(cc1_capacitance(fit, [-0.5, 0.1]), [1e-12, 1.72e-12], rtol=1e-12, atol=0)


def test_cc1_capacitance_only_inside_region():
    fit = DepletionFit(a=2e-12, b=0.5, c=1e-12, v_low=-0.9, v_high=0.1, residual=0.0, points=5)
    cc1_capacitance(fit, [-0.9, 0.1])
    rejects("outside the depletion region", cc1_capacitance, fit, 0.1 + 1e-9)
    rejects("outside the depletion region", cc1_capacitance, fit, [-0.2, -0.9 - 1e-9])
    rejects("DepletionFit", cc1_capacitance, (2e-12, 0.5, 1e-12), 0.0)


# ----------------------------------------------------------------------------
# Fit limits
# ----------------------------------------------------------------------------

def test_min_points_limit():
    vgb, capacitance = pfet_table()
    assert fit_depletion(vgb, capacitance, min_points=5).points == 5
    message = rejects("depletion region", fit_depletion, vgb, capacitance, min_points=6)
    assert "only 5 points" in message and "at least 6" in message


def test_min_points_argument():
    capacitance = smooth_valley(SWEEP)
    fit_depletion(SWEEP, capacitance, min_points=moscap.FEWEST_POINTS)
    rejects("min_points must be at least", fit_depletion, SWEEP, capacitance,
            min_points=moscap.FEWEST_POINTS - 1)
    rejects("min_points must be an integer", fit_depletion, SWEEP, capacitance, min_points=5.0)


def test_residual_limit():
    vgb, capacitance = pfet_table()
    residual = fit_depletion(vgb, capacitance, max_residual=1.0).residual
    assert fit_depletion(vgb, capacitance, max_residual=residual * 1.001).residual == residual
    message = rejects("exceeds max_residual", fit_depletion, vgb, capacitance, max_residual=residual * 0.999)
    assert f"{residual:.6g}" in message and f"{residual * 0.999:.6g}" in message


def test_residual_over_limit_keeps_the_best_fit():
    vgb, capacitance = pfet_table()
    best = fit_depletion(vgb, capacitance, max_residual=1.0)
    with pytest.raises(moscap.ResidualTooLarge) as raised:
        fit_depletion(vgb, capacitance, max_residual=best.residual * 0.999)
    assert raised.value.fit == best
    assert isinstance(raised.value, KensizeError)


@pytest.mark.parametrize("limit", [0.0, -0.05, float("nan"), "5%", [0.05]])
def test_max_residual_argument(limit):
    vgb, capacitance = pfet_table()
    rejects("max_residual", fit_depletion, vgb, capacitance, max_residual=limit)


def test_residual_limit_default_passes_pfet_table():
    vgb, capacitance = pfet_table()
    assert fit_depletion(vgb, capacitance).residual < moscap.MAX_RESIDUAL


@pytest.mark.parametrize("nudge, inside", [(1 - 1e-9, True), (1 + 1e-9, False)])
def test_edge_fraction_limit(nudge, inside):
    vgb = np.linspace(-1.5, 1.5, 61)
    a, b, c = 2e-12, 0.25, 1e-12
    probe = int(np.argmin(np.abs(vgb - 0.25)))
    level = c + a * (vgb[probe] + b) ** 2
    plateau = c + (level - c) / moscap.EDGE_FRACTION
    capacitance = clipped_valley(vgb, a, b, c, 3e-12, plateau)
    capacitance[probe] = level * nudge

    fit = fit_depletion(vgb, capacitance)
    if inside:
        assert vgb[probe] <= fit.v_high < vgb[probe + 1]
    else:
        assert vgb[probe - 1] < fit.v_high < vgb[probe]
    assert fit.points == np.count_nonzero((vgb >= fit.v_low) & (vgb <= vgb[probe - 1])) + inside


@pytest.mark.parametrize("nudge, passes", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_min_rise_limit(nudge, passes):
    vgb = np.linspace(-1.5, 1.5, 61)
    c = 1e-12
    capacitance = clipped_valley(vgb, 2e-12, 0.25, c, 3e-12, c * (1 + moscap.MIN_RISE) * nudge)
    if passes:
        assert fit_depletion(vgb, capacitance).v_high < 0.0
    else:
        rejects("on the high Vgb side C rises only", fit_depletion, vgb, capacitance)


@pytest.mark.parametrize("nudge, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_plateau_slope_limit(nudge, passes):
    vgb = np.linspace(-1.5, 1.5, 61)
    capacitance = clipped_valley(vgb, 2e-12, 0.25, 1e-12, 3e-12, 3.2e-12)
    minimum = int(np.argmin(capacitance))
    rates = np.diff(capacitance[minimum:]) / np.diff(vgb[minimum:])
    step = vgb[-1] - vgb[-2]
    capacitance[-1] = capacitance[-2] + moscap.PLATEAU_SLOPE_FRACTION * rates.max() * nudge * step
    if passes:
        fit_depletion(vgb, capacitance)
    else:
        rejects("no plateau on the high Vgb side", fit_depletion, vgb, capacitance)


def test_sweep_ending_on_the_wall_fails():
    capacitance = smooth_valley(SWEEP)
    stop = np.searchsorted(SWEEP, -1.1)
    rejects("no plateau on the low Vgb side", fit_depletion, SWEEP[stop:], capacitance[stop:])


def test_concave_region_fails():
    vgb = np.linspace(-1.0, 1.0, 21)
    capacitance = np.where(np.abs(vgb) <= 0.5 + 1e-9, 5e-12 - 4e-12 * np.abs(vgb), 10e-12)
    rejects("does not curve upwards", fit_depletion, vgb, capacitance)


@pytest.mark.parametrize("nudge, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_vertex_inside_region_limit(nudge, passes):
    # One step from the minimum to a flat wall puts v_low 0.4 of a step out,
    # and the quadratic on the other side sets the vertex.
    vgb = np.linspace(-1.5, 1.5, 61)
    centre = 30
    step = vgb[centre] - vgb[centre - 1]
    vertex = vgb[centre] - moscap.EDGE_FRACTION * step * nudge
    capacitance = np.where(vgb < vgb[centre], 3e-12, np.minimum(1e-12 + 2e-12 * (vgb - vertex) ** 2, 3.2e-12))
    if passes:
        fit = fit_depletion(vgb, capacitance)
        assert -fit.b == pytest.approx(vertex, abs=1e-9)
        assert fit.v_low <= -fit.b
    else:
        rejects("lies outside the region", fit_depletion, vgb, capacitance)


@pytest.mark.parametrize("scale, passes", [(1 - 1e-9, True), (1 + 1e-9, False)])
def test_capacitance_unit_limit(scale, passes):
    vgb, capacitance = pfet_table()
    capacitance = capacitance * (moscap.MAX_CAPACITANCE / capacitance.max()) * scale
    if passes:
        fit_depletion(vgb, capacitance)
    else:
        rejects("must be in F", fit_depletion, vgb, capacitance)


@pytest.mark.parametrize("end, passes", [(moscap.MAX_VGB, True), (moscap.MAX_VGB + 1e-9, False)])
def test_vgb_unit_limit(end, passes):
    vgb, capacitance = pfet_table()
    vgb = np.append(vgb, end)
    capacitance = np.append(capacitance, capacitance[-1])
    if passes:
        fit_depletion(vgb, capacitance)
    else:
        rejects("must be in V", fit_depletion, vgb, capacitance)


# ----------------------------------------------------------------------------
# No depletion region
# ----------------------------------------------------------------------------

def test_monotonic_rising_curve_fails():
    rejects("minimum lies at the sweep edge", fit_depletion, SWEEP, 1e-12 * (2.0 + np.tanh(3.0 * SWEEP)))


def test_monotonic_falling_curve_fails():
    rejects("minimum lies at the sweep edge", fit_depletion, SWEEP, 1e-12 * (2.0 - np.tanh(3.0 * SWEEP)))


def test_flat_curve_fails():
    rejects("C is flat", fit_depletion, SWEEP, np.full(SWEEP.size, 2e-12))


def test_shallow_valley_fails():
    capacitance = 2e-12 * (1 + 0.9 * moscap.MIN_RISE * np.tanh(SWEEP ** 2))
    rejects("C is flat", fit_depletion, SWEEP, capacitance)


def test_minimum_at_sweep_edge_fails():
    capacitance = smooth_valley(SWEEP)
    start = int(np.argmin(capacitance))
    rejects("minimum lies at the sweep edge", fit_depletion, SWEEP[start:], capacitance[start:])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def garbled(kind):
    vgb, capacitance = pfet_table()
    vgb, capacitance = list(vgb), list(capacitance)
    if kind == "nan vgb":
        vgb[3] = float("nan")
    elif kind == "inf capacitance":
        capacitance[4] = float("inf")
    elif kind == "string":
        capacitance[2] = "1.1p"
    elif kind == "none":
        vgb[0] = None
    elif kind == "unsorted":
        vgb[3], vgb[4] = vgb[4], vgb[3]
    elif kind == "falling sweep":
        vgb, capacitance = vgb[::-1], capacitance[::-1]
    elif kind == "duplicate":
        vgb[4] = vgb[3]
    elif kind == "mismatched":
        capacitance = capacitance[:-1]
    elif kind == "negative capacitance":
        capacitance[5] = -capacitance[5]
    elif kind == "two-dimensional":
        vgb, capacitance = [vgb, vgb], [capacitance, capacitance]
    elif kind == "empty":
        vgb, capacitance = [], []
    return vgb, capacitance


@pytest.mark.parametrize("kind, phrase", [
    ("nan vgb", "vgb must be finite"),
    ("inf capacitance", "capacitance must be finite"),
    ("string", "capacitance must be numeric"),
    ("none", "vgb must be numeric"),
    ("unsorted", "vgb must rise strictly"),
    ("falling sweep", "vgb must rise strictly"),
    ("duplicate", "vgb must rise strictly"),
    ("mismatched", "vgb has 10 points but capacitance has 9"),
    ("negative capacitance", "capacitance must be positive"),
    ("two-dimensional", "one-dimensional"),
    ("empty", "at least 3 points"),
])
def test_garbled_curve_fails(kind, phrase):
    rejects(phrase, fit_depletion, *garbled(kind))


# ----------------------------------------------------------------------------
# Depletion over the load range
# ----------------------------------------------------------------------------

# Mi4 at 10 uA and W/L = 40 gives 0.05 V of overdrive, so Vgb = 0.05 V at no
# load. The pass device sets how far Vgb falls by 10 mA.

def test_sizes_that_stay_in_depletion():
    check = depletion_check(REGION, 10e-6, None, MU_COX, 40, 5000)
    assert check.loads.size == 101 and check.loads[-1] == pytest.approx(10e-3)
    assert check.in_depletion and check.inside.all()
    assert check.first_out_load is None and check.first_out_edge is None
    assert check.vgb[0] == pytest.approx(0.05, abs=1e-9)
    assert check.vgb[-1] == pytest.approx(-0.15, abs=1e-9)
    assert check.least_margin == pytest.approx(0.03, abs=1e-9)
    assert check.least_margin_load == 0.0
    assert check.falls_with_load


def test_sizes_that_leave_at_heavy_load():
    # W/L = 125: Vgb = 0.05 - sqrt(2 I / 12.5 mA/V2) reaches -0.95 V at 6.25 mA
    check = depletion_check(REGION, 10e-6, None, MU_COX, 40, 125)
    assert not check.in_depletion
    assert check.first_out_load == pytest.approx(6.3e-3)
    assert check.first_out_edge == "v_low"
    first = int(np.argmax(~check.inside))
    assert check.vgb[first] == pytest.approx(0.05 - np.sqrt(2 * 6.3e-3 / 12.5e-3), abs=1e-9)
    assert check.inside[first - 1]
    assert check.least_margin < 0 and check.least_margin_load == pytest.approx(10e-3)


def test_sizes_that_leave_at_light_load():
    # Mi4 at 40 uA: Vgb = 0.1 V at no load, above v_high until 0.1 mA
    check = depletion_check(REGION, 40e-6, None, MU_COX, 40, 5000)
    assert not check.in_depletion
    assert check.first_out_load == 0.0
    assert check.first_out_edge == "v_high"
    assert check.least_margin == pytest.approx(0.08 - 0.10, abs=1e-9)
    assert check.inside[check.loads >= 0.1e-3 + 1e-12].all()


@pytest.mark.parametrize("loads", [[0.0, 10e-3], [10e-3, 0.0]])
def test_least_margin_light_load_binds(loads):
    # Margins 0.03 V at no load and 0.23 V at 10 mA
    check = depletion_check(REGION, 10e-6, loads, MU_COX, 40, 5000)
    assert check.least_margin == pytest.approx(0.03, abs=1e-9)
    assert check.least_margin_load == 0.0


@pytest.mark.parametrize("loads", [[0.0, 10e-3], [10e-3, 0.0]])
def test_least_margin_heavy_load_binds(loads):
    # W/L = 210: Vgb = 0.05 - sqrt(20 mA / 21 mA/V2) = -0.9259 V at 10 mA,
    # margin 0.0241 V against 0.03 V at no load
    check = depletion_check(REGION, 10e-6, loads, MU_COX, 40, 210)
    vgb_full = 0.05 - np.sqrt(2 * 10e-3 / 21e-3)
    assert check.least_margin == pytest.approx(vgb_full + 0.95, abs=1e-9)
    assert check.least_margin < 0.03
    assert check.least_margin_load == 10e-3


@pytest.mark.parametrize("loads", [[6e-3, 7e-3, 8e-3], [8e-3, 7e-3, 6e-3]])
def test_first_out_load_in_either_order(loads):
    check = depletion_check(REGION, 10e-6, loads, MU_COX, 40, 125)
    assert check.first_out_load == 7e-3
    assert check.first_out_edge == "v_low"
    assert check.least_margin_load == 8e-3


@pytest.mark.parametrize("nudge, falls", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_falls_with_load_limit(nudge, falls):
    # W/L = 500: Vgb reaches the vertex -0.45 V at 6.25 mA
    check = depletion_check(REGION, 10e-6, [0.0, 6.25e-3 * nudge], MU_COX, 40, 500)
    assert check.in_depletion
    assert check.falls_with_load is falls


@pytest.mark.parametrize("fit, loads, phrase", [
    ((3e-12, 0.45, 0.8e-12), [0.0], "DepletionFit"),
    (REGION, [0.0, -1e-3], "i_loads must not be negative"),
    (REGION, [0.0, float("nan")], "i_loads must be finite"),
    (REGION, [], "non-empty"),
    (REGION, "10m", "i_loads must be numeric"),
])
def test_depletion_check_rejects_bad_input(fit, loads, phrase):
    rejects(phrase, depletion_check, fit, 10e-6, loads, MU_COX, 40, 5000)
