# ============================================================================
# moscap.py  CC1 bias and depletion fit of MOS capacitors
# ============================================================================

from dataclasses import dataclass

import numpy as np

from kensize import KensizeError

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# Each depletion edge is where C, walking out from its minimum, first rises
# past EDGE_FRACTION of the way to the largest C on that side. The region so
# keeps to the lower part of each wall, where the valley is still convex.
EDGE_FRACTION          = 0.4     # of the rise from minimum to plateau
MIN_RISE               = 0.05    # plateau over minimum, each side
PLATEAU_SLOPE_FRACTION = 0.25    # slope at the sweep end over the steepest
MAX_RESIDUAL           = 0.05    # RMS of the relative error
MIN_POINTS             = 5
FEWEST_POINTS          = 4       # smallest min_points accepted
MAX_CAPACITANCE        = 1e-6    # F, catches fF or pF
MAX_VGB                = 10.0    # V, catches mV
SPAN_TOLERANCE         = 1e-6    # V, on the span ends
MIN_BOW                = 1e-6    # curvature over a span, of C at its centre
DEFAULT_LOADS          = np.linspace(0.0, 10e-3, 101)    # A


@dataclass(frozen=True)
class Parabola:
    """C = a (Vgb + b)^2 + c over [v_low, v_high] of Vgb.

    a is in F/V^2, b and the edges in V, c in F. residual is the RMS of
    (fit - data) / data over the points inside.
    """
    a:        float
    b:        float
    c:        float
    v_low:    float
    v_high:   float
    residual: float
    points:   int


@dataclass(frozen=True)
class DepletionFit(Parabola):
    """A parabola over the depletion region."""


@dataclass(frozen=True)
class SpanFit(Parabola):
    """A parabola over a given span of Vgb. The vertex -b may lie anywhere,
    and a may be negative where the span reaches the knee of a plateau."""


@dataclass(frozen=True)
class SquareLaw:
    """|V_Tp| in V and mu_p Cox in A/V^2 of one device, from its I-V."""
    vtp:    float
    mu_cox: float
    vsg:    float    # where sqrt(I) rises fastest (V)


class ResidualTooLarge(KensizeError):
    """A fit whose residual is over the limit, kept as the best figure."""

    def __init__(self, message, fit):
        super().__init__(message)
        self.fit = fit


@dataclass(frozen=True)
class DepletionCheck:
    """CC1 bias against the depletion region of a fit, one entry per load.

    margin is the distance of Vgb inside the nearer edge (negative outside).
    first_out_load is the lowest load outside the region, and first_out_edge
    names the edge it passes ("v_low" at heavy load, "v_high" at light load).
    falls_with_load holds when every Vgb lies at or above the vertex -b, so
    C_C1 falls and z1 rises as the load rises.
    """
    loads:             np.ndarray
    vgb:               np.ndarray
    inside:            np.ndarray
    margin:            np.ndarray
    in_depletion:      bool
    first_out_load:    float | None
    first_out_edge:    str | None
    least_margin:      float
    least_margin_load: float
    falls_with_load:   bool


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _odd_item(array):
    items = [item.item() if isinstance(item, np.generic) else item for item in array.flat]
    for item in items:
        try:
            float(item)
        except (TypeError, ValueError):
            return item
    return items[0] if items else array.dtype


def _numbers(name, value):
    try:
        array = np.asarray(value)
    except (TypeError, ValueError) as error:
        raise KensizeError(f"{name} is not a number or array of numbers: {error}")
    if array.dtype.kind not in "iuf":
        raise KensizeError(f"{name} must be numeric, got {_odd_item(array)!r}")
    array = array.astype(float)
    bad = array[~np.isfinite(array)]
    if bad.size:
        raise KensizeError(f"{name} must be finite, got {bad.flat[0]}")
    return array


def _quantity(name, value, positive=False):
    array = _numbers(name, value)
    if positive and np.any(array <= 0):
        raise KensizeError(f"{name} must be positive, got {array[array <= 0].flat[0]}")
    if np.any(array < 0):
        raise KensizeError(f"{name} must not be negative, got {array[array < 0].flat[0]}")
    return array


def _scalar_or_array(array):
    return float(array) if array.ndim == 0 else array


def _fit(fit, kinds=(DepletionFit,)):
    if not isinstance(fit, kinds):
        names = " or ".join(kind.__name__ for kind in kinds)
        raise KensizeError(f"expected a {names}, got {type(fit).__name__}")
    return fit


def _curve(vgb, capacitance):
    vgb = _numbers("vgb", vgb)
    capacitance = _numbers("capacitance", capacitance)
    if vgb.ndim != 1 or capacitance.ndim != 1:
        raise KensizeError("vgb and capacitance must be one-dimensional")
    if vgb.size != capacitance.size:
        raise KensizeError(f"vgb has {vgb.size} points but capacitance has {capacitance.size}")
    if vgb.size < 3:
        raise KensizeError(f"a C-V curve needs at least 3 points, got {vgb.size}")

    steps = np.diff(vgb)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise KensizeError(f"vgb must rise strictly, but {vgb[index]:g} V is followed by {vgb[index + 1]:g} V")
    if np.max(np.abs(vgb)) > MAX_VGB:
        raise KensizeError(f"vgb reaches {np.max(np.abs(vgb)):g} V, beyond {MAX_VGB:g} V (vgb must be in V)")

    if np.any(capacitance <= 0):
        raise KensizeError(f"capacitance must be positive, got {capacitance[capacitance <= 0][0]:g} F")
    if np.max(capacitance) > MAX_CAPACITANCE:
        raise KensizeError(f"capacitance reaches {np.max(capacitance):g}, beyond {MAX_CAPACITANCE:g} F "
                           "(capacitance must be in F)")
    return vgb, capacitance


# ----------------------------------------------------------------------------
# CC1 bias, equations (10) to (12)
# ----------------------------------------------------------------------------

def _overdrive(current, mu_cox, w_over_l):
    return np.sqrt(current / (mu_cox * w_over_l))


def v_o2(vdd, vtp, i_load, mu_cox, w_over_l_pass):
    """Pass gate voltage (node S) in V. vtp is |V_Tp|, mu_cox in A/V^2."""
    vdd = _quantity("vdd", vdd)
    vtp = _quantity("vtp", vtp)
    i_load = _quantity("i_load", i_load)
    mu_cox = _quantity("mu_cox", mu_cox, positive=True)
    w_over_l_pass = _quantity("w_over_l_pass", w_over_l_pass, positive=True)
    return _scalar_or_array(vdd - vtp - _overdrive(2.0 * i_load, mu_cox, w_over_l_pass))


def v_a(vdd, vtp, i_tail, mu_cox, w_over_l_i4):
    """Diode node A of the first stage in V. Each mirror side carries I_tail/2."""
    vdd = _quantity("vdd", vdd)
    vtp = _quantity("vtp", vtp)
    i_tail = _quantity("i_tail", i_tail)
    mu_cox = _quantity("mu_cox", mu_cox, positive=True)
    w_over_l_i4 = _quantity("w_over_l_i4", w_over_l_i4, positive=True)
    return _scalar_or_array(vdd - vtp - _overdrive(i_tail, mu_cox, w_over_l_i4))


def vgb_cc1(i_tail, i_load, mu_cox, w_over_l_i4, w_over_l_pass):
    """Gate-bulk voltage of CC1, V_o2 - V_A, in V. It falls as i_load rises."""
    i_tail = _quantity("i_tail", i_tail)
    i_load = _quantity("i_load", i_load)
    mu_cox = _quantity("mu_cox", mu_cox, positive=True)
    w_over_l_i4 = _quantity("w_over_l_i4", w_over_l_i4, positive=True)
    w_over_l_pass = _quantity("w_over_l_pass", w_over_l_pass, positive=True)
    return _scalar_or_array(_overdrive(i_tail, mu_cox, w_over_l_i4)
                            - _overdrive(2.0 * i_load, mu_cox, w_over_l_pass))


def vgb_own_thresholds(vdd, i_tail, i_load, vtp_i4, vtp_pass, mu_cox_i4, mu_cox_pass, w_over_l_i4,
                       w_over_l_pass):
    """V_o2 - V_A in V, with its own |V_Tp| and mu_p Cox for Mi4 and for the pass device.

    Equation (12) is the case of equal thresholds and equal mu_p Cox, where
    VDD drops out. With unequal thresholds V_gb moves by |V_Tp,i4| - |V_Tp,P|.
    """
    return _scalar_or_array(np.asarray(v_o2(vdd, vtp_pass, i_load, mu_cox_pass, w_over_l_pass))
                            - np.asarray(v_a(vdd, vtp_i4, i_tail, mu_cox_i4, w_over_l_i4)))


def square_law(vsg, current, w_over_l):
    """|V_Tp| and mu_p Cox of a device in saturation, from I against V_SG.

    The tangent to sqrt(I) where it rises fastest crosses zero at |V_Tp|,
    and its slope s gives mu_p Cox = 2 s^2 / (W/L).
    """
    vsg = _numbers("vsg", vsg)
    current = _numbers("current", current)
    w_over_l = _quantity("w_over_l", w_over_l, positive=True)
    if vsg.ndim != 1 or current.ndim != 1 or vsg.size != current.size:
        raise KensizeError(f"vsg and current must be one-dimensional and of one length, "
                           f"got {vsg.shape} and {current.shape}")
    if vsg.size < 5:
        raise KensizeError(f"an I-V curve needs at least 5 points, got {vsg.size}")
    if np.any(np.diff(vsg) <= 0):
        raise KensizeError("vsg must rise strictly")
    if np.any(current < 0):
        raise KensizeError(f"current must not be negative, got {current[current < 0][0]:g} A")
    if w_over_l.ndim != 0:
        raise KensizeError("w_over_l must be one number")

    root = np.sqrt(current)
    slope = np.gradient(root, vsg)
    steepest = int(np.argmax(slope))
    if not slope[steepest] > 0:
        raise KensizeError("the current does not rise with vsg")

    # A maximum on the last point means sqrt(I) was still steepening when
    # the sweep stopped, so the tangent would be taken too early.
    if steepest == vsg.size - 1:
        raise KensizeError(f"sqrt(I) still steepens at the sweep end (V_SG = {vsg[-1]:g} V), sweep further")
    vtp = float(vsg[steepest] - root[steepest] / slope[steepest])
    mu_cox = float(2.0 * slope[steepest] ** 2 / w_over_l)
    return SquareLaw(vtp=vtp, mu_cox=mu_cox, vsg=float(vsg[steepest]))


# ----------------------------------------------------------------------------
# Depletion region
# ----------------------------------------------------------------------------

def _edge(vgb, capacitance, side):
    """Edge of one side, given the curve from the minimum outwards.

    Returns the edge voltage and the number of samples past the minimum that
    lie inside it.
    """
    minimum = capacitance[0]
    plateau = np.max(capacitance[1:])
    rise = (plateau - minimum) / minimum
    if rise < MIN_RISE:
        raise KensizeError(f"no depletion region: on the {side} side C rises only {rise:.2%} above its "
                           f"minimum of {minimum:.4g} F (at least {MIN_RISE:.0%} needed)")

    # The sweep must end on a plateau, because an edge measured against a
    # wall that is still rising lies too far in.
    rates = np.diff(capacitance) / np.abs(np.diff(vgb))
    steepest = np.max(rates)
    if rates[-1] > PLATEAU_SLOPE_FRACTION * steepest:
        raise KensizeError(f"no plateau on the {side} side: C still rises {rates[-1]:.4g} F/V at the sweep end "
                           f"(Vgb = {vgb[-1]:g} V), {rates[-1] / steepest:.1%} of its steepest rise "
                           f"(at most {PLATEAU_SLOPE_FRACTION:.0%})")

    level = minimum + EDGE_FRACTION * (plateau - minimum)
    outside = int(np.argmax(capacitance > level))
    inner = outside - 1
    share = (level - capacitance[inner]) / (capacitance[outside] - capacitance[inner])
    return float(vgb[inner] + share * (vgb[outside] - vgb[inner])), inner


def _depletion_region(vgb, capacitance):
    depth = (np.max(capacitance) - np.min(capacitance)) / np.min(capacitance)
    if depth < MIN_RISE:
        raise KensizeError(f"no depletion region: C is flat, varying {depth:.2%} over the sweep "
                           f"(at least {MIN_RISE:.0%} needed)")

    minimum = int(np.argmin(capacitance))
    if minimum in (0, vgb.size - 1):
        raise KensizeError(f"no depletion region: the C minimum lies at the sweep edge "
                           f"(Vgb = {vgb[minimum]:g} V), so C is monotonic there")

    v_low, below = _edge(vgb[minimum::-1], capacitance[minimum::-1], "low Vgb")
    v_high, above = _edge(vgb[minimum:], capacitance[minimum:], "high Vgb")
    return v_low, v_high, slice(minimum - below, minimum + above + 1)


# ----------------------------------------------------------------------------
# Fit, equation (13)
# ----------------------------------------------------------------------------

def fit_depletion(vgb, capacitance, *, max_residual=MAX_RESIDUAL, min_points=MIN_POINTS):
    """Fit C = a (Vgb + b)^2 + c over the depletion region of a C-V sweep.

    vgb in V, strictly rising, and capacitance in F. The edges are found
    from the data by the EDGE_FRACTION rule. The fit is least squares in C.
    """
    if isinstance(min_points, bool) or not isinstance(min_points, (int, np.integer)):
        raise KensizeError(f"min_points must be an integer, got {min_points!r}")
    if min_points < FEWEST_POINTS:
        raise KensizeError(f"min_points must be at least {FEWEST_POINTS}, so the residual has a degree "
                           f"of freedom, got {min_points}")
    limit = _numbers("max_residual", max_residual)
    if limit.ndim != 0 or limit <= 0:
        raise KensizeError(f"max_residual must be one positive number, got {max_residual!r}")
    vgb, capacitance = _curve(vgb, capacitance)

    v_low, v_high, region = _depletion_region(vgb, capacitance)
    voltages = vgb[region]
    values = capacitance[region]
    if voltages.size < min_points:
        raise KensizeError(f"only {voltages.size} points lie in the depletion region "
                           f"{v_low:.4g} V to {v_high:.4g} V, at least {min_points} needed")

    # Centred Vgb keeps the normal equations well conditioned
    centre = float(np.mean(voltages))
    square, linear, constant = np.polyfit(voltages - centre, values, 2)
    if not square > 0:
        raise KensizeError(f"no depletion valley: C over {v_low:.4g} V to {v_high:.4g} V does not curve "
                           f"upwards (a = {square:.4g} F/V^2)")
    a = float(square)
    b = float(linear / (2.0 * square) - centre)
    c = float(constant - linear ** 2 / (4.0 * square))

    # A wall sampled by a single step can leave the vertex outside the
    # region, and then c is not the least capacitance in depletion.
    if not v_low <= -b <= v_high:
        raise KensizeError(f"depletion fit minimum at Vgb = {-b:.4g} V lies outside the region {v_low:.4g} V "
                           f"to {v_high:.4g} V, so the valley needs a finer sweep")

    fitted = a * (voltages + b) ** 2 + c
    residual = float(np.sqrt(np.mean(((fitted - values) / values) ** 2)))
    fit = DepletionFit(a=a, b=b, c=c, v_low=v_low, v_high=v_high, residual=residual,
                       points=int(voltages.size))
    if residual > limit:
        raise ResidualTooLarge(f"depletion fit residual {residual:.6g} exceeds max_residual {float(limit):.6g} "
                               f"over {v_low:.4g} V to {v_high:.4g} V", fit)
    return fit


# ----------------------------------------------------------------------------
# Fit over a given span
# ----------------------------------------------------------------------------

def fit_span(vgb, capacitance, v_low, v_high, *, max_residual=MAX_RESIDUAL, min_points=MIN_POINTS):
    """Fit C = a (Vgb + b)^2 + c over the sweep points from v_low to v_high.

    The span is the range of Vgb that a capacitor sees in use, which may lie
    on one wall of the valley, so the vertex is not required inside it.
    """
    if isinstance(min_points, bool) or not isinstance(min_points, (int, np.integer)):
        raise KensizeError(f"min_points must be an integer, got {min_points!r}")
    if min_points < FEWEST_POINTS:
        raise KensizeError(f"min_points must be at least {FEWEST_POINTS}, so the residual has a degree "
                           f"of freedom, got {min_points}")
    limit = _numbers("max_residual", max_residual)
    if limit.ndim != 0 or limit <= 0:
        raise KensizeError(f"max_residual must be one positive number, got {max_residual!r}")
    vgb, capacitance = _curve(vgb, capacitance)
    low = _numbers("v_low", v_low)
    high = _numbers("v_high", v_high)
    if low.ndim != 0 or high.ndim != 0:
        raise KensizeError("v_low and v_high must be single numbers")
    low, high = float(low), float(high)
    if not low < high:
        raise KensizeError(f"the span must rise, got {low:g} V to {high:g} V")
    if low < vgb[0] - SPAN_TOLERANCE or high > vgb[-1] + SPAN_TOLERANCE:
        raise KensizeError(f"the span {low:.4g} V to {high:.4g} V reaches outside the sweep "
                           f"{vgb[0]:g} V to {vgb[-1]:g} V")

    inside = (vgb >= low - SPAN_TOLERANCE) & (vgb <= high + SPAN_TOLERANCE)
    voltages = vgb[inside]
    values = capacitance[inside]
    if voltages.size < min_points:
        raise KensizeError(f"only {voltages.size} points lie in the span {low:.4g} V to {high:.4g} V, "
                           f"at least {min_points} needed")

    # A straight line has no vertex, and a nearly straight one puts it so far
    # out that c loses its digits to the cancellation.
    centre = float(np.mean(voltages))
    square, linear, constant = np.polyfit(voltages - centre, values, 2)
    bow = abs(square) * (0.5 * (voltages[-1] - voltages[0])) ** 2
    if bow < MIN_BOW * abs(constant):
        raise KensizeError(f"C is a straight line over {low:.4g} V to {high:.4g} V (it bows {bow / abs(constant):.2g} "
                           f"of itself, under {MIN_BOW:g}), so a (Vgb + b)^2 + c has no usable vertex")
    a = float(square)
    b = float(linear / (2.0 * square) - centre)
    c = float(constant - linear ** 2 / (4.0 * square))

    fitted = a * (voltages + b) ** 2 + c
    residual = float(np.sqrt(np.mean(((fitted - values) / values) ** 2)))
    fit = SpanFit(a=a, b=b, c=c, v_low=low, v_high=high, residual=residual, points=int(voltages.size))
    if residual > limit:
        raise ResidualTooLarge(f"span fit residual {residual:.6g} exceeds max_residual {float(limit):.6g} "
                               f"over {low:.4g} V to {high:.4g} V", fit)
    return fit


def cc1_capacitance(fit, vgb):
    """C_C1 in F from a depletion or span fit. vgb must lie inside [v_low, v_high]."""
    fit = _fit(fit, (DepletionFit, SpanFit))
    vgb = _numbers("vgb", vgb)
    outside = vgb[(vgb < fit.v_low) | (vgb > fit.v_high)]
    if outside.size:
        where = "depletion region" if isinstance(fit, DepletionFit) else "fitted span"
        raise KensizeError(f"Vgb = {outside.flat[0]:.4g} V lies outside the {where} "
                           f"{fit.v_low:.4g} V to {fit.v_high:.4g} V, where the fit does not hold")
    return _scalar_or_array(fit.a * (vgb + fit.b) ** 2 + fit.c)


# ----------------------------------------------------------------------------
# Depletion over the load range
# ----------------------------------------------------------------------------

def depletion_check(fit, i_tail, i_loads, mu_cox, w_over_l_i4, w_over_l_pass):
    """Vgb of CC1 at each load against [v_low, v_high] of a fit.

    i_loads in A, None for 0 to 10 mA in 0.1 mA steps. Loads may come in
    any order.
    """
    fit = _fit(fit)
    loads = _quantity("i_loads", DEFAULT_LOADS if i_loads is None else i_loads)
    if loads.ndim != 1 or loads.size == 0:
        raise KensizeError("i_loads must be a non-empty list of load currents")
    vgb = np.asarray(vgb_cc1(i_tail, loads, mu_cox, w_over_l_i4, w_over_l_pass), dtype=float)

    margin = np.minimum(vgb - fit.v_low, fit.v_high - vgb)
    inside = margin >= 0

    # Ties go to the lower load
    order = np.lexsort((loads, margin))
    least = int(order[0])

    first_out_load = None
    first_out_edge = None
    if not np.all(inside):
        first = int(np.flatnonzero(~inside)[np.argmin(loads[~inside])])
        first_out_load = float(loads[first])
        first_out_edge = "v_low" if vgb[first] < fit.v_low else "v_high"

    return DepletionCheck(loads=loads, vgb=vgb, inside=inside, margin=margin,
                          in_depletion=bool(np.all(inside)),
                          first_out_load=first_out_load, first_out_edge=first_out_edge,
                          least_margin=float(margin[least]), least_margin_load=float(loads[least]),
                          falls_with_load=bool(np.all(vgb >= -fit.b)))
