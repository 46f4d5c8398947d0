# ============================================================================
# loop.py  Printed and circuit loop models of the LDO
# ============================================================================

import functools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import mpmath
import numpy as np
import sympy as sp
from sympy.polys.matrices import DomainMatrix
from scipy.optimize import brentq, minimize_scalar

from kensize import KensizeError

# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

gm_i, gm_S, gm_P, gm_A = sp.symbols("gm_i gm_S gm_P gm_A", positive=True)
R_i, R_S, R_L, R_F1, R_F2, R_C1 = sp.symbols("R_i R_S R_L R_F1 R_F2 R_C1", positive=True)
C_i, C_S, C_L, C_C1, C_C2, C_A = sp.symbols("C_i C_S C_L C_C1 C_C2 C_A", positive=True)
s = sp.Symbol("s")

# RC2 of zero is one of the detuned designs, so it may not be positive.
R_C2 = sp.Symbol("R_C2", nonnegative=True)

# Elements of the regulator's own amplifier, which the paper's circuit lacks
C_GD, C_X1, C_X2, C_F, k_M, gm_SA, C_SA, tau_S, tau_Z, gm_T, tau_T = sp.symbols(
    "C_GD C_X1 C_X2 C_F k_M gm_SA C_SA tau_S tau_Z gm_T tau_T", nonnegative=True)
d_i, d_T = sp.symbols("d_i d_T", real=True)

# The paper's fifteen symbols, then node A of the mirror, which only the
# circuit model uses, then the elements of the regulator's amplifier
SYMBOLS = (gm_i, gm_S, gm_P, R_i, R_S, R_L, R_F1, R_F2,
           C_i, C_S, C_L, C_C1, C_C2, R_C1, R_C2, gm_A, C_A,
           C_GD, C_X1, C_X2, C_F, k_M, gm_SA, C_SA, tau_S, tau_Z, gm_T, tau_T, d_T, d_i)
NAMES = tuple(symbol.name for symbol in SYMBOLS)
PRINTED_NAMES = NAMES[:15]
TRANSCONDUCTANCES = ("gm_i", "gm_S", "gm_P", "gm_A")
MODELS = ("printed", "circuit")

# An element set may leave these out. Their defaults are the paper's circuit:
# no gate-drain bridge of the pass device, no capacitance to ground at the
# inner nodes of the branches or at the divider tap, a mirror that copies
# node A into O1 in full, a second stage from O1 alone without delay, and a
# fixed tail current split evenly.
DEFAULTS = {"C_GD": 0.0, "C_X1": 0.0, "C_X2": 0.0, "C_F": 0.0, "k_M": 1.0, "gm_SA": 0.0, "C_SA": 0.0,
            "tau_S": 0.0, "tau_Z": 0.0, "gm_T": 0.0, "tau_T": 0.0, "d_T": 0.0, "d_i": 0.0}

# Shares that node A takes beyond one half, of the input current (d_i) and of
# a tail current change (d_T), O1 taking the rest
SPLITS = ("d_i", "d_T")
SPLIT_LIMIT = 0.5


def parallel(a, b):
    return a * b / (a + b)


R_out = parallel(R_L, R_F1 + R_F2)
beta = R_F2 / (R_F1 + R_F2)

# ----------------------------------------------------------------------------
# Printed model, equations (1) to (8) of the paper, section II
# ----------------------------------------------------------------------------

# The paper prints g_mL here. It is the transconductance of the pass device,
# the gm_P of equations (4) and (5).
LG0 = gm_i * gm_S * gm_P * R_i * R_S * R_out * beta

PRINTED_ZEROS = {
    "z1": 1 / (R_C1 * C_C1),
    "z2": 1 / ((R_C2 - 1 / gm_P) * C_C2),
}
PRINTED_POLES = {
    "p1": 1 / (R_S * (C_S + C_C2 * (1 + gm_P * R_out))),
    "p2": 1 / (parallel(R_out, R_S) * (C_S + C_L)),
    "p3": 1 / (R_i * C_i),
    "p4": 1 / ((C_S + C_C2) * parallel(R_C1, R_S)),
}

T_PRINTED = LG0
for _expression in PRINTED_ZEROS.values():
    T_PRINTED = T_PRINTED * (1 + s / _expression)
for _expression in PRINTED_POLES.values():
    T_PRINTED = T_PRINTED / (1 + s / _expression)

# Time constants (1/z, 1/p) are evaluated instead of the frequencies, so a
# part of zero value puts its zero or pole at infinity without a division.
_printed_gain = sp.lambdify(SYMBOLS, LG0, "numpy")
_printed_time_constants = {name: sp.lambdify(SYMBOLS, 1 / expression, "numpy")
                           for name, expression in {**PRINTED_ZEROS, **PRINTED_POLES}.items()}

# ----------------------------------------------------------------------------
# Circuit model, nodal analysis of the small-signal circuit
# ----------------------------------------------------------------------------

# Node O1 is the first-stage output, A the diode of the FB side, S the pass
# gate, X1 and X2 the inner nodes of the RC1-CC1 and RC2-CC2 branches, and FB
# the divider's tap.
NODES = ("O1", "A", "S", "VOUT", "X1", "X2", "FB")
VOLTAGES = sp.symbols("v_O1 v_A v_S v_OUT v_X1 v_X2 v_FB")


def nodal_equations(test=1, second_stage=1):
    """Currents leaving each node, with the feedback input driven by test.

    The loop is broken at the gate of the feedback input device, so the
    divider loads VOUT as it does in closed loop, and its tap FB carries the
    gate's capacitance in C_F. The mirror copies k_M times the current of
    its diode (node A) into O1, so a current that CC1 pushes into node A is
    drawn out of O1. With a
    non-inverting second stage (second_stage = 1) the feedback device Mi1
    drains into node A and the VREF device Mi2 into O1, and the CC1 current
    is negative feedback around the second stage. With an inverting second
    stage (second_stage = -1) the two input devices swap sides to keep the
    loop negative, and the CC1 current becomes positive feedback.

    The regulator's amplifier has no mirror (k_M = 0). O1 is the diode of
    its own load device and reaches node S through a mirror whose diode
    node delays it by tau_S and whose devices' drain charge leads it by
    tau_Z. Node A drives node S through a push device (gm_SA, current into
    S as A falls, and C_SA of drain charge the other way). An adaptive tail
    senses node S (gm_T, tail current falling as S rises, after the delay
    tau_T of its diode node). The input current reaches node A by a share
    of 1/2 + d_i and a change of the tail current by 1/2 + d_T, O1 taking
    the rest of each. The pass device's gate-drain capacitance C_GD joins S
    and VOUT beside the RC2 branch, and the inner nodes X1 and X2 of the
    branches carry C_X1 and C_X2 to ground.
    """
    if second_stage not in (1, -1):
        raise KensizeError(f"second_stage must be 1 or -1, not {second_stage!r}")
    v_O1, v_A, v_S, v_OUT, v_X1, v_X2, v_FB = VOLTAGES
    current_c1 = s * C_C1 * (v_X1 - v_A)
    current_c2 = s * C_C2 * (v_X2 - v_OUT)
    current_gd = s * C_GD * (v_S - v_OUT)
    current_r1 = current_c1 + s * C_X1 * v_X1
    current_r2 = current_c2 + s * C_X2 * v_X2
    tail = -gm_T * v_S / (1 + s * tau_T)
    half = sp.Rational(1, 2)
    into_a = second_stage * gm_i * test * (half + d_i) + tail * (half + d_T)
    into_o1 = -second_stage * gm_i * test * (half - d_i) + tail * (half - d_T)
    return [
        v_O1 * (1 / R_i + s * C_i) + k_M * gm_A * v_A + into_o1,
        v_A * (gm_A + s * C_A) + into_a - current_c1,
        v_S * (1 / R_S + s * C_S) - second_stage * gm_S * v_O1 * (1 - s * tau_Z) / (1 + s * tau_S)
        + (gm_SA - s * C_SA) * v_A + current_r1 + current_r2
        + current_gd,
        v_OUT * (1 / R_L + s * C_L) + (v_OUT - v_FB) / R_F1 + gm_P * v_S - current_c2 - current_gd,
        (v_X1 - v_S) + R_C1 * current_r1,
        (v_X2 - v_S) + R_C2 * current_r2,
        (v_FB - v_OUT) / R_F1 + v_FB * (1 / R_F2 + s * C_F),
    ]


@dataclass(frozen=True)
class Polynomials:
    """T(s) = N(s) / D(s), coefficients in rising powers of s."""
    numerator:   tuple
    denominator: tuple


@functools.lru_cache(maxsize=None)
def circuit_matrices(second_stage=1):
    """The nodal matrix and the same with its FB column replaced by the drive."""
    # Each row is cleared of its denominators first, which scales both
    # determinants alike and keeps the delay of the adaptive tail polynomial.
    rows = [sp.expand(sp.fraction(sp.together(equation))[0])
            for equation in nodal_equations(second_stage=second_stage)]
    matrix, right = sp.linear_eq_to_matrix(rows, VOLTAGES)
    output = matrix.copy()
    output[:, NODES.index("FB")] = right
    return matrix, output


@functools.lru_cache(maxsize=None)
def circuit_polynomials(second_stage=1):
    """Numerator and denominator of the paper's circuit, T = -v_fb / v_test.

    The elements of the regulator's own amplifier are held at their defaults,
    because the expanded polynomials of the whole model take minutes in sympy.
    circuit_coefficients solves the whole model for numeric values instead.
    """
    paper = {symbol: DEFAULTS[symbol.name] for symbol in SYMBOLS if symbol.name in DEFAULTS}
    matrix, output = (part.xreplace(paper) for part in circuit_matrices(second_stage))
    numerator = sp.Poly(-output.det(method="berkowitz"), s).all_coeffs()[::-1]
    denominator = sp.Poly(matrix.det(method="berkowitz"), s).all_coeffs()[::-1]
    return Polynomials(tuple(numerator), tuple(denominator))


def circuit_loop_gain():
    """T(s) of the circuit model as one sympy expression."""
    polynomials = circuit_polynomials()
    return (sum(c * s ** k for k, c in enumerate(polynomials.numerator))
            / sum(c * s ** k for k, c in enumerate(polynomials.denominator)))


# ----------------------------------------------------------------------------
# Corrected closed forms
# ----------------------------------------------------------------------------

def miller_coefficients(r_a, c_a, r_b, c_b, gm, r_z, c_c, indirect=False):
    """a1, a2, a3 of 1 + a1 s + a2 s^2 + a3 s^3 for a Miller loop.

    The loop is a stage of gm from node a (r_a, c_a) to node b (r_b, c_b)
    with c_c in series with r_z from b back to a. Indirect means the branch
    returns to a low-impedance node whose current a mirror copies into a,
    as CC1 does through node A, so c_c never loads node a itself.
    """
    a1 = r_a * c_a + r_b * (c_b + c_c) + gm * r_a * r_b * c_c + r_z * c_c
    a2 = r_a * r_b * c_a * (c_b + c_c) + r_z * c_c * (r_a * c_a + r_b * c_b)
    if not indirect:
        a1 += r_a * c_c
        a2 += r_a * r_b * c_b * c_c
    a3 = r_a * r_b * r_z * c_a * c_b * c_c
    return a1, a2, a3


# Sum of the open-circuit time constants, the s coefficient of D(s) / D(0)
B1 = (R_i * C_i + C_A / gm_A + R_S * C_S + R_out * C_L
      + C_C1 * (R_C1 + 1 / gm_A + R_S * (1 + gm_S * R_i))
      + C_C2 * (R_C2 + R_S + R_out + gm_P * R_S * R_out))

# CC1 reaches O1 through the mirror diode, so its series resistance gains 1/gm_A
CC2_LOOP = miller_coefficients(R_S, C_S, R_out, C_L, gm_P, R_C2, C_C2)
CC1_LOOP = miller_coefficients(R_i, C_i, R_S, C_S, gm_S, R_C1 + 1 / gm_A, C_C1, indirect=True)
MILLER_S = C_S + C_C2 * (1 + gm_P * R_out)

CLOSED_ZEROS = {
    "z1": 1 / (C_C1 * (R_C1 + 1 / (2 * gm_A))),
    "z2": PRINTED_ZEROS["z2"],
}
CLOSED_POLES = {
    "p1_first":   1 / B1,
    "p4":         CLOSED_ZEROS["z1"] * (1 + C_C1 / MILLER_S),
    "p2_held":    1 / (R_out * (C_L + C_C2)),
    "p_RC2_held": 1 / (R_C2 * C_C2),
    "p_A":        gm_A / C_A,
}

# Each quadratic a1 + a2 s + a3 s^2 is what remains of a Miller loop's cubic
# once its dominant root 1/a1 is taken out. Without its series resistor the
# loop is second order, and both roots of 1 + a1 s + a2 s^2 are given.
CLOSED_PAIRS = {
    "CC2 loop (p2, p_RC2)": CC2_LOOP,
    "CC1 loop (p_RC1)":     CC1_LOOP,
}

_closed_functions = {name: sp.lambdify(SYMBOLS, expression, "numpy")
                     for name, expression in {**CLOSED_ZEROS, **CLOSED_POLES}.items()}
_pair_functions = {name: sp.lambdify(SYMBOLS, list(coefficients), "numpy")
                   for name, coefficients in CLOSED_PAIRS.items()}


@functools.lru_cache(maxsize=None)
def _second_coefficient():
    """b2, the s^2 coefficient of D(s) / D(0): over every pair of capacitors,
    one's open-circuit time constant times the other's with the first shorted."""
    denominator = circuit_polynomials().denominator
    return sp.lambdify(SYMBOLS, denominator[2] / denominator[0], "numpy")


def closed_forms(values):
    """Corrected closed forms in rad/s, each a list of roots of 1 + s/p form.

    Zeros and real poles give one positive number each (a right half plane
    zero comes out negative), a pair gives the two roots of its quadratic as
    complex numbers with positive real part for a left half plane pair.
    """
    values = check_values(values)
    arguments = [np.float64(values[name]) for name in NAMES]
    found = {}
    with np.errstate(all="ignore"):
        # dominant pole, the smaller root of 1 + b1 s + b2 s^2
        b1 = float(_closed_functions["p1_first"](*arguments)) ** -1
        b2 = float(_second_coefficient()(*arguments))
        found["p1"] = [2 / (b1 + math.sqrt(b1 * b1 - 4 * b2))] if b1 * b1 > 4 * b2 else []
        for name, function in _closed_functions.items():
            found[name] = [float(function(*arguments))]
        for name, function in _pair_functions.items():
            a1, a2, a3 = (float(value) for value in function(*arguments))
            if a3 != 0:
                found[name] = [-complex(root) for root in np.roots([a3, a2, a1])]
            elif a2 != 0:
                # a loop without its series resistor is second order, both roots
                found[name] = [-complex(root) for root in np.roots([a2, a1, 1.0])]
            else:
                found[name] = [1 / a1] if a1 else []
    return found


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    frequency_hz: float
    phase_deg:    float
    direction:    str

    @property
    def pm_deg(self):
        return 180.0 + self.phase_deg


def least_pm(crossings):
    """The crossing with the least phase margin, the first one on a tie."""
    if not crossings:
        raise KensizeError("no crossing to take a phase margin from")
    least = None
    for crossing in crossings:
        if not math.isfinite(crossing.pm_deg):
            raise KensizeError(f"crossing at {crossing.frequency_hz:g} Hz has phase {crossing.phase_deg}")
        if least is None or crossing.pm_deg < least.pm_deg:
            least = crossing
    return least


@dataclass(frozen=True)
class LoopResult:
    """Zeros and poles are given as f = -s / (2 pi), so a real left half
    plane root is a positive frequency, as in the paper's (1 + s/z) form.
    The printed model gives real values, the circuit model complex ones."""
    model:     str
    lg0:       float
    lg0_db:    float
    zeros_hz:  dict
    poles_hz:  dict
    crossings: tuple
    f_low_hz:  float
    f_high_hz: float

    @property
    def status(self):
        if not self.crossings:
            return "none"
        return "ok" if len(self.crossings) == 1 else "multiple"

    @property
    def ugf_hz(self):
        return self.crossings[0].frequency_hz if self.status == "ok" else None

    @property
    def pm_deg(self):
        return self.crossings[0].pm_deg if self.status == "ok" else None

    @property
    def least_pm_deg(self):
        return least_pm(self.crossings).pm_deg if self.crossings else None

    def problem(self):
        if self.status == "none":
            return (f"|T| does not cross 1 between {engineering(self.f_low_hz, 'Hz')} "
                    f"and {engineering(self.f_high_hz, 'Hz')}")
        if self.status == "multiple":
            listed = ", ".join(engineering(crossing.frequency_hz, "Hz") for crossing in self.crossings)
            return f"|T| crosses 1 {len(self.crossings)} times ({listed})"
        return None

    def require_ugf_hz(self):
        if self.ugf_hz is None:
            raise KensizeError(f"no unity-gain frequency: {self.problem()}")
        return self.ugf_hz

    def require_pm_deg(self):
        if self.pm_deg is None:
            raise KensizeError(f"no phase margin: {self.problem()}")
        return self.pm_deg


# ----------------------------------------------------------------------------
# Input values
# ----------------------------------------------------------------------------

def check_values(values, source="values"):
    if not isinstance(values, dict):
        raise KensizeError(f"{source}: expected a table of symbol values")
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise KensizeError(f"{source}: unknown symbol {', '.join(unknown)} "
                           f"(expected {', '.join(NAMES)})")
    values = {**DEFAULTS, **values}
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise KensizeError(f"{source}: missing symbol {', '.join(missing)}")

    checked = {}
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KensizeError(f"{source}: {name} must be a finite number, not {value!r}")
        if name in TRANSCONDUCTANCES:
            if value == 0:
                raise KensizeError(f"{source}: {name} must not be zero")
        elif name in SPLITS:
            if abs(value) > SPLIT_LIMIT:
                raise KensizeError(f"{source}: {name} must lie within -{SPLIT_LIMIT:g} and +{SPLIT_LIMIT:g} "
                                   f"({value!r})")
        elif value < 0:
            raise KensizeError(f"{source}: {name} must not be negative ({value!r})")
        checked[name] = float(value)
    return checked


def read_values(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise KensizeError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise KensizeError(f"{path} is not a text file (it is not UTF-8)") from None
    except tomllib.TOMLDecodeError as error:
        raise KensizeError(f"{path} is not valid TOML: {error}") from None
    return check_values(table, str(path))


# ----------------------------------------------------------------------------
# Roots
# ----------------------------------------------------------------------------

def polynomial_roots(coefficients):
    """Roots in rad/s of a polynomial given in rising powers of s.

    The polynomial is scaled to a variable near its roots and solved in
    extended precision, because its roots span several decades.
    """
    coefficients = [float(value) for value in coefficients]
    while coefficients and coefficients[-1] == 0:
        coefficients.pop()
    if not coefficients:
        raise KensizeError("the polynomial is zero")
    if coefficients[0] == 0:
        raise KensizeError("the polynomial has a root at s = 0")
    degree = len(coefficients) - 1
    if degree == 0:
        return []
    scale = abs(coefficients[0] / coefficients[-1]) ** (1.0 / degree)
    scaled = [mpmath.mpf(value) * mpmath.mpf(scale) ** k for k, value in enumerate(coefficients)]
    try:
        roots = mpmath.polyroots(scaled[::-1], maxsteps=400, extraprec=200)
    except mpmath.libmp.NoConvergence:
        try:
            roots = mpmath.polyroots(scaled[::-1], maxsteps=4000, extraprec=800)
        except mpmath.libmp.NoConvergence:
            raise KensizeError(f"the roots of a polynomial of degree {degree} did not converge") from None
    return sorted((complex(root) * scale for root in roots), key=lambda root: (abs(root), root.imag))


def as_frequency(root):
    """A root s in rad/s as f = -s / (2 pi), real when the root is real."""
    frequency = -complex(root) / (2 * math.pi)
    if abs(frequency.imag) <= 1e-9 * abs(frequency):
        return frequency.real
    return frequency


# ----------------------------------------------------------------------------
# Crossings of |T| = 1
# ----------------------------------------------------------------------------

MIN_POINTS_PER_DECADE = 20


def engineering(value, unit):
    if isinstance(value, complex):
        return f"{engineering(abs(value), unit)}, Q {abs(value) / (2 * abs(value.real)):.3g}" if value.real else \
            f"{engineering(abs(value), unit)}, Q infinite"
    if math.isinf(value):
        return "infinite"
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, "")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def _wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def check_range(f_low_hz, f_high_hz, points_per_decade):
    if not (isinstance(f_low_hz, (int, float)) and math.isfinite(f_low_hz) and f_low_hz > 0):
        raise KensizeError(f"search range: lower bound must be a positive frequency, not {f_low_hz!r}")
    if not (isinstance(f_high_hz, (int, float)) and math.isfinite(f_high_hz) and f_high_hz > f_low_hz):
        raise KensizeError(f"search range: upper bound {f_high_hz!r} Hz must lie above the lower bound {f_low_hz!r} Hz")
    if isinstance(points_per_decade, bool) or not isinstance(points_per_decade, int):
        raise KensizeError(f"search grid: points a decade must be a whole number, not {points_per_decade!r}")
    if points_per_decade < MIN_POINTS_PER_DECADE:
        raise KensizeError(f"search grid: {points_per_decade} points a decade is below the least of {MIN_POINTS_PER_DECADE}")


def find_crossings(gain, f_low_hz, f_high_hz, points_per_decade, f_anchor_hz):
    """Every crossing of |T| = 1 between the bounds, with unwrapped phase.

    gain(f) takes an array of frequencies in Hz. The phase is unwrapped from
    f_anchor_hz, where T must still be close to its positive DC value. Each
    local peak and dip of |T| on the grid is refined first, so a hump that
    clears 1 between two grid points still yields both of its crossings.
    Between two neighbouring extrema |T| is monotonic, so each such span
    holds at most one crossing.
    """
    check_range(f_low_hz, f_high_hz, points_per_decade)
    f_anchor_hz = min(f_anchor_hz, f_low_hz)
    lower = np.logspace(math.log10(f_anchor_hz), math.log10(f_low_hz),
                        max(2, math.ceil(20 * math.log10(f_low_hz / f_anchor_hz)) + 1))
    decades = math.log10(f_high_hz / f_low_hz)
    grid = np.logspace(math.log10(f_low_hz), math.log10(f_high_hz),
                       max(2, math.ceil(points_per_decade * decades) + 1))
    grid[0], grid[-1] = f_low_hz, f_high_hz

    with np.errstate(all="ignore"):
        response = np.asarray(gain(np.concatenate([lower[:-1], grid])), dtype=complex)
    if not np.all(np.isfinite(response)):
        raise KensizeError("the loop gain is not finite on the search grid")
    phase = np.unwrap(np.angle(response))[len(lower) - 1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        level = np.log(np.abs(response[len(lower) - 1:]))
    exponents = np.log10(grid)

    def log_gain(exponent):
        with np.errstate(all="ignore"):
            return float(np.log(np.abs(gain(np.array([10.0 ** exponent]))[0])))

    # Refined extrema, each (exponent, level)
    extrema = []
    for k in range(1, len(grid) - 1):
        if not np.all(np.isfinite(level[k - 1:k + 2])):
            continue
        rise_before = level[k] - level[k - 1]
        rise_after = level[k + 1] - level[k]
        if rise_before > 0 >= rise_after or rise_before < 0 <= rise_after:
            sense = -1.0 if rise_before > 0 else 1.0
            found = minimize_scalar(lambda exponent: sense * log_gain(exponent),
                                    bounds=(exponents[k - 1], exponents[k + 1]), method="bounded",
                                    options=dict(xatol=1e-12))
            extrema.append((float(found.x), sense * float(found.fun)))

    points = [(exponents[0], level[0]), *sorted(extrema), (exponents[-1], level[-1])]
    crossings = []
    for (start, start_level), (stop, stop_level) in zip(points[:-1], points[1:]):
        if (start_level > 0) == (stop_level > 0) or stop <= start:
            continue
        exponent = brentq(log_gain, start, stop, xtol=1e-14, rtol=1e-14)
        frequency = 10.0 ** exponent
        nearest = int(np.argmin(np.abs(exponents - exponent)))
        with np.errstate(all="ignore"):
            angle = float(np.angle(gain(np.array([frequency]))[0]))
        phase_rad = phase[nearest] + _wrap(angle - phase[nearest])
        crossings.append(Crossing(frequency_hz=frequency,
                                  phase_deg=math.degrees(phase_rad),
                                  direction="down" if start_level > 0 else "up"))
    return tuple(crossings)


def _anchor(frequencies, f_low_hz):
    """Three decades below the lowest finite root, where T is still at its DC phase."""
    finite = [abs(frequency) for frequency in frequencies if np.isfinite(abs(frequency)) and abs(frequency) > 0]
    return min([f_low_hz, *finite]) / 1e3


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

def _frequency_hz(time_constant):
    if time_constant == 0:
        return math.inf
    return 1.0 / (2 * math.pi * time_constant)


def evaluate(values, model="circuit", f_low_hz=1.0, f_high_hz=1e10, points_per_decade=200):
    """Loop gain figures of one model for one set of element values (SI units)."""
    values = check_values(values)
    check_range(f_low_hz, f_high_hz, points_per_decade)
    if model == "printed":
        lg0, zeros_hz, poles_hz, gain = _printed(values)
    elif model == "circuit":
        lg0, zeros_hz, poles_hz, gain = _circuit(values)
    else:
        raise KensizeError(f"unknown loop model {model!r}, known: {', '.join(MODELS)}")

    f_anchor = _anchor([*zeros_hz.values(), *poles_hz.values()], f_low_hz)
    crossings = find_crossings(gain, f_low_hz, f_high_hz, points_per_decade, f_anchor)
    return LoopResult(model=model,
                      lg0=lg0,
                      lg0_db=20 * math.log10(lg0) if lg0 > 0 else -math.inf,
                      zeros_hz=zeros_hz,
                      poles_hz=poles_hz,
                      crossings=crossings,
                      f_low_hz=f_low_hz,
                      f_high_hz=f_high_hz)


def loop_gain(values, frequencies, model="circuit"):
    """T at the given frequencies in Hz, as complex numbers."""
    values = check_values(values)
    if model == "printed":
        gain = _printed(values)[3]
    elif model == "circuit":
        gain = _circuit(values)[3]
    else:
        raise KensizeError(f"unknown loop model {model!r}, known: {', '.join(MODELS)}")
    return gain(np.asarray(frequencies, dtype=float))


def _check_gain(lg0, unstable):
    if lg0 < 0:
        raise KensizeError(f"LG0 is negative ({lg0:.4g} V/V): the loop has positive feedback at DC, "
                           "so its phase margin is undefined")
    if unstable:
        raise KensizeError(f"{', '.join(unstable)} lies in the right half plane: the open loop is unstable, "
                           "so its phase margin is undefined")


def _printed(values):
    arguments = [np.float64(values[name]) for name in NAMES]
    with np.errstate(all="ignore"):
        lg0 = float(_printed_gain(*arguments))
        time_constants = {name: float(function(*arguments))
                          for name, function in _printed_time_constants.items()}

    undefined = [name for name, value in [("LG0", lg0), *time_constants.items()] if not math.isfinite(value)]
    if undefined:
        raise KensizeError(f"the values leave {', '.join(undefined)} undefined (a sum of resistances is zero)")
    _check_gain(lg0, [name for name in PRINTED_POLES if time_constants[name] < 0])

    zeros_hz = {name: _frequency_hz(time_constants[name]) for name in PRINTED_ZEROS}
    poles_hz = {name: _frequency_hz(time_constants[name]) for name in PRINTED_POLES}

    def gain(frequencies):
        result = np.full(np.shape(frequencies), lg0, dtype=complex)
        jw = 2j * np.pi * np.asarray(frequencies, dtype=float)
        for name, tau in time_constants.items():
            factor = 1 + jw * tau
            result = result * factor if name in PRINTED_ZEROS else result / factor
        return result

    return lg0, zeros_hz, poles_hz, gain


def circuit_coefficients(values, second_stage=1):
    """Numerator and denominator coefficients in rising powers of s.

    The determinants are taken in exact rational arithmetic on the values as
    given, because their coefficients span some hundred decades.
    """
    values = check_values(values)
    for name, total in (("R_i", values["R_i"]), ("R_S", values["R_S"]), ("R_L", values["R_L"]),
                        ("R_F1", values["R_F1"]), ("R_F2", values["R_F2"])):
        if total == 0:
            raise KensizeError(f"the values leave the circuit loop gain undefined ({name} is zero)")
    exact = {symbol: sp.Rational(values[symbol.name]) for symbol in SYMBOLS}
    matrix, output = circuit_matrices(second_stage)
    scale = {"top": -1, "bottom": 1}
    found = {}
    for name, part in (("top", output), ("bottom", matrix)):
        determinant = DomainMatrix.from_Matrix(part.xreplace(exact)).convert_to(sp.QQ[s]).det()
        polynomial = sp.Poly(sp.QQ[s].to_sympy(determinant) * scale[name], s)
        found[name] = [float(value) for value in polynomial.all_coeffs()[::-1]]
    top, bottom = found["top"], found["bottom"]
    while len(bottom) > 1 and bottom[-1] == 0:
        bottom.pop()
    while len(top) > 1 and top[-1] == 0:
        top.pop()
    if bottom[0] == 0:
        raise KensizeError("the circuit loop gain has a pole at DC (a node with no DC path)")
    return top, bottom


def _circuit(values):
    top, bottom = circuit_coefficients(values)
    lg0 = top[0] / bottom[0]
    zeros = polynomial_roots(top) if any(top[1:]) else []
    poles = polynomial_roots(bottom)
    zeros_hz = {f"z{k + 1}": as_frequency(root) for k, root in enumerate(zeros)}
    poles_hz = {f"p{k + 1}": as_frequency(root) for k, root in enumerate(poles)}
    _check_gain(lg0, [name for name, root in zip(poles_hz, poles) if root.real > 0])

    # Scaled Horner, because the coefficients span some hundred decades
    scale = abs(bottom[0] / bottom[-1]) ** (1.0 / (len(bottom) - 1)) if len(bottom) > 1 else 1.0
    top_scaled = np.array([value * scale ** k for k, value in enumerate(top)][::-1])
    bottom_scaled = np.array([value * scale ** k for k, value in enumerate(bottom)][::-1])

    def gain(frequencies):
        u = 2j * np.pi * np.asarray(frequencies, dtype=float) / scale
        return np.polyval(top_scaled, u) / np.polyval(bottom_scaled, u)

    return lg0, zeros_hz, poles_hz, gain


def circuit_roots(values, second_stage=1):
    """Zeros and poles of the circuit model as roots s in rad/s."""
    top, bottom = circuit_coefficients(values, second_stage)
    return (polynomial_roots(top) if any(top[1:]) else []), polynomial_roots(bottom)


@dataclass(frozen=True)
class ClosedForm:
    """A closed form set beside the nearest exact root of its kind.

    Frequencies are magnitudes in Hz, Q is None for a real root, and error
    is the closed form's magnitude over the exact one, less 1.
    """
    name:     str
    source:   str
    kind:     str
    hz:       float
    q:        float | None
    exact_hz: float
    exact_q:  float | None

    @property
    def error(self):
        return self.hz / self.exact_hz - 1


def _magnitude_and_q(root):
    root = complex(root)
    if abs(root.imag) <= 1e-9 * abs(root):
        return abs(root) / (2 * math.pi), None
    return abs(root) / (2 * math.pi), abs(root) / (2 * abs(root.real))


def nearest(target, roots):
    """The root nearest in log magnitude, the first one on a tie."""
    if not roots:
        raise KensizeError("no exact root to compare with")
    best = None
    for root in roots:
        distance = abs(math.log(abs(root) / abs(target)))
        if best is None or distance < best[0]:
            best = (distance, root)
    return best[1]


def closed_form_table(values):
    """Printed and corrected closed forms against the nearest exact roots."""
    values = check_values(values)
    zeros, poles = circuit_roots(values)
    printed = {name: float(function(*[values[key] for key in NAMES]))
               for name, function in _printed_time_constants.items()}
    rows = []

    def add(name, source, kind, root_rad):
        # p1 stands for the dominant pole whatever its value
        exact = poles[0] if name.startswith("p1") else nearest(root_rad, zeros if kind == "zero" else poles)
        hz, q = _magnitude_and_q(root_rad)
        exact_hz, exact_q = _magnitude_and_q(exact)
        rows.append(ClosedForm(name, source, kind, hz, q, exact_hz, exact_q))

    # printed, equations (3) to (8)
    for name, equation in (("z1", "(3)"), ("z2", "(4)"), ("p1", "(5)"), ("p2", "(6)"), ("p3", "(7)"), ("p4", "(8)")):
        tau = printed[name]
        if tau != 0 and math.isfinite(tau):
            add(name, f"printed {equation}", "zero" if name.startswith("z") else "pole", complex(1 / abs(tau)))

    # corrected
    for name, found in closed_forms(values).items():
        kind = "zero" if name.startswith("z") else "pole"
        for root in found:
            # one row for a complex pair
            if isinstance(root, complex) and root.imag < -1e-9 * abs(root):
                continue
            if isinstance(root, complex) or (math.isfinite(root) and root != 0):
                add(name, "corrected", kind, complex(abs(root)) if not isinstance(root, complex) else root)
    return rows


def compare(values, **options):
    """Both models for one set of values, {model: LoopResult or the refusal}."""
    found = {}
    for model in MODELS:
        try:
            found[model] = evaluate(values, model, **options)
        except KensizeError as error:
            found[model] = error
    return found


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _figures(result):
    if isinstance(result, KensizeError):
        return {"LG0": "refused", "UGF": "refused", "PM": "refused"}
    figures = {"LG0": f"{result.lg0:.6g} V/V ({result.lg0_db:.2f} dB)"}
    if result.status == "ok":
        figures["UGF"] = engineering(result.ugf_hz, "Hz")
        figures["PM"] = f"{result.pm_deg:.2f} deg"
    elif result.status == "multiple":
        figures["UGF"] = f"{len(result.crossings)} crossings"
        figures["PM"] = f"{result.least_pm_deg:.2f} deg least"
    else:
        figures["UGF"] = "none"
        figures["PM"] = "none"
    return figures


def gap_figures(printed, circuit):
    """Printed less circuit, UGF as a ratio and PM as a difference."""
    if isinstance(printed, KensizeError) or isinstance(circuit, KensizeError):
        return {"LG0": "", "UGF": "", "PM": ""}
    # A gap that rounds to zero prints as +0.00, whatever the sign of its rounding error
    gap = {"LG0": f"{round((printed.lg0 / circuit.lg0 - 1) * 100, 2) + 0.0:+.2f}%"}
    if printed.status == "ok" and circuit.status == "ok":
        gap["UGF"] = f"{(printed.ugf_hz / circuit.ugf_hz - 1) * 100:+.1f}%"
        gap["PM"] = f"{printed.pm_deg - circuit.pm_deg:+.2f} deg"
    else:
        gap["UGF"] = gap["PM"] = "no single crossing"
    return gap


def report_lines(results):
    printed, circuit = results["printed"], results["circuit"]
    lines = [f"{'':<7}{'printed, (1) to (8)':<30}{'circuit model':<30}gap",]
    gap = gap_figures(printed, circuit)
    for label, (left, right) in zip(("LG0", "UGF", "PM"),
                                    zip(_figures(printed).values(), _figures(circuit).values())):
        lines.append(f"{label:<7}{left:<30}{right:<30}{gap[label]}")

    for model, result in results.items():
        lines.append("")
        if isinstance(result, KensizeError):
            lines.append(f"{model} model refused: {result}")
            continue
        lines.append(f"{model} model")
        for name, frequency in [*result.zeros_hz.items(), *result.poles_hz.items()]:
            side = "  right half plane" if (frequency.real if isinstance(frequency, complex) else frequency) < 0 else ""
            lines.append(f"  {name:<5} {engineering(frequency, 'Hz')}{side}")
        if result.status != "ok":
            lines.append(f"  {result.problem()}")
        for crossing in result.crossings:
            lines.append(f"  crossing {engineering(crossing.frequency_hz, 'Hz'):<12} "
                         f"{crossing.direction:<5} phase {crossing.phase_deg:.2f} deg")
    return lines


def run(arguments):
    if arguments.report is not None:
        from kensize import loop_report

        path = loop_report.write(arguments.values, arguments.report, workers=arguments.workers)
        print(f"kensize loop: wrote {path}")
        return
    if len(arguments.values) != 1:
        raise KensizeError(f"give one file of symbol values, or --report with several, not {len(arguments.values)}")

    values = read_values(arguments.values[0])
    check_range(arguments.f_low, arguments.f_high, MIN_POINTS_PER_DECADE)
    results = compare(values, f_low_hz=arguments.f_low, f_high_hz=arguments.f_high)
    print("\n".join(report_lines(results)))

    # The circuit model is the one the sizer stands on
    circuit = results["circuit"]
    if isinstance(circuit, KensizeError):
        raise circuit
    if circuit.status != "ok":
        raise KensizeError(f"circuit model has no unity-gain frequency: {circuit.problem()}")


def add_command(commands):
    parser = commands.add_parser("loop", help="loop gain, UGF and phase margin of both loop models",
                                 description="Evaluates the printed equations (1) to (8) and the circuit "
                                             "model for the symbol values of a TOML file (SI units).")
    parser.add_argument("values", nargs="+", help="TOML file of symbol values")
    parser.add_argument("--f-low", type=float, default=1.0, metavar="HZ",
                        help="lower end of the crossing search (default 1 Hz)")
    parser.add_argument("--f-high", type=float, default=1e10, metavar="HZ",
                        help="upper end of the crossing search (default 10 GHz)")
    parser.add_argument("--report", type=Path, default=None, metavar="FILE",
                        help="run every set against the ideal-source deck and write a report")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: cores)")
    parser.set_defaults(handler=run)


# ----------------------------------------------------------------------------
# Ideal-source deck
# ----------------------------------------------------------------------------

def model_deck(values, path=None):
    """The ideal-source deck with the element values as .param lines."""
    from kensize import spice

    values = check_values(values)
    path = spice.ROOT / "benches" / "loop_model.spice" if path is None else path
    try:
        title, body = open(path).read().split("\n", 1)
    except OSError as error:
        raise KensizeError(f"cannot read the loop deck {path}: {error.strerror}") from None
    parameters = "".join(f".param {name} = {values[name]!r}\n" for name in NAMES)

    # ngspice sets a resistor of zero to 1e-12 ohm, which leaves the matrix
    # singular beside a capacitor of zero, so a zero-volt source stands in.
    for name in ("R_C1", "R_C2"):
        if values[name] == 0:
            card = name.replace("_", "")
            body, count = re.subn(rf"^{card}(\s+\S+\s+\S+)\s+.*$", rf"V{card}\1 dc 0", body, flags=re.MULTILINE)
            if count != 1:
                raise KensizeError(f"the loop deck {path} has {count} cards {card}, not one")
    return f"{title}\n{parameters}{body}"


def deck_figures(values, folder, path=None):
    """LG0, crossing count, UGF and PM of the ideal-source deck in ngspice."""
    from kensize import spice

    result = spice.run(model_deck(values, path), folder)
    missing = [name for name in ("lg0", "crossings", "ugf_hz", "pm_deg") if name not in result.values]
    if missing:
        raise KensizeError(f"loop deck in {folder} printed no {', '.join(missing)}")
    return {name: result.values[name] for name in ("lg0", "crossings", "ugf_hz", "pm_deg")}
