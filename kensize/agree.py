# ============================================================================
# agree.py  Loop models against the Tian probe on the regulator
# ============================================================================

import concurrent.futures
import dataclasses
import math
import re
import shlex
from pathlib import Path

from kensize import KensizeError, detune, loop, oppoint, render, spice, write_output

BENCH   = spice.ROOT / "benches" / "loop.spice"
REPORT  = spice.ROOT / "reports" / "agreement.md"
RUNS    = spice.ROOT / "build" / "agree"
CORNERS = "tt,ss_hot"
LOADS   = "10u,1m,10m"
DETUNED = ",".join(detuned.name for detuned in detune.DETUNED)
BASE    = "base"

# Agreement of the circuit model with the transistor-level probe
PM_TOLERANCE_DEG = 5.0
UGF_TOLERANCE    = 0.20
GAIN_TOLERANCE_DB = 2.0

# The loop bench's first AC point, where it reads lg0_db
LOW_HZ = 10.0


INCLUDE = re.compile(r"""^(\s*\.inc(?:lude)?\s+)(['"]?)([^'"\s]+)\2\s*$""", re.IGNORECASE)
JUNCTION = re.compile(rf"^x\S*\s+0\s+(xdut\.\S+)\s+{re.escape(oppoint.JUNCTION)}\b", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Tian probe
# ----------------------------------------------------------------------------

def resolve_includes(lines, bench, root=spice.ROOT, views=None):
    """The bench's lines with every .include made absolute, as signoff finds it.

    An include of a rendered view, such as the n-well junctions of the SCDM
    units, is taken from views, the folder that kensize render wrote for the
    design under study (the project root unless given).
    """
    # ngspice runs in the run folder, so a relative include would be looked up
    # there. Signoff tries the bench's own folder first and then the project
    # root, and the same order is kept here.
    bench = Path(bench)
    rendered = {path for path, _, _ in render.views()}
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            found.append(line)
            continue
        name = Path(match[3])
        if match[3] in rendered:
            candidates = [Path(root if views is None else views) / name]
        elif name.is_absolute():
            candidates = [name]
        else:
            candidates = [bench.parent / name, Path(root) / name]
        path = next((candidate for candidate in candidates if candidate.is_file()), None)
        if path is None:
            raise KensizeError(f"{bench}: include file {match[3]} not found (looked for "
                               f"{' and '.join(str(candidate) for candidate in candidates)})")
        found.append(f"{match[1]}{path.resolve()}")
    return found


def tian_deck(corner, load, netlist=oppoint.NETLIST, bench=BENCH, root=spice.ROOT, views=None):
    """The loop bench with the models, the cells and the corner's parameters."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise KensizeError(f"cannot read the loop bench {bench}: {error.strerror}") from None
    title, _, body = text.partition("\n")
    lines = [line for line in body.splitlines() if line.strip().lower() != ".end"]
    lines = resolve_includes(lines, bench, root, views)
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


def junctions(deck):
    """The nodes that carry an n-well junction in a deck or in the files it includes."""
    found = []
    for line in deck.splitlines():
        include = INCLUDE.match(line)
        if include:
            try:
                text = Path(include[3]).read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise KensizeError(f"cannot read the include {include[3]}: {error}") from None
            found += [match[1].lower() for match in map(JUNCTION.match, text.splitlines()) if match]
        elif JUNCTION.match(line):
            found.append(JUNCTION.match(line)[1].lower())
    return sorted(found)


def check_junctions(deck, netlist):
    """Refuses a deck whose n-well junctions are not on X of exactly the SCDM units of the netlist.

    ngspice takes a node of a unit the netlist lacks as a new node of its
    own, so a junction list of another design would pass without a word.
    """
    top = Path(netlist) / oppoint.TOP
    ldo = next((found for found in oppoint.read_subcircuits(top) if found.name == "ldo"), None)
    if ldo is None:
        raise KensizeError(f"{render.shown(top)} defines no subcircuit ldo")
    units = sorted(f"xdut.{instance.name}.x" for instance in ldo.instances if instance.cell == "scdm")
    found = junctions(deck)
    if found != units:
        raise KensizeError(f"the loop deck has n-well junctions on {', '.join(found) or 'no node'}, "
                           f"while {render.shown(top)} has the SCDM units {', '.join(units) or 'none'}")


@dataclasses.dataclass(frozen=True)
class Probe:
    pm_deg:        float
    ugf_hz:        float
    lg0_db:        float = math.nan     # at LOW_HZ
    lg_decade_db:  float = math.nan     # a decade below ugf_hz


def probe_figures(values, source):
    """Phase margin, unity-gain frequency and loop gain printed by the loop bench."""
    found = {}
    for name in ("pm_deg", "ugf_mhz", "lg0_db", "lg_decade_db"):
        value = values.get(name)
        if value is None:
            raise KensizeError(f"{source}: the loop bench printed no {name}")
        if not math.isfinite(value):
            raise KensizeError(f"{source}: the loop bench printed {name} = {value}")
        found[name] = value
    if found["ugf_mhz"] <= 0:
        raise KensizeError(f"{source}: unity-gain frequency of {found['ugf_mhz']} MHz")
    return Probe(found["pm_deg"], found["ugf_mhz"] * 1e6, found["lg0_db"], found["lg_decade_db"])


def probe(corner, load, netlist=oppoint.NETLIST, runs=RUNS, cpu_seconds=spice.CPU_SECONDS, views=None):
    folder = Path(runs) / f"{corner.name}_{load * 1e6:g}uA" / "tian"
    deck = tian_deck(corner, load, netlist, views=views)
    check_junctions(deck, netlist)
    result = spice.run(deck, folder, cpu_seconds)
    return probe_figures(result.values, folder)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Gap:
    pm_deg:     float
    ugf:        float           # relative to the probe
    lg0_db:     float = 0.0
    decade_db:  float = 0.0

    @property
    def within(self):
        return (abs(self.pm_deg) <= PM_TOLERANCE_DEG and abs(self.ugf) <= UGF_TOLERANCE
                and abs(self.lg0_db) <= GAIN_TOLERANCE_DB and abs(self.decade_db) <= GAIN_TOLERANCE_DB)


def gap(model, reference, gains=None):
    """Model less probe, or None where the model has no single crossing.

    gains holds the model's |T| in dB at LOW_HZ and a decade below the probe's
    crossing; without it only PM and UGF are compared.
    """
    if model is None or isinstance(model, KensizeError) or model.pm_deg is None:
        return None
    lg0, decade = (0.0, 0.0) if gains is None else (gains[0] - reference.lg0_db, gains[1] - reference.lg_decade_db)
    return Gap(model.pm_deg - reference.pm_deg, model.ugf_hz / reference.ugf_hz - 1.0, lg0, decade)


def model_gains(elements, model, reference):
    """|T| of a model in dB at LOW_HZ and a decade below the probe's crossing."""
    found = loop.loop_gain(elements, [LOW_HZ, reference.ugf_hz / 10], model)
    return tuple(20 * math.log10(abs(complex(value))) for value in found)


@dataclasses.dataclass(frozen=True)
class Point:
    load:     float
    probe:    Probe
    models:   dict      # model name to LoopResult or the KensizeError that refused it
    elements: dict
    report:   object    # oppoint.Report
    design:   str = BASE
    corner:   str = "tt"
    found:    dict = dataclasses.field(default_factory=dict, compare=False, repr=False)

    def gains(self, model):
        if not isinstance(self.models.get(model), loop.LoopResult):
            return None
        if model not in self.found:
            self.found[model] = model_gains(self.elements, model, self.probe)
        return self.found[model]

    def gap(self, model):
        return gap(self.models.get(model), self.probe, self.gains(model))

    def miss(self):
        found = self.gap("circuit")
        return found is None or not found.within


@dataclasses.dataclass(frozen=True)
class Design:
    name:     str
    netlist:  Path
    path:     Path
    changes:  str
    views:    Path = spice.ROOT     # folder of its rendered views


def simulate(corner_name, load, netlist=oppoint.NETLIST, runs=RUNS, design=render.DESIGN, views=None):
    """The operating point with its elements, and the probe, at one corner and load."""
    corner = spice.corner(corner_name)
    report = oppoint.measure(corner.name, load, netlist, Path(runs) / "oppoint", design)
    return report, probe(corner, load, netlist, runs, views=views)


def compared(report, found, load, name=BASE):
    elements = {element.name: element.value for element in report.elements}
    return Point(load, found, loop.compare(elements), elements, report, name, report.point.corner)


def point(corner_name, load, netlist=oppoint.NETLIST, runs=RUNS, design=render.DESIGN, name=BASE, views=None):
    return compared(*simulate(corner_name, load, netlist, runs, design, views), load, name)


def designs(detuned, base=render.DESIGN, root=detune.DESIGNS, netlist=oppoint.NETLIST):
    """The base design and each detuned design, built into its own folder."""
    found = [Design(BASE, Path(netlist), Path(base), "none, the committed design")]
    for entry in detuned:
        folder, path = detune.build(entry.name, entry.changes, base, root)
        changes = ", ".join(f"{key} x {detune.factor_text(factor)}" for key, factor in entry.changes)
        found.append(Design(entry.name, folder, path, changes, path.parent / detune.VIEWS))
    return found


def study(designs_, corners, loads, runs=RUNS, workers=None):
    """Every point of every design, corner and load, in that order.

    A design that does not regulate at a point stops the study with the
    design named, so no report holds a partial set.
    """
    jobs = [(design, corner, load) for design in designs_ for corner in corners for load in loads]
    workers = spice.default_workers(len(jobs)) if workers is None else int(workers)
    if workers < 1:
        raise KensizeError(f"workers must be at least 1, not {workers}")

    def where(job):
        design, corner, load = job
        return f"design {design.name} at {corner}, {load_name(load)}"

    # Points run in parallel, so two in one run folder would overwrite each
    # other's decks and logs.
    folders = {}
    for job in jobs:
        design, corner, load = job
        folder = Path(design.name) / oppoint.run_folder("", corner, load).name
        if folder in folders:
            raise KensizeError(f"{where(job)}: run folder {folder} is also that of {where(folders[folder])}; "
                               "give each corner and load once")
        folders[folder] = job

    def one(job):
        design, corner, load = job
        try:
            return simulate(corner, load, design.netlist, Path(runs) / design.name, design.path, design.views)
        except KensizeError as error:
            raise KensizeError(f"{where(job)}: {error}") from None

    # Only the ngspice runs go to the threads. The models are solved here,
    # because mpmath keeps its working precision in one global context.
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        try:
            simulated = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    found = []
    for job, (report, figures) in zip(jobs, simulated):
        try:
            found.append(compared(report, figures, job[2], job[0].name))
        except KensizeError as error:
            raise KensizeError(f"{where(job)}: {error}") from None
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def load_name(load):
    return oppoint.engineering(load, "A").replace(" ", "")


def pending_key(corner_name, load, design=BASE):
    return f"kensize:agreement:{design}_{corner_name}_{load_name(load)}"


def gap_cells(found):
    if found is None:
        return ["no single crossing", "", "", ""]
    return [f"{100 * found.ugf:+.1f}", f"{found.pm_deg:+.1f}", f"{found.lg0_db:+.2f}", f"{found.decade_db:+.2f}"]


def roots(found, count=6):
    listed = sorted(found.values(), key=abs)[:count]
    return ", ".join(loop.engineering(abs(value), "Hz") + ("" if abs(value.imag) < 1e-9 * abs(value) else
                     f" (Q {abs(value) / (2 * abs(value.real)):.2g})" if value.real else " (imaginary)")
                     for value in listed)


def miss_line(found):
    circuit = found.models.get("circuit")
    model = ("refused" if isinstance(circuit, KensizeError) else
             "no single crossing" if circuit.pm_deg is None else
             f"model {loop.engineering(circuit.ugf_hz, 'Hz')}, {circuit.pm_deg:.1f} deg")
    gains = found.gains("circuit")
    if gains is not None:
        model += f", LG0 {gains[0]:.1f} dB"
    return (f"probe {loop.engineering(found.probe.ugf_hz, 'Hz')}, {found.probe.pm_deg:.1f} deg, "
            f"LG0 {found.probe.lg0_db:.1f} dB; {model}")


def report_text(points, designs_, run, invocation="kensize agree"):
    date, commit = run
    corners = list(dict.fromkeys(found.corner for found in points))
    lines = [
        f"Generated by `{invocation}` (`make agreement`). Do not edit, run the command again.",
        "",
        "# Loop models against the Tian probe",
        "",
        f"Run of {date} at commit {commit}, corners {', '.join(corners)}, on the schematic netlists. The 0.9 V "
        "reference is an ideal source of the bench. For each design, corner and load, `kensize oppoint` takes "
        "the operating point of the regulator and maps it to the elements of the circuit model, both models of "
        "`kensize.loop` are evaluated on those elements, and `benches/loop.spice` gives the phase margin, the "
        "unity-gain frequency and the loop gain of the transistor-level loop by Tian's double injection at the "
        "same corner and load. The circuit model agrees where it lies within "
        f"{PM_TOLERANCE_DEG:g} degrees and {100 * UGF_TOLERANCE:g}% of the probe, and its loop gain within "
        f"{GAIN_TOLERANCE_DB:g} dB at {LOW_HZ:g} Hz and a decade below the probe's crossing.",
        "",
        "## 1. Designs",
        "",
        "Each detuned design changes the committed `design/ldo.toml` by the factors given in the table below "
        "and is rendered and netlisted into its own folder under `build/agree/designs/`.",
        "",
        "| Design | Changes |",
        "|---|---|",
        *[f"| `{design.name}` | {design.changes} |" for design in designs_],
        "",
        "## 2. Figures",
        "",
        "The probe's figures and the gaps of both models are given in the table below. Gaps are model less "
        "probe, in percent of UGF, degrees of PM and dB of loop gain at "
        f"{LOW_HZ:g} Hz (LG0) and a decade below the crossing (LG/10).",
        "",
        "| Design | Corner | Load | Probe UGF | Probe PM (deg) | Probe LG0 (dB) | Circuit UGF (%) "
        "| Circuit PM (deg) | Circuit LG0 (dB) | Circuit LG/10 (dB) | Within | Printed UGF (%) | Printed PM (deg) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for found in points:
        circuit = gap_cells(found.gap("circuit"))
        printed = gap_cells(found.gap("printed"))[:2]
        lines.append("| " + " | ".join([
            f"`{found.design}`", found.corner, load_name(found.load), loop.engineering(found.probe.ugf_hz, "Hz"),
            f"{found.probe.pm_deg:.1f}", f"{found.probe.lg0_db:.1f}", *circuit,
            "yes" if not found.miss() else "no", *printed]) + " |")

    base = [found for found in points if found.design == BASE]
    lines += [
        "",
        "## 3. Poles and zeros of the circuit model",
        "",
        "The lowest poles and zeros of the circuit model on the committed design are given in the table below, "
        "as frequencies of the roots' magnitudes, with Q where a pair is complex.",
        "",
        "| Corner | Load | LG0 (dB) | Poles | Zeros |",
        "|---|---|---|---|---|",
    ]
    for found in base:
        result = found.models.get("circuit")
        if isinstance(result, KensizeError):
            lines.append(f"| {found.corner} | {load_name(found.load)} | refused | | |")
            continue
        lines.append(f"| {found.corner} | {load_name(found.load)} | {result.lg0_db:.1f} | {roots(result.poles_hz)} | "
                     f"{roots(result.zeros_hz)} |")
    lines += [
        "",
        "## 4. Elements",
        "",
        "The elements that `kensize oppoint` takes from each operating point of the committed design are given "
        "in the table below, in SI units. How each is formed is written in the element files of "
        "`kensize oppoint --out`.",
        "",
        "| Element | " + " | ".join(f"{found.corner}, {load_name(found.load)}" for found in base) + " |",
        "|---|" + "---|" * len(base),
    ]
    if base:
        for name in base[0].elements:
            lines.append(f"| `{name}` | " + " | ".join(f"{found.elements[name]:.5g}" for found in base) + " |")
    misses = [found for found in points if found.miss()]
    lines += ["", "## 5. Misses", ""]
    if misses:
        lines.append("Each miss stands as a `kensize:agreement:...` row of `signoff/pending`, listed below.")
        lines.append("")
        for found in misses:
            lines.append(f"- `{pending_key(found.corner, found.load, found.design)}`: {miss_line(found)}")
    else:
        lines.append("The circuit model lies within the tolerance at every point.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def invocation(arguments):
    """The command line of a run, with the options that differ from their defaults."""
    words = ["kensize", "agree"]
    for option, value, default in (("--corners", arguments.corners, CORNERS), ("--loads", arguments.loads, LOADS),
                                   ("--detuned", arguments.detuned, DETUNED),
                                   ("--netlist", arguments.netlist, oppoint.NETLIST),
                                   ("--design", arguments.design, render.DESIGN), ("--runs", arguments.runs, RUNS),
                                   ("--report", arguments.report, None)):
        if value != default:
            words += [option, str(value)]
    return shlex.join(words)


def detuned_list(text):
    """The detuned designs of a comma list, or none for 'none'."""
    if text.strip() == "none":
        return []
    # a custom design's changes are themselves split by commas, so those are given one at a time
    found = [detune.parse(item) for item in text.split(",")] if ":" not in text else [detune.parse(text)]
    names = [entry.name for entry in found]
    if BASE in names or len(set(names)) != len(names):
        raise KensizeError(f"detuned design names must be distinct and not {BASE!r}: {', '.join(names)}")
    return found


def command(arguments):
    corners = [spice.corner(name.strip()).name for name in arguments.corners.split(",")]
    loads = tuple(oppoint.current(text) for text in arguments.loads.split(","))
    detuned = detuned_list(arguments.detuned)
    built = designs(detuned, arguments.design, Path(arguments.runs) / "designs", arguments.netlist)
    points = study(built, corners, loads, arguments.runs, arguments.workers)
    text = report_text(points, built, spice.run_name(), invocation(arguments))
    for found in points:
        circuit = found.gap("circuit")
        shown = "no single crossing" if circuit is None else \
            (f"UGF {100 * circuit.ugf:+.1f}%, PM {circuit.pm_deg:+.1f} deg, LG0 {circuit.lg0_db:+.2f} dB, "
             f"LG/10 {circuit.decade_db:+.2f} dB")
        print(f"{found.design} {found.corner} {load_name(found.load)}: probe "
              f"{loop.engineering(found.probe.ugf_hz, 'Hz')} {found.probe.pm_deg:.1f} deg, circuit model {shown}"
              + ("" if not found.miss() else f"  miss, {pending_key(found.corner, found.load, found.design)}"))
    if arguments.report is not None:
        write_output(arguments.report, text)
    return 0


def add_command(commands):
    parser = commands.add_parser("agree", help="loop models against the Tian probe on the regulator",
                                 description="Feeds the operating point of the regulator into both loop "
                                             "models and compares them with the loop bench, on the committed "
                                             "design and on detuned copies of it.")
    parser.add_argument("--corners", default=CORNERS, help=f"corners of the specification (default {CORNERS})")
    parser.add_argument("--loads", default=LOADS, help=f"load currents (default {LOADS})")
    parser.add_argument("--detuned", default=DETUNED,
                        help="detuned designs, names of kensize.detune or one NAME:table.key=FACTOR,..., "
                             "or none (default: every named one)")
    parser.add_argument("--netlist", type=Path, default=oppoint.NETLIST, metavar="DIR",
                        help="folder of the regulator netlists (default netlist)")
    parser.add_argument("--design", type=Path, default=render.DESIGN, help="design file (default design/ldo.toml)")
    parser.add_argument("--report", type=Path, default=None, metavar="FILE", help="Markdown report to write")
    parser.add_argument("--runs", type=Path, default=RUNS, metavar="DIR", help="folder of the run folders")
    parser.add_argument("--workers", type=int, default=None, help="parallel points (default: cores)")
    parser.set_defaults(handler=command)
