# ============================================================================
# agree.py  Loop models against the Tian probe on the regulator
# ============================================================================

import dataclasses
import math
import re
import shlex
from pathlib import Path

from kensize import KensizeError, loop, oppoint, render, spice, write_output

BENCH  = spice.ROOT / "benches" / "loop.spice"
REPORT = spice.ROOT / "reports" / "agreement.md"
RUNS   = spice.ROOT / "build" / "agree"
CORNER = "tt"
LOADS  = "10u,1m,10m"

# Agreement of the circuit model with the transistor-level probe
PM_TOLERANCE_DEG = 5.0
UGF_TOLERANCE    = 0.20


INCLUDE = re.compile(r"""^(\s*\.inc(?:lude)?\s+)(['"]?)([^'"\s]+)\2\s*$""", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Tian probe
# ----------------------------------------------------------------------------

def resolve_includes(lines, bench, root=spice.ROOT):
    """The bench's lines with every .include made absolute, as signoff finds it."""
    # ngspice runs in the run folder, so a relative include would be looked up
    # there. Signoff tries the bench's own folder first and then the project
    # root, and the same order is kept here.
    bench = Path(bench)
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            found.append(line)
            continue
        name = Path(match[3])
        candidates = [name] if name.is_absolute() else [bench.parent / name, Path(root) / name]
        path = next((candidate for candidate in candidates if candidate.is_file()), None)
        if path is None:
            raise KensizeError(f"{bench}: include file {match[3]} not found (looked for "
                               f"{' and '.join(str(candidate) for candidate in candidates)})")
        found.append(f"{match[1]}{path.resolve()}")
    return found


def tian_deck(corner, load, netlist=oppoint.NETLIST, bench=BENCH, root=spice.ROOT):
    """The loop bench with the models, the cells and the corner's parameters."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise KensizeError(f"cannot read the loop bench {bench}: {error.strerror}") from None
    title, _, body = text.partition("\n")
    lines = [line for line in body.splitlines() if line.strip().lower() != ".end"]
    lines = resolve_includes(lines, bench, root)
    return "\n".join([
        title,
        spice.model_header(corner).rstrip(),
        *oppoint.includes(netlist),
        *lines,
        # after the deck's own, so these win
        f".param vdd={corner.vdd:g}",
        f".param iload={load:g}",
        ".end",
    ]) + "\n"


@dataclasses.dataclass(frozen=True)
class Probe:
    pm_deg:  float
    ugf_hz:  float


def probe_figures(values, source):
    """Phase margin and unity-gain frequency printed by the loop bench."""
    found = {}
    for name in ("pm_deg", "ugf_mhz"):
        value = values.get(name)
        if value is None:
            raise KensizeError(f"{source}: the loop bench printed no {name}")
        if not math.isfinite(value):
            raise KensizeError(f"{source}: the loop bench printed {name} = {value}")
        found[name] = value
    if found["ugf_mhz"] <= 0:
        raise KensizeError(f"{source}: unity-gain frequency of {found['ugf_mhz']} MHz")
    return Probe(found["pm_deg"], found["ugf_mhz"] * 1e6)


def probe(corner, load, netlist=oppoint.NETLIST, runs=RUNS, cpu_seconds=spice.CPU_SECONDS):
    folder = Path(runs) / f"{corner.name}_{load * 1e6:g}uA" / "tian"
    result = spice.run(tian_deck(corner, load, netlist), folder, cpu_seconds)
    return probe_figures(result.values, folder)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Gap:
    pm_deg:    float
    ugf:       float    # relative to the probe

    @property
    def within(self):
        return abs(self.pm_deg) <= PM_TOLERANCE_DEG and abs(self.ugf) <= UGF_TOLERANCE


def gap(model, reference):
    """PM and UGF of a model against the probe, or None where the model has no single crossing."""
    if model is None or isinstance(model, KensizeError) or model.pm_deg is None:
        return None
    return Gap(model.pm_deg - reference.pm_deg, model.ugf_hz / reference.ugf_hz - 1.0)


@dataclasses.dataclass(frozen=True)
class Point:
    load:     float
    probe:    Probe
    models:   dict      # model name to LoopResult or the KensizeError that refused it
    elements: dict
    report:   object    # oppoint.Report

    def gap(self, model):
        return gap(self.models.get(model), self.probe)

    def miss(self):
        found = self.gap("circuit")
        return found is None or not found.within


def point(corner_name, load, netlist=oppoint.NETLIST, runs=RUNS, design=render.DESIGN):
    corner = spice.corner(corner_name)
    report = oppoint.measure(corner.name, load, netlist, Path(runs) / "oppoint", design)
    elements = {element.name: element.value for element in report.elements}
    return Point(load, probe(corner, load, netlist, runs), loop.compare(elements), elements, report)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def load_name(load):
    return oppoint.engineering(load, "A").replace(" ", "")


def model_cells(result, reference):
    if isinstance(result, KensizeError):
        return ["refused", "", "", ""]
    if result.pm_deg is None:
        return [result.problem(), "", "", ""]
    found = gap(result, reference)
    return [loop.engineering(result.ugf_hz, "Hz"), f"{result.pm_deg:.1f}", f"{100 * found.ugf:+.1f}",
            f"{found.pm_deg:+.1f}"]


def roots(found, count=6):
    listed = sorted(found.values(), key=abs)[:count]
    return ", ".join(loop.engineering(abs(value), "Hz") + ("" if abs(value.imag) < 1e-9 * abs(value) else
                     f" (Q {abs(value) / (2 * abs(value.real)):.2g})" if value.real else " (imaginary)")
                     for value in listed)


def report_text(points, corner_name, run, invocation="kensize agree"):
    date, commit = run
    lines = [
        f"Generated by `{invocation}` (`make agreement`). Do not edit, run the command again.",
        "",
        "# Loop models against the Tian probe",
        "",
        f"Run of {date} at commit {commit}, corner {corner_name}, on the schematic netlists in `netlist/`. "
        "The 0.9 V reference is an ideal source of the bench. For each load, `kensize oppoint` takes the "
        "operating point of the regulator and maps it to the elements of the circuit model, both models "
        "of `kensize.loop` are evaluated on those elements, and `benches/loop.spice` gives the phase margin "
        "and unity-gain frequency of the transistor-level loop by Tian's double injection at the same "
        "corner and load. The circuit model agrees where it lies within "
        f"{PM_TOLERANCE_DEG:g} degrees and {100 * UGF_TOLERANCE:g}% of the probe.",
        "",
        "## 1. Figures",
        "",
        "The figures of each model and of the probe are given in the table below. Gaps are model less probe.",
        "",
        "| Load | Probe UGF | Probe PM (deg) | Model | UGF | PM (deg) | UGF gap (%) | PM gap (deg) | Within |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for found in points:
        for model in loop.MODELS:
            cells = model_cells(found.models.get(model), found.probe)
            within = "" if model != "circuit" else ("yes" if not found.miss() else "no")
            lines.append("| " + " | ".join([load_name(found.load), loop.engineering(found.probe.ugf_hz, "Hz"),
                                            f"{found.probe.pm_deg:.1f}", model, *cells, within]) + " |")
    lines += [
        "",
        "## 2. Poles and zeros of the circuit model",
        "",
        "The lowest poles and zeros of the circuit model on each set of elements are given in the table "
        "below, as frequencies of the roots' magnitudes, with Q where a pair is complex.",
        "",
        "| Load | LG0 (dB) | Poles | Zeros |",
        "|---|---|---|---|",
    ]
    for found in points:
        result = found.models.get("circuit")
        if isinstance(result, KensizeError):
            lines.append(f"| {load_name(found.load)} | refused | | |")
            continue
        lines.append(f"| {load_name(found.load)} | {result.lg0_db:.1f} | {roots(result.poles_hz)} | "
                     f"{roots(result.zeros_hz)} |")
    lines += [
        "",
        "## 3. Elements",
        "",
        "The elements that `kensize oppoint` takes from each operating point are given in the table below, "
        "in SI units. How each is formed is written in the element files of `kensize oppoint --out`.",
        "",
        "| Element | " + " | ".join(load_name(found.load) for found in points) + " |",
        "|---|" + "---|" * len(points),
    ]
    for name in points[0].elements:
        lines.append(f"| `{name}` | " + " | ".join(f"{found.elements[name]:.5g}" for found in points) + " |")
    misses = [found for found in points if found.miss()]
    lines += ["", "## 4. Misses", ""]
    if misses:
        lines.append("Each miss stands as a `kensize:agreement:...` row of `signoff/pending`, listed below.")
        lines.append("")
        for found in misses:
            lines.append(f"- `{pending_key(corner_name, found.load)}`")
    else:
        lines.append("The circuit model lies within the tolerance at every load.")
    return "\n".join(lines) + "\n"


def pending_key(corner_name, load):
    return f"kensize:agreement:{corner_name}_{load_name(load)}"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def invocation(arguments):
    """The command line of a run, with the options that differ from their defaults."""
    words = ["kensize", "agree"]
    for option, value, default in (("--corner", arguments.corner, CORNER), ("--loads", arguments.loads, LOADS),
                                   ("--netlist", arguments.netlist, oppoint.NETLIST),
                                   ("--design", arguments.design, render.DESIGN), ("--runs", arguments.runs, RUNS),
                                   ("--report", arguments.report, None)):
        if value != default:
            words += [option, str(value)]
    return shlex.join(words)


def command(arguments):
    loads = tuple(oppoint.current(text) for text in arguments.loads.split(","))
    points = [point(arguments.corner, load, arguments.netlist, arguments.runs, arguments.design) for load in loads]
    text = report_text(points, arguments.corner, spice.run_name(), invocation(arguments))
    for found in points:
        circuit = found.gap("circuit")
        shown = "no single crossing" if circuit is None else \
            f"UGF {100 * circuit.ugf:+.1f}%, PM {circuit.pm_deg:+.1f} deg"
        print(f"{load_name(found.load)}: probe {loop.engineering(found.probe.ugf_hz, 'Hz')} "
              f"{found.probe.pm_deg:.1f} deg, circuit model {shown}"
              + ("" if not found.miss() else f"  miss, {pending_key(arguments.corner, found.load)}"))
    if arguments.report is not None:
        write_output(arguments.report, text)
    return 0


def add_command(commands):
    parser = commands.add_parser("agree", help="loop models against the Tian probe on the regulator",
                                 description="Feeds the operating point of the regulator into both loop "
                                             "models and compares them with the loop bench.")
    parser.add_argument("--corner", default=CORNER, help=f"corner of the specification (default {CORNER})")
    parser.add_argument("--loads", default=LOADS, help=f"load currents (default {LOADS})")
    parser.add_argument("--netlist", type=Path, default=oppoint.NETLIST, metavar="DIR",
                        help="folder of the regulator netlists (default netlist)")
    parser.add_argument("--design", type=Path, default=render.DESIGN, help="design file (default design/ldo.toml)")
    parser.add_argument("--report", type=Path, default=None, metavar="FILE", help="Markdown report to write")
    parser.add_argument("--runs", type=Path, default=RUNS, metavar="DIR", help="folder of the run folders")
    parser.set_defaults(handler=command)
