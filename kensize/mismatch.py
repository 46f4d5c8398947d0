# ============================================================================
# mismatch.py  Output error under mismatch, Monte Carlo and by hand
# ============================================================================

import dataclasses
import math
import re
import shlex
import statistics
import tomllib
from pathlib import Path

from kensize import KensizeError, oppoint, render, spice, write_output

ROOT         = spice.ROOT
RUNS         = ROOT / "build" / "signoff" / "ldo.sim.dc" / "spec" / "dc"
LIMITS       = ROOT / "signoff" / "ldo.limits.toml"
SAMPLES_CSV  = ROOT / "reports" / "mismatch_samples.csv"
OPPOINT_RUNS = ROOT / "build" / "mismatch"

CORNER      = "tt"
SAMPLES     = 40
LOAD        = 100e-6
MONTE_CARLO = "signoff sim signoff/ldo.toml dc --schematic --corner tt --samples 40"

FIGURES = ("vout_min_v", "vout_max_v", "vout_op_v", "fb_op_v")
ROWS    = {"low": ("vout_low_mismatch", "vout_min_v"), "high": ("vout_high_mismatch", "vout_max_v")}

VOUT = 1.2
VFB  = 0.9

# A hand figure agrees with the Monte Carlo sigma where it lies within this
# share of it. Forty samples give the sigma to about 11% (one standard error).
TOLERANCE = 0.35

DEVICE_KITS = {
    "xm1": "nfet_01v8", "xm2": "nfet_01v8", "xm3": "pfet_01v8_lvt", "xm4": "pfet_01v8_lvt",
    "xm6": "pfet_01v8_lvt", "xm7": "nfet_01v8", "xm8": "nfet_01v8", "xm9": "pfet_01v8_lvt",
}
DIVIDER = (("RF1", "xrf1"), ("RF2", "xrf2"))


# ----------------------------------------------------------------------------
# Monte Carlo runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sample:
    number:  int
    figures: dict


def read_sample(folder, number=None):
    """The figures that one run printed, a mismatch sample with its number or the nominal run with none."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise KensizeError(f"{render.shown(path)} is missing")

    deck_text = deck.read_text(errors="replace")
    switches = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", deck_text, re.M | re.I)
    switch = "0" if number is None else "1"
    if not switches or any(value != switch for value in switches):
        raise KensizeError(f"{render.shown(deck)} does not set MC_MM_SWITCH to {switch}, as a "
                           + ("nominal run" if number is None else "mismatch sample") + " must")
    seeds = re.findall(r"^\.option\s+seed\s*=\s*(\S+)", deck_text, re.M | re.I)
    if number is not None and seeds != [str(number)]:
        raise KensizeError(f"{render.shown(deck)} does not hold the seed {number} of its sample")

    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("error:"):
            raise KensizeError(f"{render.shown(log)}: {line}")
        found = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not found or found.group(1) not in FIGURES:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise KensizeError(f"{render.shown(log)}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise KensizeError(f"{render.shown(log)}: {name} is {text}")
        if name in figures:
            raise KensizeError(f"{render.shown(log)}: {name} is printed twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise KensizeError(f"{render.shown(log)}: no {', '.join(missing)}")
    return Sample(0 if number is None else number, figures)


def read_runs(runs=RUNS, corner=CORNER, samples=SAMPLES):
    """Every sample of a signoff mismatch run, numbered from 1."""
    runs = Path(runs)
    if not runs.is_dir():
        raise KensizeError(f"{render.shown(runs)} is missing; run {MONTE_CARLO} first")
    if samples < 2:
        raise KensizeError(f"a sigma needs two samples or more, not {samples}")

    # A sample past the count, or a run of another corner, would otherwise be
    # left out of the spread without a word, so anything else stops the report.
    names = {corner, *(f"{corner}_sample_{number}" for number in range(1, samples + 1))}
    for entry in sorted(runs.iterdir()):
        if entry.name not in names or not entry.is_dir():
            raise KensizeError(f"{render.shown(entry)} is not the nominal run at {corner} or one of its samples 1 "
                               f"to {samples}; the folder must hold one run of {MONTE_CARLO} alone")
    return [read_sample(runs / f"{corner}_sample_{number}", number) for number in range(1, samples + 1)]


def read_nominal(runs=RUNS, corner=CORNER):
    return read_sample(Path(runs) / corner)


def ratio(sample):
    return sample.figures["vout_op_v"] / sample.figures["fb_op_v"]


def spread(values):
    """(mean, sigma) with the sample sigma, n - 1 in the denominator."""
    values = list(values)
    return statistics.mean(values), statistics.stdev(values)


def worst(samples, figure, side):
    """The sample with the least (side "low") or greatest (side "high") figure, the first of equals."""
    if not samples:
        raise KensizeError("no samples")
    if side == "low":
        return min(samples, key=lambda sample: sample.figures[figure])
    if side == "high":
        return max(samples, key=lambda sample: sample.figures[figure])
    raise KensizeError(f"side is low or high, not {side!r}")


def read_limits(path=LIMITS):
    """{side: (row, limit, samples)} of the two mismatch rows."""
    try:
        specification = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KensizeError(f"{render.shown(path)} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise KensizeError(f"{render.shown(path)}: {error}") from None
    rows = {row.get("name"): row for row in specification.get("spec", [])}
    found = {}
    for side, (name, figure) in ROWS.items():
        row = rows.get(name)
        bound = "min" if side == "low" else "max"
        if row is None or row.get("figure") != f"dc.{figure}" or bound not in row:
            raise KensizeError(f"{render.shown(path)} has no row {name} with figure dc.{figure} and a {bound}")
        found[side] = (name, float(row[bound]), int(row.get("samples", 0)))
    return found


# ----------------------------------------------------------------------------
# Mismatch of the kit
# ----------------------------------------------------------------------------

# Expressions of the kit that the hand figure stands on, by file and
# subcircuit. A kit that words any of them otherwise stops the figure.
KIT_TERMS = (
    ("models_fet.spice", "sky130_fd_pr__nfet_01v8",
     "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"),
    ("models_fet.spice", "sky130_fd_pr__nfet_01v8",
     "delvto={swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"),
    ("models_fet.spice", "sky130_fd_pr__pfet_01v8_lvt",
     "+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"),
    ("models_resistors.spice", "sky130_fd_pr__res_xhigh_po",
     "rbody={rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
     "/sqrt(w*l*mult))}"),
    ("models_resistors.spice", "sky130_fd_pr__res_xhigh_po",
     "rhead={rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH"
     "*AGAUSS(0,1.0,1)/sqrt(w*mult))}"),
    ("models_resistors.spice", "sky130_fd_pr__res_xhigh_po", "leff={l-0.0592}"),
    ("models_resistors.spice", "sky130_fd_pr__res_xhigh_po", "rhead0={188.2/(weff-0.0672*max(0.69-w,0)+1.41)}"),
    ("models_resistors.spice", "sky130_fd_pr__res_xhigh_po",
     "rbody0={sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}"),
)

COEFFICIENTS = {
    "nfet_01v8":     "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "xhigh_body":    "sw_mm_sky130_fd_pr__res_xhigh_po",
    "poly_head":     "sw_mm_sky130_fd_pr__res_generic_po_head",
}

# Sheet resistance of res_xhigh_po at tt, from parameters_res_nom.spice, and
# its poly bias from parameters_fet_tt.spice
XHIGH_RS   = 2000.0
XHIGH_BIAS = 0.056
XHIGH_CELL = re.compile(r"^sky130_fd_pr__res_xhigh_po_(\d)p(\d\d)$")


def kit_folder():
    return spice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous"


def subcircuit_text(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    return found.group(0) if found else None


def read_kit(folder=None):
    """The kit's matching coefficients, after checking the expressions that use them."""
    folder = Path(folder or kit_folder())
    texts = {}
    for name in ("models_global.spice", "models_fet.spice", "models_resistors.spice"):
        path = folder / name
        if not path.is_file():
            raise KensizeError(f"{render.shown(path)} is missing")
        texts[name] = path.read_text(errors="replace")

    for name, cell, term in KIT_TERMS:
        body = subcircuit_text(texts[name], cell)
        if body is None:
            raise KensizeError(f"{name} has no subcircuit {cell}")
        if term not in re.sub(r"\s+", "", body):
            raise KensizeError(f"{name}: {cell} has no term {term}, so the hand figure does not hold for this kit")

    coefficients = {}
    for key, parameter in COEFFICIENTS.items():
        found = re.findall(rf"^\+\s*{parameter}\s*=\s*(\S+)", texts["models_global.spice"], re.M)
        if len(found) != 1:
            raise KensizeError(f"models_global.spice gives {parameter} {len(found)} times, not once")
        try:
            coefficients[key] = float(found[0])
        except ValueError:
            raise KensizeError(f"models_global.spice: {parameter} is {found[0]!r}, not a number") from None
    return coefficients


def sigma_vth(kit, w, l, m, coefficients):
    """Sigma of one device's threshold in V, W and L in um."""
    sigma = coefficients[kit] / math.sqrt(w * l * m)
    if kit == "nfet_01v8":
        sigma *= nfet_geometry(w, l)
    return sigma


def nfet_geometry(w, l):
    """The factor by which nfet_01v8 scales its delvto, mismatch included."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


@dataclasses.dataclass(frozen=True)
class Resistor:
    name:   str
    length: float       # um
    width:  float       # um
    body:   float       # ohm
    head:   float       # ohm, each of the two
    sigma:  float       # relative, of the whole resistor


def xhigh_resistor(name, length, width, coefficients):
    """A res_xhigh_po at tt, its two heads drawn together and its body on its own."""
    narrow = width - XHIGH_BIAS - 0.0672 * max(0.69 - width, 0)
    body = XHIGH_RS * (length - 0.0592) / narrow
    head = 188.2 / (narrow + 1.41)
    total = body + 2 * head
    body_sigma = coefficients["xhigh_body"] / math.sqrt(width * length)
    head_sigma = coefficients["poly_head"] / math.sqrt(width)
    sigma = math.hypot(body / total * body_sigma, 2 * head / total * head_sigma)
    return Resistor(name, length, width, body, head, sigma)


# ----------------------------------------------------------------------------
# Hand figure
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Term:
    device: str
    kit:    str
    w:      float       # um
    l:      float       # um
    m:      float
    gm:     float       # S
    sigma:  float       # V, of its threshold
    weight: float       # V at FB for each V of its threshold

    @property
    def at_fb(self):
        return abs(self.weight) * self.sigma


@dataclasses.dataclass(frozen=True)
class Hand:
    terms:       tuple
    gain:        float      # S, from the differential input to the current into node S
    resistors:   tuple
    fb:          float      # V, sigma of FB from the transistors
    transistors: float      # V, the same at VOUT
    ratio:       float      # relative sigma of VOUT / FB
    divider:     float      # V, sigma of VOUT from the divider
    vout:        float      # V, both together


def hand_figure(devices, sizes, coefficients):
    """Sigma of FB and VOUT from the devices' {key: {gm, w, l, m}} (SI) and the divider's (length, width) in um.

    Node S settles where M9 pushes what M8 pulls. A threshold step of M1 or
    M2 acts as an input voltage itself. One of M3 or M9 moves the current of
    M9 by gm9 for each volt, one of M4 or M6 that of M8 by gm6 gm8 / gm7,
    and one of M7 or M8 that of M8 by gm8. Each is referred to the input
    through the gain from the differential input to the current balance,
    (gm_i / 2) (gm9 / gm3 + gm6 gm8 / (gm4 gm7)).
    """
    gm = {key: devices[key]["gm"] for key in DEVICE_KITS}
    pair = 2 * gm["xm1"] * gm["xm2"] / (gm["xm1"] + gm["xm2"])
    gain = pair / 2 * (gm["xm9"] / gm["xm3"] + gm["xm6"] * gm["xm8"] / (gm["xm4"] * gm["xm7"]))
    weights = {
        "xm1": 1.0, "xm2": -1.0,
        "xm3": gm["xm9"] / gain, "xm9": -gm["xm9"] / gain,
        "xm4": -gm["xm6"] * gm["xm8"] / gm["xm7"] / gain, "xm6": gm["xm6"] * gm["xm8"] / gm["xm7"] / gain,
        "xm7": -gm["xm8"] / gain, "xm8": gm["xm8"] / gain,
    }
    terms = []
    for key, kit in DEVICE_KITS.items():
        w, l, m = (devices[key][name] for name in ("w", "l", "m"))
        w, l = w * 1e6, l * 1e6
        terms.append(Term(key, kit, w, l, m, gm[key], sigma_vth(kit, w, l, m, coefficients), weights[key]))
    fb = math.sqrt(sum(term.at_fb ** 2 for term in terms))
    transistors = fb * VOUT / VFB

    resistors = tuple(xhigh_resistor(name, *sizes[name], coefficients) for name, _ in DIVIDER)
    top, bottom = (resistor.body + 2 * resistor.head for resistor in resistors)
    relative = top / (top + bottom) * math.hypot(*(resistor.sigma for resistor in resistors))
    divider = VOUT * relative
    return Hand(tuple(terms), gain, resistors, fb, transistors, relative, divider, math.hypot(transistors, divider))


def divider_sizes(netlist=oppoint.NETLIST):
    """Length and width in um of RF1 and RF2 in the rfb netlist."""
    path = Path(netlist) / "rfb.spice"
    found = [subcircuit for subcircuit in oppoint.read_subcircuits(path) if subcircuit.name == "rfb"]
    if len(found) != 1:
        raise KensizeError(f"{render.shown(path)} holds {len(found)} subcircuits rfb, not one")
    sizes = {}
    for name, instance_name in DIVIDER:
        instance = found[0].instance(instance_name)
        cell = XHIGH_CELL.match(instance.cell.lower())
        if not cell:
            raise KensizeError(f"{render.shown(path)}: {name} is {instance.cell}, not a res_xhigh_po")
        length = re.search(r"\bl\s*=\s*(\S+)", instance.parameters, re.I)
        multiple = re.findall(r"\b(?:m|mult)\s*=\s*(\S+)", instance.parameters, re.I)
        if not length or any(value != "1" for value in multiple):
            raise KensizeError(f"{render.shown(path)}: {name} must give L and no multiplier other than 1")
        sizes[name] = (float(length.group(1)), float(f"{cell.group(1)}.{cell.group(2)}"))
    return sizes


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def agrees(hand, monte_carlo, tolerance=TOLERANCE):
    if not (monte_carlo > 0 and hand > 0):
        raise KensizeError(f"sigmas must be above 0, not {hand!r} and {monte_carlo!r}")
    return abs(hand - monte_carlo) <= tolerance * monte_carlo


def comparisons(hand, samples):
    """(name, hand, Monte Carlo, unit scale, unit) of each quantity."""
    vout = spread(sample.figures["vout_op_v"] for sample in samples)
    fb = spread(sample.figures["fb_op_v"] for sample in samples)
    ratios = spread(ratio(sample) for sample in samples)
    return (
        ("FB, from the transistors", hand.fb, fb[1], 1e3, "mV"),
        ("VOUT / FB, from the divider", hand.ratio, ratios[1] / ratios[0], 1e2, "%"),
        ("VOUT, transistors and divider", hand.vout, vout[1], 1e3, "mV"),
        ("VOUT, transistors alone", hand.transistors, vout[1], 1e3, "mV"),
    )


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def volts(value):
    return f"{value:.5f}"


def millivolts(value):
    return f"{value * 1e3:.2f}"


def figure_rows(samples, nominal):
    rows = []
    for figure, label in (("vout_min_v", "least VOUT over the grid (V)"),
                          ("vout_max_v", "greatest VOUT over the grid (V)"),
                          ("vout_op_v", "VOUT at 1.8 V and 100 uA (V)"),
                          ("fb_op_v", "FB at 1.8 V and 100 uA (V)")):
        mean, sigma = spread(sample.figures[figure] for sample in samples)
        low, high = worst(samples, figure, "low"), worst(samples, figure, "high")
        rows.append([label, volts(nominal.figures[figure]), volts(mean), millivolts(sigma) + " mV",
                     f"{volts(low.figures[figure])} ({low.number})", f"{volts(high.figures[figure])} ({high.number})"])
    mean, sigma = spread(ratio(sample) for sample in samples)
    low = min(samples, key=ratio)
    high = max(samples, key=ratio)
    rows.append(["VOUT / FB at 1.8 V and 100 uA", f"{ratio(nominal):.5f}", f"{mean:.5f}", f"{100 * sigma / mean:.3f} %",
                 f"{ratio(low):.5f} ({low.number})", f"{ratio(high):.5f} ({high.number})"])
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def verdicts(samples, limits):
    lines = []
    for side, (name, limit, _) in limits.items():
        figure = ROWS[side][1]
        found = worst(samples, figure, side)
        value = found.figures[figure]
        held = value >= limit if side == "low" else value <= limit
        bound = "at least" if side == "low" else "at most"
        outside = sum(1 for sample in samples
                      if (sample.figures[figure] < limit if side == "low" else sample.figures[figure] > limit))
        lines.append(f"| `{name}` | {bound} {limit:g} | {volts(value)} | {found.number} | "
                     f"{'met' if held else 'missed'} | {outside} |")
    return lines


def report_text(samples, nominal, limits, hand, kit, run, invocation, oppoint_point):
    date, commit = run
    low_row = limits["low"]
    high_row = limits["high"]
    _, vout_sigma = spread(sample.figures["vout_op_v"] for sample in samples)
    def copy_gain(copy, diode):
        return 100 * (oppoint_point.devices[copy]["id"] / oppoint_point.devices[diode]["id"] - 1)

    _, low_sigma = spread(sample.figures["vout_min_v"] for sample in samples)
    _, high_sigma = spread(sample.figures["vout_max_v"] for sample in samples)
    over = max(samples, key=lambda sample: abs(sample.figures["vout_max_v"] - VOUT))
    under = min(samples, key=lambda sample: sample.figures["vout_min_v"])
    farthest = over if abs(over.figures["vout_max_v"] - VOUT) >= abs(under.figures["vout_min_v"] - VOUT) else under
    farthest_value = (farthest.figures["vout_max_v"] if farthest is over else farthest.figures["vout_min_v"])

    lines = [
        f"Generated by `{invocation}` (`make mismatch`). Do not edit, run the command again.",
        "",
        "# Output error under mismatch",
        "",
        f"Run of {date} at commit {commit}. The regulator's output error under device mismatch is taken from "
        f"the {len(samples)} fixed-seed samples of `{MONTE_CARLO}`, read from the run logs in "
        f"`{render.shown(RUNS)}`, and set against a hand figure from the kit's matching coefficients and the "
        f"operating point at {CORNER}, 100 uA and {oppoint_point.vdd:g} V (`kensize oppoint --corner {CORNER} "
        "--load 100u`). The netlists are the schematic ones, and the 0.9 V reference is an ideal source of "
        "the bench, so neither carries mismatch of its own.",
        "",
        "## 1. Monte Carlo at tt",
        "",
        "The dc bench solves 8 supplies by 9 loads in every sample and stops on any point off regulation. It "
        "prints the least and greatest output over that grid, which the two rows judge, and VOUT and FB at "
        "1.8 V and 100 uA, which no row judges. Their spread over the samples is given in the table below, "
        "each extreme with its sample number. The sigma is taken with n - 1.",
        "",
        *table(["Figure", "Nominal", "Mean", "Sigma", "Least (sample)", "Greatest (sample)"],
               figure_rows(samples, nominal)),
        "",
        "The rows against their limits are given in the table below.",
        "",
        "| Row | Limit (V) | Worst (V) | Sample | Status | Samples outside |",
        "|---|---|---|---|---|---|",
        *verdicts(samples, limits),
        "",
        f"The worst sample overall is sample {farthest.number}, whose output reaches {volts(farthest_value)} V, "
        f"{abs(farthest_value - VOUT) * 1e3:.1f} mV from 1.2 V. The rows allow {low_row[1]:g} to "
        f"{high_row[1]:g} V, the same window as the nominal rows, so the offset shares it with the line and "
        f"load error. Without mismatch the greatest output is already {volts(nominal.figures['vout_max_v'])} V, "
        f"which leaves the high row {(high_row[1] - nominal.figures['vout_max_v']) * 1e3:.1f} mV or "
        f"{(high_row[1] - nominal.figures['vout_max_v']) / high_sigma:.2f} sigma, and the low row "
        f"{(nominal.figures['vout_min_v'] - low_row[1]) * 1e3:.1f} mV or "
        f"{(nominal.figures['vout_min_v'] - low_row[1]) / low_sigma:.2f} sigma. Part of that lift is a "
        f"systematic offset of the first stage: FB sits {(nominal.figures['fb_op_v'] - VFB) * 1e3:.1f} mV above "
        f"VREF at 1.8 V and 100 uA, where M1 carries {oppoint_point.devices['xm1']['id'] * 1e6:.4f} uA and M2 "
        f"{oppoint_point.devices['xm2']['id'] * 1e6:.4f} uA. M9 copies M3 and M6 copies M4 at drain "
        f"voltages unlike those of the diodes, {copy_gain('xm9', 'xm3'):+.0f}% and {copy_gain('xm6', 'xm4'):+.0f}% "
        "in current, and the balance at node S takes up the difference at the input pair.",
        "",
        "## 2. Matching coefficients of the kit",
        "",
        f"Each run includes the kit's models from `{render.shown(kit_folder())}`. There, every MOSFET carries "
        "its own draw of a unit Gaussian in the delvto of its instance, scaled by the matching coefficient over "
        "sqrt(W L mult) with W and L in um, so sigma(Vth) = A / sqrt(W L). The nfet_01v8 then multiplies the "
        "whole delvto by a small geometry factor, (0.064 / L + 0.992) (0.245 / W + 0.965) "
        "(0.056 / (W L) + 0.999), while pfet_01v8_lvt adds the mismatch term after its own factor. The "
        "oxide-thickness term is commented out, so the threshold is the only parameter that varies. "
        "A res_xhigh_po draws its body and its two heads separately, the body with A / sqrt(W L) and the "
        "heads together with A / sqrt(W). The coefficients are given in the table below.",
        "",
        *table(["Parameter of models_global.spice", "Value", "Applies to"], [
            [f"`{COEFFICIENTS['nfet_01v8']}`", f"{kit['nfet_01v8'] * 1e3:g} mV um", "Vth of nfet_01v8"],
            [f"`{COEFFICIENTS['pfet_01v8_lvt']}`", f"{kit['pfet_01v8_lvt'] * 1e3:g} mV um", "Vth of pfet_01v8_lvt"],
            [f"`{COEFFICIENTS['xhigh_body']}`", f"{kit['xhigh_body'] * 100:g} % um", "body of res_xhigh_po"],
            [f"`{COEFFICIENTS['poly_head']}`", f"{kit['poly_head'] * 100:g} % um^0.5", "heads of res_xhigh_po"],
        ]),
        "",
        "The older model set in `libs.tech/ngspice` gives its own slopes in `parameters/invariant.spice` "
        "(`sky130_fd_pr__nfet_01v8__vth0_slope` 0.003356 and `sky130_fd_pr__pfet_01v8_lvt__vth0_slope` "
        "0.01389, with toxe and voff slopes beside them). signoff does not include that set, so the figure "
        "below uses the coefficients of the table.",
        "",
        "## 3. Hand figure",
        "",
        "### 3.1 Offset at FB",
        "",
        "Node S settles where M9 pushes the current that M8 pulls, because no other device carries DC current "
        "into it. A threshold step of M1 or M2 acts as an input voltage itself. A step of M3 or M9 moves the "
        "current of M9 by gm9 for each volt, one of M4 or M6 moves that of M8 by gm6 gm8 / gm7, and one of M7 "
        "or M8 moves it by gm8. Each is referred to the input through the gain G from the differential input "
        "to that current balance:",
        "",
        "- G = (gm_i / 2) (gm9 / gm3 + gm6 gm8 / (gm4 gm7)), with gm_i = 2 gm1 gm2 / (gm1 + gm2)",
        "- sigma(FB)^2 = sigma1^2 + sigma2^2 + (gm9 / G)^2 (sigma3^2 + sigma9^2) "
        "+ (gm6 gm8 / (gm7 G))^2 (sigma4^2 + sigma6^2) + (gm8 / G)^2 (sigma7^2 + sigma8^2)",
        "",
        f"At this operating point G is {hand.gain * 1e6:.3f} uS. The tail, the bias core and the adaptive tail "
        "move both sides alike and are left out. The devices and their parts are given in the table below.",
        "",
        *table(["Device", "Kit", "W / L (um)", "gm (uS)", "sigma(Vth) (mV)", "Weight to FB", "At FB (mV)"], [
            [term.device[1:].upper(), term.kit, f"{term.w:g} / {term.l:g}", f"{term.gm * 1e6:.3f}",
             f"{term.sigma * 1e3:.3f}", f"{term.weight:+.3f}", f"{term.at_fb * 1e3:.3f}"]
            for term in hand.terms
        ]),
        "",
        f"The sum in quadrature is {hand.fb * 1e3:.2f} mV at FB and, times VOUT / VFB = 4/3, "
        f"{hand.transistors * 1e3:.2f} mV at VOUT.",
        "",
        "### 3.2 Divider",
        "",
        "VOUT is VFB (1 + RF1 / RF2), so a relative change of RF1 against RF2 moves VOUT by RF1 / (RF1 + RF2) of "
        "it, close to a quarter. Both resistors are res_xhigh_po, whose body and heads at tt follow from "
        f"the kit's equations with {XHIGH_RS:g} ohm per square. The resistors are given in the table below.",
        "",
        *table(["Resistor", "W / L (um)", "Body (kohm)", "Each head (ohm)", "sigma(R) / R (%)"], [
            [resistor.name, f"{resistor.width:g} / {resistor.length:g}", f"{resistor.body / 1e3:.2f}",
             f"{resistor.head:.1f}",
             f"{resistor.sigma * 100:.3f}"] for resistor in hand.resistors
        ]),
        "",
        f"VOUT / FB then varies by {hand.ratio * 100:.3f}%, which is {hand.divider * 1e3:.2f} mV at 1.2 V.",
        "",
        "### 3.3 Output",
        "",
        f"The two parts are independent, so sigma(VOUT) = sqrt({hand.transistors * 1e3:.2f}^2 + "
        f"{hand.divider * 1e3:.2f}^2) = {hand.vout * 1e3:.2f} mV.",
        "",
        "## 4. Hand figure against the Monte Carlo",
        "",
        "Each sample's VOUT at 1.8 V and 100 uA splits into FB, which carries the offset of the amplifier, and "
        "VOUT / FB, which is the divider alone. The hand figures are set against the sigmas of these in the "
        f"table below. A figure agrees where it lies within {TOLERANCE * 100:g}% of the Monte Carlo sigma.",
        "",
        "| Quantity | Hand | Monte Carlo | Gap (%) | Agrees |",
        "|---|---|---|---|---|",
    ]
    for name, figure, monte_carlo, scale, unit in comparisons(hand, samples):
        lines.append(f"| {name} | {figure * scale:.3f} {unit} | {monte_carlo * scale:.3f} {unit} | "
                     f"{(figure / monte_carlo - 1) * 100:+.1f} | {'yes' if agrees(figure, monte_carlo) else 'no'} |")
    larger = "the amplifier's offset" if hand.transistors > hand.divider else "the divider's res_xhigh_po mismatch"
    lines += [
        "",
        f"The transistors alone give {hand.transistors * 1e3:.2f} mV against {vout_sigma * 1e3:.2f} mV of the "
        f"whole output, and the divider {hand.divider * 1e3:.2f} mV, so {larger} is the larger part. "
        f"RF1 is {hand.resistors[0].length:g} um long and {hand.resistors[0].width:g} um wide and varies by "
        f"{hand.resistors[0].sigma * 100:.2f}%. Forty samples give a sigma to about 11%.",
        "",
    ]
    return "\n".join(lines)


def samples_csv(samples, invocation):
    lines = [f"# Generated by `{invocation}` (`make mismatch`) from the samples of `{MONTE_CARLO}`",
             "sample," + ",".join(FIGURES)]
    lines += [f"{sample.number}," + ",".join(f"{sample.figures[name]:.6g}" for name in FIGURES)
              for sample in samples]
    return "\n".join(lines) + "\n"


def read_samples_csv(path):
    """Samples from a file that samples_csv wrote."""
    path = Path(path)
    if not path.is_file():
        raise KensizeError(f"{render.shown(path)} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0] != "sample," + ",".join(FIGURES):
        raise KensizeError(f"{render.shown(path)}: the header is not sample,{','.join(FIGURES)}")
    samples = []
    for line in lines[1:]:
        cells = line.split(",")
        try:
            number, *values = int(cells[0]), *(float(cell) for cell in cells[1:])
        except ValueError:
            raise KensizeError(f"{render.shown(path)}: {line!r} is not a row of numbers") from None
        if len(values) != len(FIGURES) or not all(math.isfinite(value) for value in values):
            raise KensizeError(f"{render.shown(path)}: {line!r} does not hold {len(FIGURES)} figures")
        samples.append(Sample(number, dict(zip(FIGURES, values))))
    if len(samples) < 2:
        raise KensizeError(f"{render.shown(path)} holds fewer than two samples")
    return samples


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def measure_hand(netlist=oppoint.NETLIST, runs=OPPOINT_RUNS, design=render.DESIGN):
    report = oppoint.measure(CORNER, LOAD, netlist, runs, design)
    for key, kit in DEVICE_KITS.items():
        cell = report.layout.devices[key].card.cell.lower()
        if cell != f"sky130_fd_pr__{kit}":
            raise KensizeError(f"{key[1:].upper()} is {cell}, and the hand figure takes it as {kit}")
    return hand_figure(report.point.devices, divider_sizes(netlist), read_kit()), report.point


def invocation(arguments):
    words = ["kensize", "mismatch"]
    for option, value, default in (("--runs", arguments.runs, RUNS), ("--samples", arguments.samples, SAMPLES),
                                   ("--netlist", arguments.netlist, oppoint.NETLIST),
                                   ("--report", arguments.report, None), ("--csv", arguments.csv, None)):
        if value != default:
            words += [option, render.shown(value) if isinstance(value, Path) else str(value)]
    return shlex.join(words)


def command(arguments):
    samples = read_runs(arguments.runs, CORNER, arguments.samples)
    nominal = read_nominal(arguments.runs, CORNER)
    limits = read_limits()
    for side, (name, _, count) in limits.items():
        if count != arguments.samples:
            raise KensizeError(f"row {name} asks for {count} samples, and the run has {arguments.samples}")
    hand, point = measure_hand(arguments.netlist)
    kit = read_kit()
    words = invocation(arguments)
    for name, figure, monte_carlo, scale, unit in comparisons(hand, samples):
        print(f"{name}: hand {figure * scale:.3f} {unit}, Monte Carlo {monte_carlo * scale:.3f} {unit}"
              + ("" if agrees(figure, monte_carlo) else "  disagrees"))
    for side in ("low", "high"):
        figure = ROWS[side][1]
        found = worst(samples, figure, side)
        print(f"{limits[side][0]}: worst {found.figures[figure]:.5f} V at sample {found.number}")
    if arguments.report is not None:
        write_output(arguments.report, report_text(samples, nominal, limits, hand, kit, spice.run_name(), words, point))
    if arguments.csv is not None:
        write_output(arguments.csv, samples_csv(samples, words))
    return 0


def add_command(commands):
    parser = commands.add_parser("mismatch", help="output error under mismatch, Monte Carlo and by hand",
                                 description="Reads the samples of a signoff mismatch run of the dc bench, and "
                                             "sets their spread against a hand figure from the kit's matching "
                                             "coefficients and the operating point at tt.")
    parser.add_argument("--runs", type=Path, default=RUNS, metavar="DIR",
                        help="folder of the sample run folders (default the dc bench's under build/signoff)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"number of samples (default {SAMPLES})")
    parser.add_argument("--netlist", type=Path, default=oppoint.NETLIST, metavar="DIR",
                        help="folder of the regulator netlists (default netlist)")
    parser.add_argument("--report", type=Path, default=None, metavar="FILE", help="Markdown report to write")
    parser.add_argument("--csv", type=Path, default=None, metavar="FILE", help="table of the samples to write")
    parser.set_defaults(handler=command)
