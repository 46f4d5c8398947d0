# ============================================================================
# spice.py  ngspice batch runs at the specification corners
# ============================================================================

import dataclasses
import math
import numbers
import os
import re
import resource
import signal
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kensize import KensizeError

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ldo.limits.toml"

DECK = "deck.spice"
LOG  = "ngspice.log"

# CPU time of one run, far above the few CPU-seconds of the longest C-V deck.
CPU_SECONDS = 300

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Parameter files are named nom for typical passives, the rescap files typical.
PASSIVES = {"typ": "nom", "typical": "nom", "nom": "nom", "low": "low", "high": "high"}
RESCAP   = {"nom": "typical", "low": "low", "high": "high"}

MODEL_FILES = (
    "models_global.spice",
    "models_fet.spice",
    "models_bjt.spice",
    "models_diodes.spice",
    "models_resistors.spice",
    "models_capacitors.spice",
)

# The kit's models need HSPICE compatibility, which must be set before the
# netlist is read, so it goes in the start-up file rather than the deck.
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
set num_threads=1
"""

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b"
    r"|doanalyses:"
    r"|simulation\(s\) aborted"
    r"|dc solution failed"
    r"|timestep too small"
    r"|warning from checkvalid"
    r"|no such vector",
    re.IGNORECASE,
)
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
WRITE_LINE = re.compile(r"^\s*write\s+(\S+)", re.IGNORECASE)
THREADS    = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
CONTROL    = re.compile(r"^\s*\.control\s*$(.*?)^\s*\.endc\s*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class SimulationError(KensizeError):
    """A failed ngspice run, named by its run folder."""


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "nom"
    cap:     str = "nom"


def corners(limits=LIMITS):
    """Every [[corner]] of the specification, by name, in file order."""
    limits = Path(limits)
    try:
        table = tomllib.loads(limits.read_text())
    except OSError as error:
        raise KensizeError(f"cannot read the specification {limits}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KensizeError(f"{limits} is not valid TOML: {error}") from None

    found = {}
    for entry in table.get("corner", []):
        name = entry.get("name")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise KensizeError(f"{limits}: corner {name or '?'} has no {', '.join(missing)}")
        if name in found:
            raise KensizeError(f"{limits}: corner {name} is given twice")
        if entry["process"] not in PROCESSES:
            raise KensizeError(f"{limits}: corner {name} has process {entry['process']!r}, not one of {', '.join(PROCESSES)}")
        passives = {}
        for part in ("res", "cap"):
            value = str(entry.get(part, "nom"))
            if value not in PASSIVES:
                raise KensizeError(f"{limits}: corner {name} has {part} {value!r}, not one of typ, low, high")
            passives[part] = PASSIVES[value]
        found[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), **passives)

    if not found:
        raise KensizeError(f"{limits} has no [[corner]] table")
    return found


def corner(name, limits=LIMITS):
    known = corners(limits)
    if name not in known:
        raise KensizeError(f"unknown corner {name!r}, known corners: {', '.join(known)}")
    return known[name]


# ----------------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------------

def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def model_files(corner, root=None):
    """The kit files that load the models of one corner, in include order."""
    combined = Path(root or pdk_root()) / "sky130A" / "libs.tech" / "combined"
    rescap = f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    paths = [
        combined / "continuous" / f"parameters_fet_{corner.process}.spice",
        combined / "continuous" / f"parameters_res_{corner.res}.spice",
        combined / "continuous" / f"parameters_cap_{corner.cap}.spice",
        *(combined / "continuous" / name for name in MODEL_FILES),
        combined / "corners" / f"{corner.process}.spice",
        combined / "corners" / corner.process / "specialized_cells.spice",
        combined / "rescap" / f"{rescap}.spice",
        combined / "rescap" / f"{rescap}__lin.spice",
    ]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise KensizeError(f"corner {corner.name}: missing PDK model file {', '.join(missing)}")
    return paths


def model_header(corner, root=None):
    """Model, seed and temperature cards of one corner."""
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {path}" for path in model_files(corner, root)),
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Single run
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    folder: Path
    raw:    dict    # raw file name to its plots, each a dict of vectors
    values: dict    # name = value lines printed by the deck

    def vectors(self, name=None, plot=0):
        """The vectors of one plot of a raw file, the only one if no name is given."""
        if name is None:
            if len(self.raw) != 1:
                raise KensizeError(f"{self.folder}: the deck wrote {len(self.raw)} raw files, name one")
            name = next(iter(self.raw))
        if name not in self.raw:
            raise KensizeError(f"{self.folder}: the deck wrote no raw file {name}")
        try:
            return self.raw[name][plot]
        except IndexError:
            raise KensizeError(f"{self.folder}/{name} has {len(self.raw[name])} plots, no plot {plot}") from None


def raw_files(deck):
    """Names of the raw files that the control block of a deck writes."""
    names = []
    for block in CONTROL.findall(deck):
        for line in block.splitlines():
            match = WRITE_LINE.match(line)
            if match and match[1].strip("\"'") not in names:
                names.append(match[1].strip("\"'"))
    return names


# ngspice adds this after any failure in batch mode, so it says nothing.
AFTERMATH = re.compile(r"incomplete or empty netlist", re.IGNORECASE)


def error_lines(log):
    return [line.rstrip() for line in log.splitlines() if ERROR_LINE.search(line) and not AFTERMATH.search(line)]


def fail(folder, problem, log=""):
    lines = error_lines(log)[-5:] or [line.rstrip() for line in log.splitlines() if line.strip()][-5:]
    quoted = "".join(f"\n    {line}" for line in lines)
    raise SimulationError(f"ngspice run in {folder}: {problem}" + (f"; {LOG} ends:{quoted}" if quoted else ""))


def read_raw(path):
    """The plots of one ngspice raw file, binary or ascii, as dicts of vectors."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file {path} is missing")
    if path.stat().st_size == 0:
        raise SimulationError(f"raw file {path} is empty")
    try:
        plots = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False).plots
        found = [{name.lower(): np.asarray(plot.get_wave(name)) for name in plot.get_trace_names()} for plot in plots]
    except Exception as error:
        raise SimulationError(f"raw file {path} is garbled ({type(error).__name__}: {error})") from None

    if not found:
        raise SimulationError(f"raw file {path} holds no plot")
    for vectors in found:
        if not vectors or any(len(values) == 0 for values in vectors.values()):
            raise SimulationError(f"raw file {path} holds no data")
        bad = [name for name, values in vectors.items() if not np.all(np.isfinite(values))]
        if bad:
            raise SimulationError(f"raw file {path} holds NaN or infinite values in {', '.join(bad[:5])}")
    return found


def printed_values(log, folder):
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                fail(folder, f"the deck printed {match[1]} = {match[2]}", log)
            values[match[1]] = value
    return values


def cpu_bound(cpu_seconds):
    if isinstance(cpu_seconds, bool) or not isinstance(cpu_seconds, numbers.Integral) or cpu_seconds < 1:
        raise KensizeError(f"cpu_seconds must be a whole number of at least 1, not {cpu_seconds!r}")
    return int(cpu_seconds)


def wait_bounded(process, folder, cpu_seconds):
    """Caps the CPU time of a started run, waits for it and returns its exit status and CPU-seconds used."""
    # The cap is set from the parent, because preexec_fn is unsafe while the
    # threads of run_many are running. CPU time counts from the child's start,
    # so the few microseconds before the cap lands are still charged.
    try:
        resource.prlimit(process.pid, resource.RLIMIT_CORE, (0, 0))
        resource.prlimit(process.pid, resource.RLIMIT_CPU, (cpu_seconds, cpu_seconds + 1))
    except ProcessLookupError:
        pass
    except OSError as error:
        process.kill()
        process.wait()
        raise SimulationError(f"ngspice run in {folder}: cannot cap its CPU time: {error.strerror}") from None

    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def exit_problem(status, used, cpu_seconds):
    if status >= 0:
        return f"ngspice exited with status {status}"
    try:
        name = signal.Signals(-status).name
    except ValueError:
        name = f"signal {-status}"
    if status == -signal.SIGXCPU or (status == -signal.SIGKILL and used >= cpu_seconds):
        return f"ngspice ran past its CPU-time bound of {cpu_seconds} s and was stopped by {name} after {used:.1f} s"
    return f"ngspice was stopped by {name}"


def run(deck, folder, cpu_seconds=CPU_SECONDS):
    """Runs a deck in its own folder and returns its raw vectors and printed values."""
    folder = Path(folder)
    cpu_seconds = cpu_bound(cpu_seconds)
    if not THREADS.search("\n".join(CONTROL.findall(deck))):
        raise KensizeError(f"deck for {folder} must set num_threads=1 in its control block")
    names = raw_files(deck)

    # fresh folder contents
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name in [DECK, LOG, *names]:
            (folder / name).unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / DECK).write_text(deck)
    except OSError as error:
        raise KensizeError(f"cannot prepare run folder {folder}: {error.strerror}") from None

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        with open(folder / LOG, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=log, stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise SimulationError(f"ngspice run in {folder}: ngspice is not on the PATH") from None
    status, used = wait_bounded(process, folder, cpu_seconds)
    log = (folder / LOG).read_text(errors="replace")

    # failures
    if status != 0:
        fail(folder, exit_problem(status, used, cpu_seconds), log)
    if error_lines(log):
        fail(folder, "ngspice reported an error", log)
    values = printed_values(log, folder)
    if not names and not values:
        fail(folder, "the deck wrote no raw file and printed no value", log)

    raw = {}
    for name in names:
        try:
            raw[name] = read_raw(folder / name)
        except SimulationError as error:
            fail(folder, str(error), log)
    return Result(folder, raw, values)


# ----------------------------------------------------------------------------
# Parallel runs
# ----------------------------------------------------------------------------

class RunsFailed(SimulationError):
    """Some runs of a batch failed. results holds the others, with None for each failed run."""

    def __init__(self, message, results, failures):
        super().__init__(message)
        self.results  = results
        self.failures = failures


def default_workers(count):
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    return max(1, min(cores, count))


def run_many(jobs, workers=None, cpu_seconds=CPU_SECONDS):
    """Runs (deck, folder) jobs in parallel and returns their results in job order."""
    cpu_seconds = cpu_bound(cpu_seconds)
    jobs = [(deck, Path(folder)) for deck, folder in jobs]
    folders = [folder.resolve() for _, folder in jobs]
    shared = sorted({str(folder) for folder in folders if folders.count(folder) > 1})
    if shared:
        raise KensizeError(f"each run needs its own folder, shared: {', '.join(shared)}")
    if not jobs:
        return []
    workers = default_workers(len(jobs)) if workers is None else int(workers)
    if workers < 1:
        raise KensizeError(f"workers must be at least 1, not {workers}")

    results  = [None] * len(jobs)
    failures = []
    lock     = threading.Lock()

    def one(index):
        deck, folder = jobs[index]
        try:
            results[index] = run(deck, folder, cpu_seconds)
        except KensizeError as error:
            with lock:
                failures.append((index, str(error)))

    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        list(pool.map(one, range(len(jobs))))

    if failures:
        failures.sort()
        listing = "\n".join(f"  {message}" for _, message in failures)
        raise RunsFailed(f"{len(failures)} of {len(jobs)} ngspice runs failed:\n{listing}", results, failures)
    return results


# ----------------------------------------------------------------------------
# Run naming
# ----------------------------------------------------------------------------

def run_name(root=None):
    """(date, commit) of a run, the commit marked "with local changes" where tracked files differ."""
    import datetime

    root = Path(ROOT if root is None else root)

    def git(*arguments):
        try:
            done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL)
        except OSError as error:
            raise KensizeError(f"cannot name the run: git in {root} did not start ({error.strerror})") from None
        if done.returncode != 0:
            message = done.stderr.strip().splitlines()
            raise KensizeError(f"cannot name the run: git {' '.join(arguments)} in {root} exited with status "
                               f"{done.returncode}" + (f" ({message[-1]})" if message else ""))
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with local changes"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return date, commit
