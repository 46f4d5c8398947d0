# ============================================================================
# detune.py  Detuned copies of the design for the agreement study
# ============================================================================

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections.abc import Mapping
from fractions import Fraction
from pathlib import Path

from kensize import KensizeError, render, write_atomic

ROOT    = render.ROOT
DESIGNS = ROOT / "build" / "agree" / "designs"
NETLIST = ROOT / "scripts" / "netlist.py"
VIEWS   = "render"     # under each design's folder
TIMEOUT = 600      # seconds of one netlist run over every cell

NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")


@dataclasses.dataclass(frozen=True)
class Detuned:
    name:    str
    changes: tuple     # (table.key, factor) pairs


DETUNED = (
    Detuned("cc2_third",  (("ldo.scdm_units", 1 / 3),)),
    Detuned("cc2_half",   (("scdm.p_finger_w", 0.5), ("scdm.n_finger_w", 0.5))),
    Detuned("rc2_x2",     (("rc2.length", 2.0),)),
    Detuned("rc2_x4",     (("rc2.length", 4.0),)),
    Detuned("rc1_x4",     (("rc1.length", 4.0),)),
    Detuned("pass_w_0p7", (("pass_array.finger_w", 0.7),)),
)


# ----------------------------------------------------------------------------
# Changes
# ----------------------------------------------------------------------------

def factor_text(factor):
    """A factor as a short decimal, or as a fraction such as 1/3 when no short decimal is exact."""
    text = f"{factor:g}"
    if float(text) == factor:
        return text
    fraction = Fraction(factor).limit_denominator(1000)
    return str(fraction) if math.isclose(fraction, factor, rel_tol=1e-12) else repr(factor)


def checked(changes):
    """The changes as (table, key, factor), each key of the form table.key and each factor finite and positive."""
    pairs = list(changes.items() if isinstance(changes, Mapping) else changes)
    if not pairs:
        raise KensizeError("a detuned design needs at least one change")

    found = []
    for pair in pairs:
        try:
            key, factor = pair
        except (TypeError, ValueError):
            raise KensizeError(f"change {pair!r} is not a (table.key, factor) pair") from None
        table, dot, name = str(key).partition(".")
        if not (table and dot and name) or "." in name:
            raise KensizeError(f"change {key!r} does not name a design key as table.key")
        if isinstance(factor, bool) or not isinstance(factor, (int, float, Fraction)):
            raise KensizeError(f"factor {factor!r} of {key} is not a number")
        if not math.isfinite(factor) or factor <= 0:
            raise KensizeError(f"factor {factor!r} of {key} is not a finite positive number")
        if any((table, name) == (other[0], other[1]) for other in found):
            raise KensizeError(f"{key} is changed twice")
        found.append((table, name, float(factor)))
    return found


def scaled(value, factor, key):
    """A design value times a factor, kept an integer when the value is one."""
    product = value * factor
    if isinstance(value, int):
        whole = round(product)
        if whole < 1 or abs(product - whole) > 1e-9 * abs(product):
            raise KensizeError(f"{key} = {value} times {factor_text(factor)} is {product:.6g}, "
                               f"which is not a whole number")
        return whole
    if not math.isfinite(product) or product <= 0:
        raise KensizeError(f"{key} = {value} times {factor_text(factor)} is {product!r}, "
                           f"which is not a finite positive number")
    return float(f"{product:.12g}")


def replaced(text, table, key, value, name):
    """The design text with the value of one key of one table replaced, all else kept byte for byte."""
    header = re.search(rf"^[ \t]*\[[ \t]*{re.escape(table)}[ \t]*\][ \t]*(#.*)?$", text, re.M)
    if header is None:
        raise KensizeError(f"{name}: cannot find the line [{table}] to change {table}.{key}")
    following = re.compile(r"^[ \t]*\[", re.M).search(text, header.end())
    end = following.start() if following else len(text)

    line = re.compile(rf"^([ \t]*{re.escape(key)}[ \t]*=[ \t]*)([^\s#]+)", re.M)
    matches = list(line.finditer(text, header.end(), end))
    if len(matches) != 1:
        raise KensizeError(f"{name}: cannot find the one line that sets {table}.{key}")
    match = matches[0]
    return text[:match.start(2)] + repr(value) + text[match.end(2):]


def design_text(changes, base=render.DESIGN):
    """The base design text with the changed values, under a line that names the base and the changes."""
    changes = checked(changes)
    name = render.shown(base)

    # Garbled files are refused here, before any folder is made
    render.load(base)
    text = Path(base).read_text(encoding="utf-8")
    document = tomllib.loads(text)

    noted = []
    expected = {table: dict(values) for table, values in document.items()}
    for table, key, factor in changes:
        if table not in document:
            raise KensizeError(f"{name} has no table [{table}]")
        if key not in document[table]:
            raise KensizeError(f"{name} has no key {table}.{key}")
        value = scaled(document[table][key], factor, f"{table}.{key}")
        text = replaced(text, table, key, value, name)
        expected[table][key] = value
        noted.append(f"{table}.{key} x {factor_text(factor)}")

    # The edit is read back, so a line it missed can't pass unseen
    if tomllib.loads(text) != expected:
        raise KensizeError(f"{name}: the changed text does not read back as the changed design")
    return f"# Generated by kensize detune from {name} with {', '.join(noted)}; do not edit\n" + text


# ----------------------------------------------------------------------------
# Build folder
# ----------------------------------------------------------------------------

def netlist(schematics, out, scratch):
    """Runs scripts/netlist.py on the rendered schematics, its temporary files kept under scratch."""
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch))
    command = [sys.executable, str(NETLIST), "--schematics", str(schematics), "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise KensizeError(f"netlisting {render.shown(schematics)} ran past {TIMEOUT} s") from None
    if result.returncode != 0:
        said = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
        raise KensizeError(f"netlisting {render.shown(schematics)} failed: {said}")
    shutil.rmtree(scratch)


def build(name, changes, base=render.DESIGN, root=DESIGNS):
    """Writes root/NAME/ldo.toml, its views under render/ and its netlists under netlist/.

    Returns the netlist folder and the design path. An earlier build of the
    name is removed first and a failed build is removed whole, so root/NAME
    is either complete or absent. The netlist folder is moved into place last.
    """
    if not NAME.fullmatch(str(name)):
        raise KensizeError(f"detuned design name {name!r} must be letters, digits, '_', '.' or '-'")

    folder = Path(root) / name
    design = folder / "ldo.toml"
    views  = folder / VIEWS
    staged = folder / ".netlist"
    done   = folder / "netlist"
    try:
        if folder.is_dir() and not folder.is_symlink():
            shutil.rmtree(folder)
        elif folder.exists() or folder.is_symlink():
            folder.unlink()
        text = design_text(changes, base)
        write_atomic(design, text.encode())
        render.write(render.render(design), views)
        netlist(views / "xschem", staged, folder / ".tmp")
        staged.rename(done)
    except BaseException as error:
        if folder.is_dir() and not folder.is_symlink():
            shutil.rmtree(folder, ignore_errors=True)
        if isinstance(error, OSError):
            raise KensizeError(f"cannot build {render.shown(folder)}: {error}") from None
        raise
    return done, design


# ----------------------------------------------------------------------------
# Command-line spec
# ----------------------------------------------------------------------------

def number(text):
    """A factor written as a decimal or as a fraction such as 1/3."""
    try:
        return float(Fraction(text.strip()))
    except (ValueError, ZeroDivisionError):
        raise KensizeError(f"factor {text!r} is not a number") from None


def parse(spec):
    """A detuned design from NAME, one of DETUNED, or from NAME:table.key=FACTOR[,table.key=FACTOR...]."""
    name, colon, body = spec.partition(":")
    if not colon:
        known = {detuned.name: detuned for detuned in DETUNED}
        if name not in known:
            raise KensizeError(f"no detuned design {name!r} (known: {', '.join(known)})")
        return known[name]

    changes = []
    for item in body.split(","):
        key, equals, factor = item.partition("=")
        if not equals:
            raise KensizeError(f"change {item!r} of {spec!r} is not table.key=FACTOR")
        changes.append((key.strip(), number(factor)))
    checked(changes)
    if not NAME.fullmatch(name):
        raise KensizeError(f"detuned design name {name!r} must be letters, digits, '_', '.' or '-'")
    return Detuned(name, tuple(changes))
