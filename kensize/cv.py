# ============================================================================
# cv.py  C-V sweeps of the MOS capacitors in ngspice
# ============================================================================

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kensize import KensizeError, bias, moscap, spice

FREQUENCY = 1e6
STEP      = 0.025
MAX_STEP  = 0.05
SWEEP     = (-1.8, 1.8)
TOLERANCE = 1e-6

# Each end of a full sweep must reach this share of the largest capacitance,
# so the curve runs from accumulation into inversion.
PLATEAU = 0.8

# CC1's well sits on node A, VDD less V_SG of the mirror diode, which is
# 0.74 V at tt, so every pfet well is held there. The C-V depends on the
# gate less the well alone, and the level only keeps the n-well to
# substrate junction reverse biased while the gate moves 1.8 V each way.
WELL = 0.75
VOUT = 1.2

# Node S range of the SCDM stack and of CC1 (V at the moving plate)
NODE_S = (0.3, 1.6)

# SCDM flatness over NODE_S, of its mean
FLATNESS_LIMIT = 0.15

DEVICE_W = 10.0
DEVICE_L = 4.0

EPSILON_0     = 8.854e-12
EPSILON_OXIDE = 3.9

ROOT      = spice.ROOT
NETLISTS  = ROOT / "netlist"
EXTRACTED = ROOT / "build" / "extracted"
RUNS      = ROOT / "build" / "cv"
REPORTS   = ROOT / "reports"
PENDING   = ROOT / "signoff" / "pending"
RAW       = "cv.raw"
INNER     = "inner"

# A residual miss of the span fits stands only at a corner with this row
PENDING_ROW = re.compile(r"^kensize:study:cv_fits_(?P<corner>\S+)$")
FIT_KEYS    = ("pfet", "cc1_schematic", "cc1_extracted")

# The chosen SCDM over its flatness limit stands only with this row
FLATNESS_ROW = "kensize:cell:scdm_flatness"

# SCDM cells: the chosen stack, wells joined on X, and the gates-joined alternative
STACK       = "scdm"
ALTERNATIVE = "scdm_joined"
STACKS      = (STACK, ALTERNATIVE)
VIEWS       = ("schematic", "extracted")

# ----------------------------------------------------------------------------
# Subjects
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Subject:
    """A capacitor between a moving plate (AC drive) and a held plate."""

    name:     str
    view:     str             # device, schematic or extracted
    copy:     str             # element lines of one bias point, nodes move{k} and hold{k}
    hold:     float           # DC level of the held plate (V)
    start:    float           # moving plate less held plate (V)
    stop:     float
    moving:   str             # port names, for the report
    held:     str
    grounded: str  = ""       # further ports tied to 0 V
    inner:    str  = ""       # floating inner node, its operating point is read
    plateaus: bool = True     # the sweep must reach both plateaus

    @property
    def key(self):
        return self.name if self.view == "device" else f"{self.name}_{self.view}"

    @property
    def cell(self):
        return None if self.view == "device" else self.name


def subjects():
    """Every C-V subject, keyed by name and view."""
    nfet = f"XM{{k}} hold{{k}} move{{k}} hold{{k}} hold{{k}} sky130_fd_pr__nfet_01v8 w={DEVICE_W:g} l={DEVICE_L:g}"
    pfet = f"XM{{k}} hold{{k}} move{{k}} hold{{k}} hold{{k}} sky130_fd_pr__pfet_01v8 w={DEVICE_W:g} l={DEVICE_L:g}"
    found = [
        Subject("nfet", "device", nfet, 0.0, *SWEEP, "gate", "source, drain, body"),
        Subject("pfet", "device", pfet, WELL, *SWEEP, "gate", "source, drain, n-well"),
    ]
    for view in VIEWS:
        found.append(Subject("cc1", view, "X{k} move{k} hold{k} 0 cc1", WELL, *SWEEP, "G", "B", "VSS"))
        found += [Subject(name, view, f"X{{k}} move{{k}} hold{{k}} 0 0 {name}", VOUT, -VOUT, 1.8 - VOUT, "P", "N",
                          "RST, VSS", "X", False)
                  for name in STACKS]
        found.append(Subject("cout", view, "X{k} move{k} hold{k} cout", 0.0, *SWEEP, "TOP", "VSS"))
    return {subject.key: subject for subject in found}


def netlist(subject, extracted=EXTRACTED):
    if subject.view == "device":
        return None
    folder = NETLISTS if subject.view == "schematic" else Path(extracted)
    path = Path(folder) / f"{subject.cell}.spice"
    if not path.is_file():
        hint = (f" (make layout, then signoff extract signoff/ldo.toml {subject.cell})"
                if subject.view == "extracted" else "")
        raise KensizeError(f"{subject.view} netlist {path} is missing{hint}")
    if subject.inner:
        check_inner(path, subject)
    return path.resolve()


def check_inner(path, subject):
    """The cell must name its inner node, so that its operating point can be read."""
    try:
        text = path.read_text()
    except OSError as error:
        raise KensizeError(f"cannot read {path}: {error.strerror}") from None
    block = re.search(rf"^\.subckt\s+{re.escape(subject.cell)}\s.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise KensizeError(f"{path} has no subcircuit {subject.cell}")
    for line in block[0].splitlines()[1:]:
        fields = line.split()
        if fields and fields[0][0] not in "*.+" and subject.inner.lower() in (field.lower() for field in fields[1:]):
            return
    raise KensizeError(f"{path}: subcircuit {subject.cell} has no node {subject.inner}, so the operating point of "
                       f"its inner node cannot be read (label that net {subject.inner} in the layout)")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bias_points(start, stop, step=STEP):
    count = int(round((stop - start) / step))
    return np.round(start + step * np.arange(count + 1), 9)


def deck(subject, corner, include=None, points=None):
    """One deck that sweeps a subject over its whole range at one corner."""
    points = bias_points(subject.start, subject.stop) if points is None else np.asarray(points, dtype=float)
    lines = [f"C-V of {subject.key} at {corner.name}", spice.model_header(corner).rstrip()]
    if include is not None:
        lines.append(f".include {include}")

    # Every bias point is its own copy of the subject, so one operating point
    # and one AC point cover the whole sweep.
    for index, voltage in enumerate(points):
        lines += [
            subject.copy.format(k=index),
            f"Vmove{index} move{index} 0 dc {subject.hold + voltage:.6g} ac 1",
            f"Vhold{index} hold{index} 0 dc {subject.hold:.6g}",
        ]

    currents = " ".join(f"i(vhold{index})" for index in range(len(points)))
    lines += [".control", "set num_threads=1"]

    # The raw file of an operating point repeats its first vector, which the
    # reader refuses, so the inner node is printed as name = value instead.
    if subject.inner:
        lines.append("op")
        for index in range(len(points)):
            lines += [f"let {INNER}{index} = v(x{index}.{subject.inner.lower()})", f"print {INNER}{index}"]

    lines += [
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"write {RAW} {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Sweep:
    subject:     Subject
    corner:      str
    vgb:         np.ndarray    # moving plate less held plate (V)
    capacitance: np.ndarray    # F
    folder:      Path
    inner:       np.ndarray = None    # operating point of the inner node (V)

    @property
    def moving(self):
        """Voltage of the moving plate (V)."""
        return self.subject.hold + self.vgb

    def at(self, vgb):
        if not self.vgb[0] - TOLERANCE <= vgb <= self.vgb[-1] + TOLERANCE:
            raise KensizeError(f"{self.subject.key} at {self.corner} was swept over {self.vgb[0]:g} to {self.vgb[-1]:g} V, "
                               f"not to {vgb:g} V")
        return float(np.interp(vgb, self.vgb, self.capacitance))


def capacitances(result, count):
    """C of each bias point from the AC current into its held plate."""
    vectors = result.vectors(RAW)
    values = []
    for index in range(count):
        name = f"i(vhold{index})"
        if name not in vectors:
            raise spice.SimulationError(f"{result.folder}/{RAW} has no vector {name}")
        current = complex(vectors[name][0])
        if current.imag <= 0:
            raise spice.SimulationError(f"{result.folder}: current {name} = {current:.4g} is not capacitive")
        values.append(abs(current.imag) / (2 * math.pi * FREQUENCY))
    return np.array(values)


def inner_levels(result, count):
    """Operating point of the inner node at each bias point."""
    missing = [f"{INNER}{index}" for index in range(count) if f"{INNER}{index}" not in result.values]
    if missing:
        raise spice.SimulationError(f"{result.folder}: the run printed no operating point {missing[0]} "
                                    f"of the inner node")
    return np.array([result.values[f"{INNER}{index}"] for index in range(count)])


def check_sweep(vgb, start, stop, label):
    """A sweep must be rising, no coarser than MAX_STEP, and span start to stop."""
    vgb = np.asarray(vgb, dtype=float)
    if vgb.size < 2 or np.any(np.diff(vgb) <= 0):
        raise KensizeError(f"{label}: the sweep must rise through at least two points")
    step = float(np.max(np.diff(vgb)))
    if step > MAX_STEP + TOLERANCE:
        raise KensizeError(f"{label}: sweep step {step * 1e3:.1f} mV is coarser than {MAX_STEP * 1e3:.0f} mV")
    if vgb[0] > start + TOLERANCE or vgb[-1] < stop - TOLERANCE:
        raise KensizeError(f"{label}: sweep covers {vgb[0]:g} to {vgb[-1]:g} V, short of {start:g} to {stop:g} V")


def check_regions(vgb, capacitance, label):
    """A full sweep must pass through its minimum and end on both plateaus."""
    capacitance = np.asarray(capacitance, dtype=float)
    largest = float(np.max(capacitance))
    lowest = int(np.argmin(capacitance))
    if lowest in (0, len(capacitance) - 1):
        raise KensizeError(f"{label}: the least capacitance lies at the sweep end (Vgb = {vgb[lowest]:g} V), "
                           "so the sweep misses depletion")
    for end, name in ((0, "first"), (-1, "last")):
        share = capacitance[end] / largest
        if share < PLATEAU:
            raise KensizeError(f"{label}: capacitance at the {name} point (Vgb = {vgb[end]:g} V) is {share:.0%} of "
                               f"the largest, below {PLATEAU:.0%}, so the sweep stops short of accumulation or inversion")


def collect(result, subject, corner, points):
    label = f"{subject.key} at {corner}"
    vgb = np.asarray(points, dtype=float)
    capacitance = capacitances(result, len(vgb))
    inner = inner_levels(result, len(vgb)) if subject.inner else None
    check_sweep(vgb, subject.start, subject.stop, label)
    if subject.plateaus:
        check_regions(vgb, capacitance, label)
    return Sweep(subject, corner, vgb, capacitance, result.folder, inner)


def sweep_all(keys, corners, runs=RUNS, extracted=EXTRACTED, workers=None):
    """Runs every subject at every corner and returns {(key, corner): Sweep}."""
    table = subjects()
    unknown = [key for key in keys if key not in table]
    if unknown:
        raise KensizeError(f"unknown C-V subject {', '.join(unknown)}, known: {', '.join(table)}")
    known = {name: spice.corner(name) for name in corners}

    jobs, order = [], []
    for corner in known.values():
        for key in keys:
            subject = table[key]
            points = bias_points(subject.start, subject.stop)
            jobs.append((deck(subject, corner, netlist(subject, extracted), points), Path(runs) / corner.name / key))
            order.append((subject, corner.name, points))

    results = spice.run_many(jobs, workers)
    return {(subject.key, corner): collect(result, subject, corner, points)
            for result, (subject, corner, points) in zip(results, order)}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def flatness(voltage, capacitance, span, label):
    """(max - min) / mean of C over a span of the moving plate voltage."""
    voltage = np.asarray(voltage, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    low, high = span
    if voltage.min() > low + TOLERANCE or voltage.max() < high - TOLERANCE:
        raise KensizeError(f"{label}: sweep covers {voltage.min():g} to {voltage.max():g} V, "
                           f"short of the span {low:g} to {high:g} V")
    inside = capacitance[(voltage >= low - TOLERANCE) & (voltage <= high + TOLERANCE)]
    if inside.size < 3:
        raise KensizeError(f"{label}: only {inside.size} points lie in the span {low:g} to {high:g} V")
    return float((inside.max() - inside.min()) / inside.mean())


def scdm_flatness(sweep):
    """SCDM between P and N, N at VOUT, P over the node S range."""
    return flatness(sweep.moving, sweep.capacitance, NODE_S, f"{sweep.subject.key} at {sweep.corner}")


def flat_enough(value, label, limit=FLATNESS_LIMIT):
    """True where a flatness is at most the limit."""
    if not math.isfinite(value) or value < 0:
        raise KensizeError(f"{label}: flatness {value} is not a figure")
    return value <= limit


def flatness_misses(sweeps, name=STACK):
    """The sweeps of one SCDM cell over the flatness limit, one line each."""
    found = []
    for (key, corner), sweep in sweeps.items():
        if sweep.subject.name != name:
            continue
        value = scdm_flatness(sweep)
        if not flat_enough(value, f"{key} at {corner}"):
            found.append(f"flatness of {key} at {corner} is {value:.1%}, over the limit of {FLATNESS_LIMIT:.0%}")
    return found


def single_flatness(sweep):
    """A single MOSCAP with its gate on node S and its well at VOUT."""
    return flatness(VOUT + sweep.vgb, sweep.capacitance, NODE_S, f"{sweep.subject.key} at {sweep.corner}")


def largest(values):
    """The key of the greatest value, the first one on a tie."""
    if not values:
        raise KensizeError("no values to compare")
    best = None
    for key, value in values.items():
        if not math.isfinite(value):
            raise KensizeError(f"{key} is {value}, not a number")
        if best is None or value > values[best]:
            best = key
    return best


def oxide_thickness(device, root=None):
    """toxe of a kit device in m, the same in every bin of its model."""
    path = Path(root or spice.pdk_root()) / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KensizeError(f"cannot read {path}: {error.strerror}") from None
    block = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise KensizeError(f"{path} has no subcircuit sky130_fd_pr__{device}")
    values = {float(value) for value in re.findall(rf"\btoxe\s*=\s*({spice.NUMBER})", block[0], re.IGNORECASE)}
    if len(values) != 1:
        raise KensizeError(f"sky130_fd_pr__{device} in {path} gives {len(values)} values of toxe")
    return values.pop()


def oxide_capacitance(device, root=None):
    """Cox in F/m2."""
    return EPSILON_OXIDE * EPSILON_0 / oxide_thickness(device, root)


# ----------------------------------------------------------------------------
# Fits over the span used
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Refused:
    """A fit that missed a limit, with its best figures where there are any."""
    reason: str
    best:   object


def fits(sweeps, points, keys=FIT_KEYS):
    """Span fits, {(key, corner): SpanFit}, or Refused where the fit refused.

    Each span runs from the Vgb of CC1 at full load to its Vgb at no load, at
    the corner of the sweep.
    """
    found = {}
    for (key, corner), sweep in sweeps.items():
        if key not in keys:
            continue
        if corner not in points:
            raise KensizeError(f"no bias point at {corner} for the span fit of {key}")
        low, high = points[corner].span
        try:
            found[key, corner] = moscap.fit_span(sweep.vgb, sweep.capacitance, low, high)
        except moscap.ResidualTooLarge as error:
            found[key, corner] = Refused(str(error), error.fit)
        except KensizeError as error:
            found[key, corner] = Refused(str(error), None)
    return found


def stack_fits(sweeps, names=STACKS):
    """C against V(P) over the node S range for each SCDM sweep, {(key, corner): SpanFit} or Refused."""
    found = {}
    for (key, corner), sweep in sweeps.items():
        if sweep.subject.name not in names:
            continue
        try:
            found[key, corner] = moscap.fit_span(sweep.moving, sweep.capacitance, *NODE_S)
        except moscap.ResidualTooLarge as error:
            found[key, corner] = Refused(str(error), error.fit)
        except KensizeError as error:
            found[key, corner] = Refused(str(error), None)
    return found


def refusals(fitted):
    return [f"span fit of {key} at {corner} refused: {fit.reason}"
            for (key, corner), fit in fitted.items() if isinstance(fit, Refused)]


def pending_rows(path, wanted):
    """(where, row) of each row of the pending list that wanted accepts, each with a reason and listed once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KensizeError(f"cannot read the pending list {path}: {error.strerror}") from None

    found, seen = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#") or not wanted(fields[0]):
            continue
        where = f"{path}:{number}: row {fields[0]}"
        if len(fields) < 2:
            raise KensizeError(f"{where} gives no reason")
        if fields[0] in seen:
            raise KensizeError(f"{where} is listed twice")
        seen.add(fields[0])
        found.append((where, fields[0]))
    return found


def listed_corners(path=PENDING, known=None):
    """Corners at which signoff/pending lets a span fit miss its residual limit."""
    rows = pending_rows(path, PENDING_ROW.match)
    known = list(spice.corners()) if known is None else list(known)
    corners = set()
    for where, row in rows:
        corner = PENDING_ROW.match(row)["corner"]
        if corner not in known:
            raise KensizeError(f"{where} names no corner of the specification ({', '.join(known)})")
        corners.add(corner)
    return corners


def flatness_listed(path=PENDING):
    """True where signoff/pending lets the chosen SCDM miss its flatness limit."""
    return bool(pending_rows(path, lambda row: row == FLATNESS_ROW))


def blocking(fitted, listed):
    """Refusals that may not stand: all but residual misses at listed corners."""
    found = []
    for (key, corner), fit in fitted.items():
        if not isinstance(fit, Refused):
            continue
        if fit.best is None:
            found.append(f"span fit of {key} at {corner} refused: {fit.reason}")
        elif corner not in listed:
            found.append(f"span fit of {key} at {corner} refused: {fit.reason}, and the pending list "
                         f"holds no row kensize:study:cv_fits_{corner}")
    return found


def stale(fitted, listed, corners):
    """Listed corners that were run and where every fit met its limit."""
    missed = {corner for (_, corner), fit in fitted.items() if isinstance(fit, Refused)}
    run = {corner for _, corner in fitted}
    return [corner for corner in corners if corner in listed and corner in run and corner not in missed]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def signed(value, digits):
    """A signed figure that never reads -0."""
    value = round(value, digits) + 0.0
    return f"{value:+.{digits}f}"


def change(extracted, schematic):
    """Extracted against schematic in %, signed."""
    return signed((extracted / schematic - 1) * 100, 2)


def fit_rows(fitted, corners, sweeps=None):
    rows = []
    for key in FIT_KEYS:
        for corner in corners:
            fit = fitted[key, corner]
            least = "" if sweeps is None else f"{sweeps[key, corner].vgb[np.argmin(sweeps[key, corner].capacitance)]:+.3f}"
            residual_note = ""
            if isinstance(fit, Refused):
                if fit.best is None:
                    rows.append([f"`{key}`", corner, *["refused"] * 6, least])
                    continue
                fit, residual_note = fit.best, " (over limit)"
            rows.append([f"`{key}`", corner, f"{fit.v_low:+.3f} to {fit.v_high:+.3f}", f"{fit.a * 1e12:.4f}",
                         f"{fit.b:.4f}", f"{fit.c * 1e12:.4f}", f"{fit.residual * 100:.2f}{residual_note}",
                         f"{fit.points}", least])
    return rows


def bias_section(points, corners):
    rows, laws, compared = [], [], []
    for corner in corners:
        point = points[corner]
        rows.append([corner, f"{point.vdd:g}", f"{point.vsg_mirror:.4f}", f"{point.node_a:.4f}",
                     f"{point.vsg_no_load:.4f}", f"{point.vsg_full_load:.4f}", signed(point.vgb_no_load, 4),
                     signed(point.vgb_full_load, 4)])
        laws.append([corner, f"{point.mirror.vtp:.3f}", f"{point.device.vtp:.3f}",
                     f"{point.mirror.mu_cox * 1e6:.1f}", f"{point.device.mu_cox * 1e6:.1f}"])
        printed, own = bias.printed(point), bias.own_thresholds(point)
        for index, load in enumerate(("no load", "10 mA")):
            simulated = (point.vgb_no_load, point.vgb_full_load)[index]
            compared.append([corner, load, signed(simulated, 4), signed(printed[index], 4), signed(own[index], 4)])

    below = [points[corner].device.vtp - points[corner].vsg_no_load for corner in corners]
    lines = [
        "## 3. CC1 bias",
        "",
        "CC1 has its gate on node S and its well on node A, so its Vgb is V(S) - V(A), which equals "
        "V_SG of the mirror diode Mi4 less V_SG of the pass device P. Both are ngspice operating points at each "
        f"corner. Mi4 is a pfet_01v8 of {bias.MIRROR_W:g} by {bias.MIRROR_L:g} um as a diode carrying "
        f"{bias.MIRROR_CURRENT * 1e6:g} uA, so I_tail is {2 * bias.MIRROR_CURRENT * 1e6:g} uA. P is the `pass_array` "
        f"schematic ({bias.pass_device()[0]:g} by {bias.pass_device()[1]:g} um) with its drain held at {bias.VOUT:g} V by a loop on "
        f"its gate. At no load P carries the divider current, taken here as {bias.NO_LOAD * 1e6:g} uA, and at "
        f"full load {bias.FULL_LOAD * 1e3:g} mA. The points are given in the table below.",
        "",
        table(["Corner", "VDD (V)", "V_SG Mi4 (V)", "V(A) (V)", "V_SG P, no load (V)", "V_SG P, 10 mA (V)",
               "Vgb, no load (V)", "Vgb, 10 mA (V)"], rows),
        "",
        "Equation (12) takes one |V_Tp| and one mu_p Cox for Mi4 and P, so the thresholds cancel. Each device's "
        "own figures are taken from its I-V sweep at the same corner, where the tangent to sqrt(I) at its steepest "
        f"point crosses zero, with Mi4 as a diode and P at V_SD = VDD - {bias.VOUT:g} V. They are given in the "
        "table below.",
        "",
        table(["Corner", "abs(V_Tp) Mi4 (V)", "abs(V_Tp) P (V)", "mu_p Cox Mi4 (uA/V2)", "mu_p Cox P (uA/V2)"],
              laws),
        "",
        "Vgb by equation (12) as printed, with mu_p Cox of Mi4, and by `moscap.vgb_own_thresholds`, with each "
        "device's own |V_Tp| and mu_p Cox, is compared with the operating points in the table below.",
        "",
        table(["Corner", "Load", "Simulated (V)", "Equation (12) (V)", "Own thresholds (V)"], compared),
        "",
    ]
    if min(below) > 0:
        low, high = f"{min(below) * 1e3:.0f}", f"{max(below) * 1e3:.0f}"
        lines += [
            f"At no load P runs {low if low == high else f'{low} to {high}'} mV below its own |V_Tp|, where no "
            "square law holds, so neither form of equation (12) places the no-load point. The span of each fit in "
            "section 4 is therefore taken from the operating points.",
            "",
        ]
    else:
        lines += ["The span of each fit in section 4 is taken from the operating points.", ""]
    return lines


def over(value):
    return f"{value * 100:.1f}" + ("" if flat_enough(value, "flatness") else " (over limit)")


def stack_section(sweeps, stacked, corners):
    rows, levels, flatness_of, single_of = [], [], {}, {}
    for corner in corners:
        for view in VIEWS:
            label = f"{view} at {corner}"
            row, level = [corner, view], [corner, view]
            for name in STACKS:
                sweep = sweeps[f"{name}_{view}", corner]
                inside = (sweep.moving >= NODE_S[0] - TOLERANCE) & (sweep.moving <= NODE_S[1] + TOLERANCE)
                flatness_of[name, label] = scdm_flatness(sweep)
                row += [f"{np.mean(sweep.capacitance[inside]) * 1e12:.3f}", over(flatness_of[name, label])]
                level.append(f"{signed(sweep.inner.min() * 1e3, 2)} to {signed(sweep.inner.max() * 1e3, 2)}")
            single_of[label] = single_flatness(sweeps[f"cc1_{view}", corner])
            rows.append(row + [f"{single_of[label] * 100:.1f}"])
            levels.append(level)

    fit_table = []
    for name in STACKS:
        for view in VIEWS:
            for corner in corners:
                key = f"{name}_{view}"
                fit, note = stacked[key, corner], ""
                if isinstance(fit, Refused):
                    if fit.best is None:
                        fit_table.append([f"`{key}`", corner, *["refused"] * 5])
                        continue
                    fit, note = fit.best, " (over limit)"
                fit_table.append([f"`{key}`", corner, f"{fit.a * 1e12:.4f}", f"{fit.b:.4f}", f"{fit.c * 1e12:.4f}",
                                  f"{fit.residual * 100:.2f}{note}", f"{fit.points}"])

    worst = {name: largest({label: value for (cell, label), value in flatness_of.items() if cell == name})
             for name in STACKS}
    worst_single = largest(single_of)
    lines = [
        "## 5. SCDM flatness",
        "",
        "The SCDM stack `scdm` is two pfet_01v8 MOSCAPs with their gates on P (node S) and N (VOUT), and their "
        "wells and diffusions joined on the inner node X, which an nfet in cut-off holds at VSS. The reset nfet "
        "of X has its gate RST at 0 V, as in operation. Its alternative `scdm_joined` joins the gates on X and puts "
        "the wells on P and N, with the same hold and reset devices. Both are measured between P and N with N at "
        f"{VOUT:g} V and P over the node S range of {NODE_S[0]:g} to {NODE_S[1]:g} V, and RST and VSS at 0 V. "
        f"They are compared with a single MOSCAP, the `cc1` cell alone with its gate on node S and its well at VOUT "
        f"({VOUT:g} V), so that it spans Vgb of {NODE_S[0] - VOUT:g} to {NODE_S[1] - VOUT:g} V. This is not CC1 as "
        "placed in the regulator, whose well sits on node A. "
        "Flatness is (C max - C min) / C mean over that span, so a smaller figure is flatter. "
        f"The limit of the chosen stack is {FLATNESS_LIMIT:.0%} at every corner and in both views. A miss stands "
        f"only while `signoff/pending` holds the row `{FLATNESS_ROW}`. The gates-joined stack is marked against "
        "the same limit, but it is the measured alternative and nothing is judged on it. The figures are given "
        "in the table below.",
        "",
        table(["Corner", "View", "SCDM mean (pF)", "SCDM flatness (%)", "Gates joined, mean (pF)",
               "Gates joined, flatness (%)", "Single MOSCAP, well at VOUT, flatness (%)"], rows),
        "",
        f"The SCDM stack is least flat in the {worst[STACK]} ({flatness_of[STACK, worst[STACK]] * 100:.1f}%), "
        f"the gates-joined stack in the {worst[ALTERNATIVE]} "
        f"({flatness_of[ALTERNATIVE, worst[ALTERNATIVE]] * 100:.1f}%), "
        f"and the single MOSCAP with its well at VOUT in the {worst_single} ({single_of[worst_single] * 100:.1f}%).",
        "",
        "The operating point of X over each sweep, from its least to its greatest value, is given in the table "
        "below.",
        "",
        table(["Corner", "View", "V(X), SCDM (mV)", "V(X), gates joined (mV)"], levels),
        "",
        "C = a (V + b)^2 + c is fitted by `kensize.moscap.fit_span` to each stack, with V the voltage of P over "
        f"{NODE_S[0]:g} to {NODE_S[1]:g} V and N at {VOUT:g} V. The residual limit of {moscap.MAX_RESIDUAL:.0%} "
        "binds the chosen stack under the same pending rows as the fits of section 4. The fits are given in the "
        "table below.",
        "",
        table(["Subject", "Corner", "a (pF/V2)", "b (V)", "c (pF)", "Residual (%)", "Points"], fit_table),
        "",
    ]
    return lines


def report(sweeps, points, fitted, stacked, corners, name):
    date, commit = name
    area = DEVICE_W * DEVICE_L
    cox = {device: oxide_capacitance(device) for device in ("nfet_01v8", "pfet_01v8")}

    # sweeps and subjects
    lines = [
        "Generated by `kensize cv` (`make cv`). Do not edit, run the command again.",
        "",
        "# C-V of the MOS capacitors",
        "",
        f"Run of {date} at commit {commit}, corners {', '.join(corners)}.",
        "",
        "## 1. Sweeps",
        "",
        f"Each capacitance is the capacitive part of the AC current into the held plate at {FREQUENCY / 1e6:g} MHz, "
        f"C = Im(I) / (2 pi f V_ac), with the moving plate swept in steps of {STEP * 1e3:g} mV. "
        "Every bias point of a sweep is its own copy of the subject, and each subject takes one ngspice run a corner. "
        f"The single devices are {DEVICE_W:g} um wide and {DEVICE_L:g} um long. "
        f"Every pfet well is held at {WELL:g} V, near node A at tt, because CC1's well sits on node A. "
        "The C-V of a device depends only on its gate less its well. "
        "The SCDM stacks are driven on P and read on N, with no source on their inner node X, which finds its "
        "own operating point through the hold and reset devices (section 5). "
        "Cells are simulated from their schematics in `netlist/` and from the netlists of `signoff extract`. "
        "The subjects are listed in the table below.",
        "",
        table(["Subject", "Moving plate", "Held plate", "Held at (V)", "Moving less held (V)", "Tied to 0 V"], [
            [f"`{subject.name}`", subject.moving, subject.held, f"{subject.hold:g}",
             f"{subject.start:g} to {subject.stop:g}", subject.grounded or "none"]
            for subject in subjects().values() if subject.view != "extracted"
        ]),
        "",
        "Vgb is the gate less the body. Positive Vgb accumulates the pfet and inverts the nfet.",
        "",
        "## 2. Gate capacitance per area",
        "",
        f"Cox is 3.9 eps0 / toxe, with toxe of the kit models ({oxide_thickness('nfet_01v8') * 1e9:.3f} nm for nfet_01v8, "
        f"{oxide_thickness('pfet_01v8') * 1e9:.3f} nm for pfet_01v8). "
        f"The single devices are compared with Cox times the drawn area of {area:g} um2 in the table below.",
        "",
    ]

    rows = []
    for corner in corners:
        nfet = sweeps["nfet", corner]
        pfet = sweeps["pfet", corner]
        rows.append([
            corner,
            f"{nfet.at(1.2) / area * 1e15:.2f}",
            f"{nfet.at(1.8) / (cox['nfet_01v8'] * area * 1e-12):.3f}",
            f"{pfet.at(1.8) / area * 1e15:.2f}",
            f"{pfet.at(1.8) / (cox['pfet_01v8'] * area * 1e-12):.3f}",
            f"{pfet.capacitance.min() / area * 1e15:.2f}",
        ])
    lines += [
        table(["Corner", "nfet at 1.2 V (fF/um2)", "nfet at 1.8 V / Cox WL", "pfet at 1.8 V (fF/um2)",
               "pfet at 1.8 V / Cox WL", "pfet least (fF/um2)"], rows),
        "",
    ]
    lines += bias_section(points, corners)

    # span fits
    lines += [
        "## 4. Fits over the span used",
        "",
        "C = a (Vgb + b)^2 + c is fitted by `kensize.moscap.fit_span` to the sweep points between the Vgb of CC1 "
        "at 10 mA and at no load of the same corner. The residual is the RMS of the relative error over those "
        f"points, and its limit is {moscap.MAX_RESIDUAL:.0%}. The span lies on the wall above the depletion "
        "minimum, so the vertex -b may fall outside it, and a is negative where the span reaches the knee "
        "towards accumulation. The whole-valley fit of `kensize.moscap.fit_depletion` is not used here, because "
        "CC1 never works on the far wall. The fits are given in the table below.",
        "",
        table(["Subject", "Corner", "Span (V)", "a (pF/V2)", "b (V)", "c (pF)", "Residual (%)", "Points",
               "Least C at (V)"], fit_rows(fitted, corners, sweeps)),
        "",
    ]
    refused = refusals(fitted)
    if refused:
        lines += ["The fits listed below missed a limit. A residual miss stands only at a corner that "
                  "`signoff/pending` lists as `kensize:study:cv_fits_CORNER`, and its parabola is then given above "
                  "as the best figure, marked over limit.", ""]
        lines += [f"- {reason}" for reason in refused] + [""]

    rows, used = [], []
    for corner in corners:
        schematic = sweeps["cc1_schematic", corner]
        extracted = sweeps["cc1_extracted", corner]
        low, high = points[corner].span
        rows.append([corner, f"{schematic.capacitance.min() * 1e12:.4f}", f"{extracted.capacitance.min() * 1e12:.4f}",
                     change(extracted.capacitance.min(), schematic.capacitance.min()),
                     signed((extracted.vgb[np.argmin(extracted.capacitance)]
                             - schematic.vgb[np.argmin(schematic.capacitance)]) * 1e3, 0),
                     change(extracted.at(high), schematic.at(high))])
        used.append([corner, f"{extracted.at(low) * 1e12:.4f}", f"{extracted.at(high) * 1e12:.4f}",
                     f"{extracted.at(high) / extracted.at(low):.3f}"])
    lines += [
        "The extracted CC1 is compared with its schematic in the table below, at the depletion minimum and at the "
        "no-load point.",
        "",
        table(["Corner", "Schematic least C (pF)", "Extracted least C (pF)", "Change (%)",
               "Shift of the minimum (mV)", "Change at no load (%)"], rows),
        "",
        "The extracted CC1 at its two bias points is given in the table below.",
        "",
        table(["Corner", "At 10 mA (pF)", "At no load (pF)", "No load / 10 mA"], used),
        "",
    ]

    lines += stack_section(sweeps, stacked, corners)

    # output capacitor
    lines += [
        "## 6. Output capacitor",
        "",
        "The cout unit is measured from TOP to VSS, with VSS at 0 V. Its capacitance at an output of 0 V "
        f"and at the regulated {VOUT:g} V is given in the table below.",
        "",
    ]
    rows = []
    for corner in corners:
        schematic = sweeps["cout_schematic", corner]
        extracted = sweeps["cout_extracted", corner]
        rows.append([corner, f"{schematic.at(0.0) * 1e12:.3f}", f"{schematic.at(VOUT) * 1e12:.3f}",
                     f"{extracted.at(0.0) * 1e12:.3f}", f"{extracted.at(VOUT) * 1e12:.3f}",
                     change(extracted.at(VOUT), schematic.at(VOUT)),
                     f"{extracted.at(0.0) / extracted.at(VOUT):.3f}"])
    lines += [
        table(["Corner", "Schematic at 0 V (pF)", f"Schematic at {VOUT:g} V (pF)", "Extracted at 0 V (pF)",
               f"Extracted at {VOUT:g} V (pF)", f"Change at {VOUT:g} V (%)", "Extracted 0 V / 1.2 V"], rows),
        "",
        "## 7. Plots",
        "",
        "The pfet C-V with its span fits is `cv_pfet.png`, CC1 schematic against extracted is `cv_cc1.png`, "
        "the two SCDM stacks against a single MOSCAP with its well at VOUT are in `cv_scdm.png`, and the output "
        "capacitor is `cv_cout.png`.",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

STYLES = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:olive", "ff_cold": "tab:purple",
          "ff_hot": "tab:red"}


def colour(corner, index):
    return STYLES.get(corner, f"C{index}")


def parabola(axes, fit, scale):
    if isinstance(fit, Refused):
        fit = fit.best
    if fit is not None:
        span = np.linspace(fit.v_low, fit.v_high, 50)
        axes.plot(span, (fit.a * (span + fit.b) ** 2 + fit.c) * scale, "k--", linewidth=1)


def plot_fits(axes, sweeps, fitted, key, corners, scale, label):
    for index, corner in enumerate(corners):
        sweep = sweeps[key, corner]
        axes.plot(sweep.vgb, sweep.capacitance * scale, color=colour(corner, index), label=f"{label} {corner}")
        parabola(axes, fitted.get((key, corner)), scale)


def plot_views(axes, sweeps, fitted, cell, corners, along):
    """Schematic solid with its fit dashed, extracted dotted, against vgb or moving."""
    for index, corner in enumerate(corners):
        for view, style in (("schematic", "-"), ("extracted", ":")):
            sweep = sweeps[f"{cell}_{view}", corner]
            axes.plot(getattr(sweep, along), sweep.capacitance * 1e12, style, color=colour(corner, index),
                      label=f"{view} {corner}")
            if view == "schematic":
                parabola(axes, fitted.get((f"{cell}_{view}", corner)), 1e12)


def plots(sweeps, fitted, corners, folder, written):
    """Writes the PNG plots under temporary names, noted in written as {temporary: final}."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    def save(figure, axes, xlabel, ylabel, title, name):
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(title)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
        temporary = Path(folder) / f".{name}.tmp.png"
        written[temporary] = Path(folder) / name
        figure.tight_layout()
        figure.savefig(temporary, dpi=110)
        pyplot.close(figure)

    # pfet, figure 1 of the paper
    figure, axes = pyplot.subplots(figsize=(7.8, 4.4))
    area = DEVICE_W * DEVICE_L
    plot_fits(axes, sweeps, fitted, "pfet", corners, 1e15 / area, "pfet")
    axes.axhline(oxide_capacitance("pfet_01v8") * 1e3, color="grey", linestyle=":", label="Cox")
    save(figure, axes, "Vgb (V)", "C per area (fF/um2)",
         f"pfet_01v8 W = {DEVICE_W:g} um, L = {DEVICE_L:g} um, span fits dashed", "cv_pfet.png")

    # CC1, schematic against extracted
    figure, axes = pyplot.subplots(figsize=(7.8, 4.4))
    plot_views(axes, sweeps, fitted, "cc1", corners, "vgb")
    save(figure, axes, "Vgb = V(S) - V(A) (V)", "C (pF)",
         "CC1, schematic solid, extracted dotted, span fit dashed", "cv_cc1.png")

    # SCDM against a single MOSCAP, figure 3 of the paper
    figure, axes = pyplot.subplots(figsize=(7.8, 4.4))
    for index, corner in enumerate(corners):
        scdm = sweeps[f"{STACK}_extracted", corner]
        joined = sweeps[f"{ALTERNATIVE}_extracted", corner]
        single = sweeps["cc1_extracted", corner]
        axes.plot(scdm.moving, scdm.capacitance * 1e12, color=colour(corner, index), label=f"SCDM {corner}")
        axes.plot(joined.moving, joined.capacitance * 1e12, ":", color=colour(corner, index),
                  label=f"gates joined {corner}")
        node_s = VOUT + single.vgb
        inside = (node_s >= scdm.moving[0] - TOLERANCE) & (node_s <= scdm.moving[-1] + TOLERANCE)
        axes.plot(node_s[inside], single.capacitance[inside] * 1e12, "--", color=colour(corner, index),
                  label=f"single MOSCAP {corner}")
    axes.axvspan(*NODE_S, color="grey", alpha=0.12, label="node S range")
    save(figure, axes, f"V(P), node S, with N or the well at {VOUT:g} V (V)", "C (pF)",
         "SCDM stacks against a single MOSCAP with its well at VOUT, extracted", "cv_scdm.png")

    # output capacitor, figure 6 of the paper
    figure, axes = pyplot.subplots(figsize=(7.8, 4.4))
    plot_views(axes, sweeps, fitted, "cout", corners, "moving")
    axes.axvline(VOUT, color="grey", linestyle=":")
    save(figure, axes, "V(TOP) with VSS at 0 V (V)", "C (pF)",
         "Output capacitor unit, schematic solid, extracted dotted", "cv_cout.png")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def measure(corners, runs=RUNS, extracted=EXTRACTED, workers=None):
    """Every C-V sweep and the CC1 bias points at the named corners."""
    sweeps = sweep_all(list(subjects()), corners, runs, extracted, workers)
    points = bias.operating_points(corners, Path(runs) / "bias", workers)
    return sweeps, points


def leaving(judged, listed, misses, allowed, corners, known=None):
    """Rows of the pending list whose limits were all met by this run.

    The flatness row leaves only after a run at every corner of the
    specification, because it is not kept for each corner.
    """
    known = list(spice.corners()) if known is None else list(known)
    rows = [f"kensize:study:cv_fits_{corner}" for corner in stale(judged, listed, corners)]
    if allowed and not misses and set(known) <= set(corners):
        rows.append(FLATNESS_ROW)
    return rows


def chosen(fitted):
    return {(key, corner): fit for (key, corner), fit in fitted.items() if not key.startswith(ALTERNATIVE)}


def publish(sweeps, points, corners, name, reports=REPORTS, pending=PENDING):
    """Fits and judges, then writes cv.md and the plots, all renamed at the end.

    Returns the report path, the refusals and misses that stood, and the rows
    of the pending list whose limits were all met. Any other refusal or miss
    raises and writes nothing. The gates-joined SCDM is reported and never
    judged.
    """
    fitted = fits(sweeps, points)
    stacked = stack_fits(sweeps)
    judged = {**fitted, **chosen(stacked)}
    listed = listed_corners(pending)
    blocked = blocking(judged, listed)
    misses = flatness_misses(sweeps)
    allowed = flatness_listed(pending)
    if misses and not allowed:
        blocked += [f"{miss}, and the pending list holds no row {FLATNESS_ROW}" for miss in misses]
    if blocked:
        raise KensizeError("C-V limits missed, report not written:\n" + "\n".join(f"  {line}" for line in blocked))
    text = report(sweeps, points, fitted, stacked, corners, name)

    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    written = {}
    try:
        plots(sweeps, fitted, corners, reports, written)
        temporary = reports / ".cv.md.tmp"
        temporary.write_text(text)
        written[temporary] = reports / "cv.md"
    except BaseException:
        for path in written:
            path.unlink(missing_ok=True)
        raise
    for temporary, final in written.items():
        os.replace(temporary, final)
    return reports / "cv.md", refusals(judged) + misses, leaving(judged, listed, misses, allowed, corners)


def characterise(corners=None, reports=REPORTS, runs=RUNS, extracted=EXTRACTED, workers=None, pending=PENDING,
                 root=None):
    """Names the run, runs every sweep and bias point, then publishes."""
    corners = list(dict.fromkeys(corners or spice.corners()))
    name = spice.run_name(root)

    # A garbled pending list fails before the runs
    listed_corners(pending)
    flatness_listed(pending)
    sweeps, points = measure(corners, runs, extracted, workers)
    return publish(sweeps, points, corners, name, reports, pending)


def command(arguments):
    path, stood, leaving = characterise(arguments.corners, arguments.reports, arguments.runs, arguments.extracted,
                                        arguments.workers, arguments.pending)
    for reason in stood:
        print(f"kensize cv: {reason} (listed in the pending list)", file=sys.stderr)
    for row in leaving:
        print(f"kensize cv: every limit of the row {row} is met, so it can leave the pending list", file=sys.stderr)
    print(f"kensize cv: wrote {path}")


def add_command(commands):
    parser = commands.add_parser("cv", help="C-V sweeps of the MOS capacitors in ngspice",
                                 description="C-V sweeps of the MOS capacitors in ngspice, with reports/cv.md.")
    parser.add_argument("--corners", nargs="+", default=None, metavar="CORNER",
                        help="corners to run (default: every corner of the specification)")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: cores)")
    parser.add_argument("--reports", type=Path, default=REPORTS, help="folder of cv.md and the plots")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--pending", type=Path, default=PENDING, help="pending list that may hold fit misses")
    parser.set_defaults(handler=command)
