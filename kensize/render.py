# ============================================================================
# render.py  Layout parameters, schematics and bench include from the design
# ============================================================================

import math
import tomllib
from pathlib import Path

import jinja2

from kensize import KensizeError, spice, write_atomic

ROOT      = spice.ROOT
DESIGN    = ROOT / "design" / "ldo.toml"
TEMPLATES = Path(__file__).resolve().parent / "templates"
WELLS     = "benches/scdm_wells.spice"

# Port order of each cell, as in its symbol and subcircuit
PORTS = {
    "pass_array":  ("D", "G", "S", "VSS"),
    "cc1":         ("G", "B", "VSS"),
    "scdm":        ("P", "N", "RST", "VSS"),
    "scdm_joined": ("P", "N", "RST", "VSS"),
    "cout":        ("TOP", "VSS"),
    "ea":          ("VDD", "VSS", "VREF", "FB", "A", "S", "RST", "VOUT"),
    "rc1":         ("P", "N", "VSS"),
    "rc2":         ("P", "N", "VSS"),
    "rfb":         ("TOP", "FB", "VSS"),
    "ldo":         ("VDD", "VSS", "VREF", "VOUT", "VSENSE"),
}


class DesignError(KensizeError):
    """A design file that can't be read, or that disagrees with the templates."""

    status = 2


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

class Table:
    """One table of the design file, which notes every key a template reads."""

    def __init__(self, name, values):
        self._name   = name
        self._values = values
        self._used   = set()

    def __getattr__(self, key):
        if key.startswith("_"):
            raise AttributeError(key)
        if key not in self._values:
            raise MissingKey(f"{self._name}.{key}")
        self._used.add(key)
        return self._values[key]


def unused(table):
    return [f"{table._name}.{key}" for key in table._values if key not in table._used]


# Not an AttributeError, so jinja2 passes it on instead of making an Undefined
class MissingKey(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def load(path=DESIGN):
    """The tables of a design file, each key checked to be a finite number."""
    name = shown(path)
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except OSError as error:
        raise DesignError(f"cannot read {name}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DesignError(f"{name} is not UTF-8 text") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{name} is not valid TOML: {error}") from None

    tables = {}
    for table, values in document.items():
        if not isinstance(values, dict):
            raise DesignError(f"{name}: {table} stands outside a table")
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{name}: {table}.{key} = {value!r} is not a number")
            if value <= 0:
                raise DesignError(f"{name}: {table}.{key} = {value!r} is not positive")
        tables[table] = Table(table, values)
    return tables


# ----------------------------------------------------------------------------
# N-well of X in the SCDM layout
# ----------------------------------------------------------------------------

# layout/scdm.tcl draws one n-well around both MOSCAPs and their n-tap rings.
# Its outline follows the sizes by these offsets, read from Magic layouts of
# the kit's pfet_01v8 generator at ten sizes, all within the 0.01 um grid.
WELL_FINGER_X = 0.29      # beyond each finger's length
WELL_END_X    = 1.67
WELL_END_Y    = 3.68      # both tap rings and the well gap's overlaps


# The kit's pd2nw junction takes its sidewall into the area by jsw / js,
# because its own sidewall term stops a transient at 0.27 V of forward bias.
SIDEWALL = 1.1734         # um2 of area for each um of perimeter


def junction_area(scdm):
    """Area (um2) of the n-well junction on X of one SCDM unit, its sidewall folded in."""
    well = scdm_well(scdm)
    return well["area"] + SIDEWALL * well["perimeter"]


def scdm_well(scdm):
    """Drawn area (um2) and perimeter (um) of the n-well on X of one SCDM unit."""
    width  = count(scdm.fingers) * (scdm.finger_l + WELL_FINGER_X) + WELL_END_X
    height = scdm.p_finger_w + scdm.n_finger_w + scdm.well_gap + WELL_END_Y
    return {"area": round(width * height, 1), "perimeter": round(2 * (width + height), 1)}


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

def count(value):
    if value != int(value):
        raise DesignError(f"device count {value!r} is not a whole number")
    return int(value)


def column(value):
    return f"{value!s:<6}"


def symbol_pins(cell):
    """The pins of a cell symbol as (port, x, y), the first half of the ports on the left."""
    ports = PORTS[cell]
    half = (len(ports) + 1) // 2
    return [(port, -80, -10 + 20 * index) if index < half else (port, 80, -10 + 20 * (index - half))
            for index, port in enumerate(ports)]


def wired(cell, nets):
    """The pins of a cell symbol as (port, x, y, net), for an instance that names a net for every port."""
    if set(nets) != set(PORTS[cell]):
        raise jinja2.TemplateRuntimeError(f"an instance of {cell} wires {', '.join(nets)}, "
                                          f"not its ports {', '.join(PORTS[cell])}")
    return [(port, x, y, nets[port]) for port, x, y in symbol_pins(cell)]


def environment():
    loader = jinja2.FileSystemLoader(TEMPLATES)
    env = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True, autoescape=False)
    env.filters["count"]       = count
    env.filters["column"]      = column
    env.globals["symbol_pins"] = symbol_pins
    env.globals["wired"]       = wired
    env.globals["scdm_well"]   = scdm_well
    env.globals["sidewall"]    = SIDEWALL
    return env


def views():
    """Each generated file, as its path under the output folder, template and extra values."""
    found = [("layout/params.tcl", "params.tcl.j2", {})]
    for cell, ports in PORTS.items():
        extra = {"cell": cell, "ports": list(ports)}
        found.append((f"xschem/{cell}.sch", f"{cell}.sch.j2", extra))
        found.append((f"xschem/{cell}.sym", "cell.sym.j2", extra))
    found.append((WELLS, "scdm_wells.spice.j2", {}))
    return found


def render(design=DESIGN):
    """Every generated file as text, keyed by its path under the output folder."""
    tables = load(design)
    name = shown(design)
    for cell in PORTS:
        if cell not in tables:
            raise DesignError(f"{name} has no table [{cell}]")
    generated = f"Generated by kensize render from {name}; do not edit"

    env = environment()
    files = {}
    for path, template, extra in views():
        try:
            text = env.get_template(template).render(tables | extra, generated=generated)
        except MissingKey as error:
            raise DesignError(f"{name} has no {error}, which {path} needs") from None
        except jinja2.UndefinedError as error:
            raise DesignError(f"{name}: {path}: {error.message}") from None
        except DesignError as error:
            raise DesignError(f"{name}: {path}: {error}") from None
        except jinja2.TemplateError as error:
            raise KensizeError(f"template {template}: {error}") from None
        files[path] = text

    unused_keys = [key for table in tables.values() for key in unused(table)]
    if unused_keys:
        raise DesignError(f"{name}: no template reads {', '.join(unused_keys)}")
    return files


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write(files, out=ROOT):
    """Writes each file through a temporary file beside it, leaving unchanged files as they are."""
    out = Path(out)
    written = []
    for relative, text in files.items():

        # An unchanged file keeps its time stamp, so make does not redraw layouts
        if write_atomic(out / relative, text.encode()):
            written.append(out / relative)
    return written


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def command(arguments):
    files = render(arguments.design)
    try:
        written = write(files, arguments.out)
    except OSError as error:
        raise KensizeError(f"cannot write under {arguments.out}: {error}") from None
    for path in written:
        print(f"wrote {path}")
    print(f"{len(files)} files, {len(written)} changed")
    return 0


def add_command(commands):
    parser = commands.add_parser("render", help="layout parameters and schematics from the design file",
                                 description="Writes layout/params.tcl, the cell schematics and symbols "
                                             f"under xschem/ and the bench include {WELLS} from the sizes "
                                             "of the design file.")
    parser.add_argument("--design", type=Path, default=DESIGN, help="design file (default design/ldo.toml)")
    parser.add_argument("--out", type=Path, default=ROOT, metavar="DIR",
                        help="folder that receives layout/, xschem/ and benches/ (default: the repository)")
    parser.set_defaults(handler=command)
