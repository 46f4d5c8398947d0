# ============================================================================
# loop.py  Small-signal loop model of the MOS-capacitor LDO
# ============================================================================

import argparse
import math
import tomllib
from dataclasses import dataclass

import numpy as np
import sympy as sp
from scipy.optimize import brentq

from kensize import KensizeError

# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

gm_i, gm_S, gm_P = sp.symbols("gm_i gm_S gm_P", positive=True)
R_i, R_S, R_L, R_F1, R_F2, R_C1 = sp.symbols("R_i R_S R_L R_F1 R_F2 R_C1", positive=True)
C_i, C_S, C_L, C_C1, C_C2 = sp.symbols("C_i C_S C_L C_C1 C_C2", positive=True)
s = sp.Symbol("s")

# RC2 of zero is one of the detuned designs, so it may not be positive.
R_C2 = sp.Symbol("R_C2", nonnegative=True)

SYMBOLS = (gm_i, gm_S, gm_P, R_i, R_S, R_L, R_F1, R_F2,
           C_i, C_S, C_L, C_C1, C_C2, R_C1, R_C2)
NAMES = tuple(symbol.name for symbol in SYMBOLS)
TRANSCONDUCTANCES = ("gm_i", "gm_S", "gm_P")

# ----------------------------------------------------------------------------
# Equations (1) to (8), section II of the paper
# ----------------------------------------------------------------------------


def parallel(a, b):
    return a * b / (a + b)


R_out = parallel(R_L, R_F1 + R_F2)
beta = R_F2 / (R_F1 + R_F2)

# The paper prints g_mL here. It is the transconductance of the pass device,
# the gm_P of equations (4) and (5).
LG0 = gm_i * gm_S * gm_P * R_i * R_S * R_out * beta

z1 = 1 / (R_C1 * C_C1)
z2 = 1 / ((R_C2 - 1 / gm_P) * C_C2)
p1 = 1 / (R_S * (C_S + C_C2 * (1 + gm_P * R_out)))
p2 = 1 / (parallel(R_out, R_S) * (C_S + C_L))
p3 = 1 / (R_i * C_i)
p4 = 1 / ((C_S + C_C2) * parallel(R_C1, R_S))

ZEROS = {"z1": z1, "z2": z2}
POLES = {"p1": p1, "p2": p2, "p3": p3, "p4": p4}

T = (LG0 * (1 + s / z1) * (1 + s / z2)
     / ((1 + s / p1) * (1 + s / p2) * (1 + s / p3) * (1 + s / p4)))

# Time constants (1/z, 1/p) are evaluated instead of the frequencies, so a
# part of zero value puts its zero or pole at infinity without a division.
_gain_function = sp.lambdify(SYMBOLS, LG0, "numpy")
_time_constant_functions = {name: sp.lambdify(SYMBOLS, 1 / expression, "numpy")
                            for name, expression in {**ZEROS, **POLES}.items()}
_loop_function = sp.lambdify((s, *SYMBOLS), T, "numpy")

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


@dataclass(frozen=True)
class LoopResult:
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
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise KensizeError(f"{source}: unknown symbol {', '.join(unknown)} "
                           f"(expected {', '.join(NAMES)})")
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
    except tomllib.TOMLDecodeError as error:
        raise KensizeError(f"{path} is not valid TOML: {error}") from None
    return check_values(table, str(path))


# ----------------------------------------------------------------------------
# Numerical evaluation
# ----------------------------------------------------------------------------

MIN_POINTS_PER_DECADE = 20


def engineering(value, unit):
    if math.isinf(value):
        return "infinite"
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, "")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def _frequency_hz(time_constant):
    if time_constant == 0:
        return math.inf
    return 1.0 / (2 * math.pi * time_constant)


def _wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def evaluate(values, f_low_hz=1.0, f_high_hz=1e10, points_per_decade=200):
    values = check_values(values)
    if not (math.isfinite(f_low_hz) and f_low_hz > 0):
        raise KensizeError(f"search range: lower bound must be a positive frequency, not {f_low_hz!r}")
    if not (math.isfinite(f_high_hz) and f_high_hz > f_low_hz):
        raise KensizeError(f"search range: upper bound {f_high_hz!r} Hz must lie above the lower bound {f_low_hz!r} Hz")
    if points_per_decade < MIN_POINTS_PER_DECADE:
        raise KensizeError(f"search grid: {points_per_decade} points a decade is below the least of {MIN_POINTS_PER_DECADE}")

    arguments = [np.float64(values[name]) for name in NAMES]
    with np.errstate(all="ignore"):
        lg0 = float(_gain_function(*arguments))
        time_constants = {name: float(function(*arguments))
                          for name, function in _time_constant_functions.items()}

    # Check results
    undefined = [name for name, value in [("LG0", lg0), *time_constants.items()] if not math.isfinite(value)]
    if undefined:
        raise KensizeError(f"the values leave {', '.join(undefined)} undefined (a sum of resistances is zero)")
    if lg0 < 0:
        raise KensizeError(f"LG0 is negative ({lg0:.4g} V/V): the loop has positive feedback at DC, "
                           "so its phase margin is undefined")
    unstable = [name for name in POLES if time_constants[name] < 0]
    if unstable:
        raise KensizeError(f"{', '.join(unstable)} lies in the right half plane: the open loop is unstable, "
                           "so its phase margin is undefined")

    zeros_hz = {name: _frequency_hz(time_constants[name]) for name in ZEROS}
    poles_hz = {name: _frequency_hz(time_constants[name]) for name in POLES}

    def loop_gain(frequency):
        return _loop_function(2j * np.pi * frequency, *arguments)

    # The unwrap starts three decades below the lowest pole or zero, where
    # each of them moves the phase by less than 0.06 degrees from its DC value
    # of zero. Starting at the search range puts the phase on the wrong branch
    # when poles lie below it.
    corners = [abs(frequency) for frequency in [*zeros_hz.values(), *poles_hz.values()]
               if math.isfinite(frequency)]
    f_anchor = min([f_low_hz, *corners]) / 1e3
    lower = np.logspace(math.log10(f_anchor), math.log10(f_low_hz),
                        max(2, math.ceil(20 * math.log10(f_low_hz / f_anchor)) + 1))
    decades = math.log10(f_high_hz / f_low_hz)
    grid = np.logspace(math.log10(f_low_hz), math.log10(f_high_hz),
                       max(2, math.ceil(points_per_decade * decades) + 1))
    grid[0], grid[-1] = f_low_hz, f_high_hz

    response = loop_gain(np.concatenate([lower[:-1], grid]))
    phase = np.unwrap(np.angle(response))[len(lower) - 1:]
    magnitude = np.abs(response[len(lower) - 1:])

    # Crossings of |T| = 1
    above = magnitude > 1
    crossings = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        frequency = 10 ** brentq(lambda exponent: math.log(abs(loop_gain(10 ** exponent))),
                                 math.log10(grid[k]), math.log10(grid[k + 1]),
                                 xtol=1e-13, rtol=1e-13)
        angle = float(np.angle(loop_gain(frequency)))
        phase_rad = phase[k] + _wrap(angle - phase[k])
        crossings.append(Crossing(frequency_hz=frequency,
                                  phase_deg=math.degrees(phase_rad),
                                  direction="down" if above[k] else "up"))

    return LoopResult(lg0=lg0,
                      lg0_db=20 * math.log10(lg0) if lg0 > 0 else -math.inf,
                      zeros_hz=zeros_hz,
                      poles_hz=poles_hz,
                      crossings=tuple(crossings),
                      f_low_hz=f_low_hz,
                      f_high_hz=f_high_hz)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def report_lines(result):
    lines = [f"LG0   {result.lg0:.6g} V/V ({result.lg0_db:.2f} dB)"]
    for name, frequency in [*result.zeros_hz.items(), *result.poles_hz.items()]:
        side = "  right half plane" if frequency < 0 else ""
        lines.append(f"{name:<5} {engineering(frequency, 'Hz')}{side}")

    if result.status == "ok":
        lines.append(f"UGF   {engineering(result.ugf_hz, 'Hz')}")
        lines.append(f"PM    {result.pm_deg:.2f} deg")
    else:
        lines.append(f"UGF   {result.status}, {result.problem()}")
        lines.append(f"PM    {result.status}")
        for crossing in result.crossings:
            lines.append(f"      crossing {engineering(crossing.frequency_hz, 'Hz'):<12} "
                         f"{crossing.direction:<5} phase {crossing.phase_deg:.2f} deg")
    return lines


def run(arguments):
    values = read_values(arguments.values)
    result = evaluate(values, f_low_hz=arguments.f_low, f_high_hz=arguments.f_high)
    print("\n".join(report_lines(result)))

    # No single crossing is a failed evaluation, not a report to pass on.
    if result.status != "ok":
        raise KensizeError(f"no unity-gain frequency: {result.problem()}")


def add_command(commands):
    parser = commands.add_parser("loop", help="loop gain, UGF and phase margin of the paper's model",
                                 description="Evaluates equations (1) to (8) of the loop model for the "
                                             "symbol values of a TOML file (SI units).")
    parser.add_argument("values", help="TOML file of symbol values")
    parser.add_argument("--f-low", type=float, default=1.0, metavar="HZ",
                        help="lower end of the crossing search (default 1 Hz)")
    parser.add_argument("--f-high", type=float, default=1e10, metavar="HZ",
                        help="upper end of the crossing search (default 10 GHz)")
    parser.set_defaults(handler=run)
