# ============================================================================
# oppoint.py  Regulator operating point and its loop elements
# ============================================================================

import dataclasses
import math
import re
import textwrap
from pathlib import Path

import numpy as np

from kensize import KensizeError, bias, loop, moscap, render, spice, write_output

ROOT    = spice.ROOT
NETLIST = ROOT / "netlist"
TOP     = "ldo.spice"
RUNS    = ROOT / "build" / "oppoint"
SWEEP   = "sweep.raw"

LDO_PORTS = ("vdd", "vss", "vref", "vout", "vsense")
EA_PORTS  = ("vref", "fb", "a", "s")

# Deck nets of the regulator's ports. VSENSE is tied to VOUT by a 0 V
# source, so the two are one node in every small-signal sense.
PORT_NETS = {"vdd": "vdd", "vss": "0", "vref": "vref", "vout": "vout", "vsense": "vsense"}

VREF = 0.9
VOUT = 1.2

# A regulating solution has VOUT within this window and every node within the
# rails widened by RAIL_MARGIN. The kit's res_xhigh_po model turns negative
# near 250 V, so a closed-loop op can land on a false solution with the
# feedback node near -245 V. The window is a convergence guard, not the
# accuracy row of the specification.
VOUT_WINDOW = 0.1
RAIL_MARGIN = 0.1

FREQUENCY   = 1e6       # Hz of the capacitance and resistance probes
TAIL_FREQUENCY = 1.0    # Hz of the tail's transfer into node S
SWEEP_STEP  = 0.002     # V of V_SG in the square-law sweeps
SWEEP_SPAN  = 1.8       # V
LEAKAGE     = 1e-12     # A

# Design pass device against the netlist's, relative
PASS_TOLERANCE = 1e-3

# Devices of the error amplifier that the table reports, with their roles
DEVICES = (
    ("xm1", "input, FB side"),
    ("xm2", "input, VREF side"),
    ("xm3", "mirror diode, node A"),
    ("xm4", "load diode, O1"),
    ("xm6", "second stage, gate O1"),
    ("xm7", "second stage diode"),
    ("xm8", "second stage, pulls S"),
    ("xm9", "second stage, pushes S"),
    ("xma1", "adaptive tail, senses S"),
    ("xma2", "adaptive tail diode"),
    ("xma3", "adaptive tail, feeds T"),
)
PASS   = "pass"
TABLE  = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdb")
SIZES  = ("w", "l", "m")

# Nodes of the circuit model, by their name inside the error amplifier
EA_NODES = {"o1": "o1", "d7": "d7", "t": "t", "ad": "ad"}

# Branches of the error amplifier by device name, in the table's order
BRANCHES = (
    ("bias core",          r"xmb\d+"),
    ("start-up",           r"xms\d+"),
    ("first stage",        r"xm[1-5]"),
    ("second stage",       r"xm[6-9]"),
    ("adaptive tail",      r"xma\d+"),
    ("output sink",        r"xml\d*"),
    ("reset detector",     r"xmd\d+"),
    ("undershoot driver",  r"xmu[a-z]\d*"),
    ("overshoot driver",   r"xmo[a-z]\d*"),
)

# Drain and gate of each device as the circuit model takes them. A netlist
# wired otherwise would be mapped onto elements that do not describe it.
WIRING = {
    "xm1": ("a", "fb"),
    "xm2": ("o1", "vref"),
    "xm3": ("a", "a"),
    "xm4": ("o1", "o1"),
    "xm6": ("d7", "o1"),
    "xm7": ("d7", "d7"),
    "xm8": ("s", "d7"),
    "xm9": ("s", "a"),
    "xma1": ("ad", "s"),
    "xma2": ("ad", "ad"),
    "xma3": ("t", "ad"),
    PASS:  ("vout", "s"),
}

KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$")


class NetlistError(KensizeError):
    """A regulator netlist folder that is missing or does not hold the expected cells."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Instance:
    name:  str
    nodes: tuple
    cell:  str
    card:  str      # the card as written, continuation lines joined

    @property
    def parameters(self):
        """The card after its nodes and cell."""
        return " ".join(self.card.split()[len(self.nodes) + 2:])


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name:      str
    ports:     tuple
    instances: tuple
    path:      Path

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise NetlistError(f"{shown(self.path)}: subcircuit {self.name} has no instance {name.upper()}")


def shown(path):
    return render.shown(path)


def cards(text):
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if found:
                found[-1] += " " + line[1:].strip()
            continue
        found.append(line)
    return found


def instance(card):
    """A subcircuit instance card, its nodes ending where the parameters begin."""
    fields = card.lower().split()
    names = []
    for field in fields[1:]:
        if "=" in field or field == "params:":
            break
        names.append(field)
    if len(names) < 2:
        return None
    return Instance(fields[0], tuple(names[:-1]), names[-1], card)


def read_subcircuits(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {shown(path)}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{shown(path)} is not UTF-8 text") from None

    found = []
    current = None
    for card in cards(text):
        fields = card.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{shown(path)}: .subckt {fields[1] if len(fields) > 1 else ''} "
                                   f"opens inside {current[0]}")
            if len(fields) < 2:
                raise NetlistError(f"{shown(path)}: .subckt without a name")
            ports = []
            for field in fields[2:]:
                if "=" in field or field == "params:":
                    break
                ports.append(field)
            current = (fields[1], tuple(ports), [])
        elif fields[0] == ".ends":
            if current is None:
                raise NetlistError(f"{shown(path)}: .ends outside a subcircuit")
            found.append(Subcircuit(current[0], current[1], tuple(current[2]), Path(path)))
            current = None
        elif current is not None and fields[0].startswith("x"):
            parsed = instance(card)
            if parsed is None:
                raise NetlistError(f"{shown(path)}: instance {fields[0].upper()} in {current[0]} names no cell")
            current[2].append(parsed)
    if current is not None:
        raise NetlistError(f"{shown(path)}: subcircuit {current[0]} has no .ends")
    return found


def netlist_files(folder=NETLIST):
    """The top netlist first, then every other .spice file of the folder by name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NetlistError(f"netlist folder {shown(folder)} is missing")
    top = folder / TOP
    if not top.is_file():
        raise NetlistError(f"{shown(top)} is missing, so the regulator has no netlist")
    return [top, *sorted(path for path in folder.glob("*.spice") if path.name != TOP)]


def read_netlist(folder=NETLIST):
    """Every subcircuit of the folder, by name."""
    found = {}
    for path in netlist_files(folder):
        for subcircuit in read_subcircuits(path):
            # ngspice keeps the first of two definitions without a word
            if subcircuit.name in found:
                raise NetlistError(f"subcircuit {subcircuit.name} is defined in both "
                                   f"{shown(found[subcircuit.name].path)} and {shown(path)}")
            found[subcircuit.name] = subcircuit
    return found


# ----------------------------------------------------------------------------
# Regulator topology
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Device:
    """A kit MOSFET of the regulator and its deck nets, drain, gate, source, bulk."""
    key:     str
    label:   str
    role:    str
    path:    str        # ngspice instance path, for @path[quantity]
    card:    Instance
    nets:    tuple
    netlist: Path       # file that holds the card


@dataclasses.dataclass(frozen=True)
class Topology:
    subcircuits: dict
    ldo:         Subcircuit
    ea:          Instance
    cells:       dict       # pass_array, cc1, scdm: their instances in ldo, one pass array
    couts:       tuple
    devices:     dict       # key to Device: the table's devices, the pass device, CC1's and the SCDM's
    ea_devices:  tuple      # every kit MOSFET of the error amplifier

    def net(self, node, inside=None):
        """The deck net of a node of ldo, or of an instance of ldo when inside is given."""
        node = node.lower()
        if node == "0":
            return "0"
        if inside is not None:
            subcircuit = self.subcircuits[inside.cell]
            if node in subcircuit.ports:
                return self.net(inside.nodes[subcircuit.ports.index(node)])
            return f"xdut.{inside.name}.{node}"
        if node in PORT_NETS:
            return PORT_NETS[node]
        return f"xdut.{node}"

    def port(self, instance, port):
        """The deck net on one port of an instance of ldo."""
        ports = self.subcircuits[instance.cell].ports
        return self.net(instance.nodes[ports.index(port)])

    @property
    def model_nets(self):
        """Deck nets of the circuit model's nodes and of the adaptive tail's diode."""
        return {
            "o1":   self.net(EA_NODES["o1"], self.ea),
            "a":    self.port(self.ea, "a"),
            "s":    self.port(self.ea, "s"),
            "vout": "vout",
            "x1":   self.n1,
            "x2":   self.n2,
            "fb":   self.port(self.ea, "fb"),
            "d7":   self.net(EA_NODES["d7"], self.ea),
            "ad":   self.net(EA_NODES["ad"], self.ea),
        }

    @property
    def n1(self):
        return self.port(self.cells["cc1"][0], "g")

    @property
    def n2(self):
        return self.port(self.cells["scdm"][0], "p")

    @property
    def x(self):
        """Middle node X of the first SCDM."""
        return self.net("x", self.cells["scdm"][0])

    @property
    def named_nets(self):
        """Deck nets by the names of the model and of the error amplifier's ports."""
        return {**self.model_nets, "fb": self.port(self.ea, "fb"), "vref": self.port(self.ea, "vref"),
                "d7": self.net(EA_NODES["d7"], self.ea), "t": self.net(EA_NODES["t"], self.ea)}


def one(ldo, cell):
    found = [instance for instance in ldo.instances if instance.cell == cell]
    if len(found) != 1:
        raise NetlistError(f"{shown(ldo.path)}: subcircuit ldo must hold one {cell}, it holds {len(found)}")
    return found[0]


def kit_devices(subcircuit):
    return [instance for instance in subcircuit.instances if KIT_MOS.match(instance.cell)]


def device_path(prefix, instance):
    return f"m.{prefix}.{instance.name}.m{instance.cell}"


def parallel(layout, cell, ports):
    """Every instance of a cell in ldo, all with the same nets on the given ports."""
    found = tuple(instance for instance in layout.ldo.instances if instance.cell == cell)
    if not found:
        raise NetlistError(f"{shown(layout.ldo.path)}: subcircuit ldo holds no {cell}")
    for instance in found[1:]:
        for port in ports:
            if layout.port(instance, port) != layout.port(found[0], port):
                raise NetlistError(f"{shown(layout.ldo.path)}: {instance.name.upper()} has {port.upper()} on "
                                   f"{layout.port(instance, port)} and {found[0].name.upper()} on "
                                   f"{layout.port(found[0], port)}, so they are not one {cell} in parallel")
    return found


def expect_ports(subcircuits, name, ports, exactly=True):
    if name not in subcircuits:
        raise NetlistError(f"the netlist folder defines no subcircuit {name}")
    found = subcircuits[name].ports
    if (found != tuple(ports)) if exactly else not set(ports) <= set(found):
        raise NetlistError(f"{shown(subcircuits[name].path)}: subcircuit {name} has ports "
                           f"{' '.join(found).upper()}, expected {' '.join(ports).upper()}"
                           + ("" if exactly else " among them"))


def branch(device, path):
    """The branch of the error amplifier that a device belongs to, by its name."""
    for name, pattern in BRANCHES:
        if re.fullmatch(pattern, device.name):
            return name
    raise NetlistError(f"{shown(path)}: {device.name.upper()} of ea belongs to no branch of the current table "
                       f"({', '.join(name for name, _ in BRANCHES)})")


def check_wiring(layout, devices):
    nets = layout.named_nets
    for key, (drain, gate) in WIRING.items():
        device = devices[key]
        for terminal, name, index in (("drain", drain, 0), ("gate", gate, 1)):
            if name is not None and device.nets[index] != nets[name]:
                raise NetlistError(f"{shown(device.netlist)}: the circuit model takes the {terminal} of "
                                   f"{device.label} on {name.upper()} ({nets[name]}), the netlist puts it on "
                                   f"{device.nets[index]}")


def topology(folder=NETLIST):
    subcircuits = read_netlist(folder)
    if "ldo" not in subcircuits:
        raise NetlistError(f"{shown(Path(folder) / TOP)} defines no subcircuit ldo")
    expect_ports(subcircuits, "ldo", LDO_PORTS)
    ldo = subcircuits["ldo"]
    expect_ports(subcircuits, "ea", EA_PORTS, exactly=False)
    for cell, ports in render.PORTS.items():
        if cell not in ("scdm_joined", "ea", "ldo"):
            expect_ports(subcircuits, cell, [port.lower() for port in ports])

    layout = Topology(subcircuits, ldo, one(ldo, "ea"), {}, (), {}, ())
    cells = {"pass_array": (one(ldo, "pass_array"),), "cc1": parallel(layout, "cc1", ("g", "b")),
             "scdm": parallel(layout, "scdm", ("p", "n", "rst"))}
    couts = parallel(layout, "cout", ("top",))
    layout = dataclasses.replace(layout, cells=cells, couts=couts)

    def device(key, label, role, parent, card):
        nets = tuple(layout.net(node, parent) for node in card.nodes)
        return Device(key, label, role, device_path(f"xdut.{parent.name}", card), card, nets,
                      subcircuits[parent.cell].path)

    ea_cell = subcircuits["ea"]
    devices = {}
    for name, role in DEVICES:
        card = ea_cell.instance(name)
        if not KIT_MOS.match(card.cell):
            raise NetlistError(f"{shown(ea_cell.path)}: {name.upper()} of ea is a {card.cell}, not a kit MOSFET")
        devices[name] = device(name, name[1:].upper(), role, layout.ea, card)
    ea_devices = tuple(device(card.name, card.name.upper(), branch(card, ea_cell.path), layout.ea, card)
                       for card in kit_devices(ea_cell))

    # One kit device in the pass array and in each CC1, two gates in each SCDM
    for cell, role in (("pass_array", "pass device"), ("cc1", "CC1 MOSCAP")):
        found = kit_devices(subcircuits[cell])
        if len(found) != 1:
            raise NetlistError(f"{shown(subcircuits[cell].path)}: subcircuit {cell} must hold one kit "
                               f"MOSFET, it holds {len(found)}")
        for instance in cells[cell]:
            key = PASS if cell == "pass_array" else instance.name
            label = "P" if cell == "pass_array" else instance.name.upper()
            devices[key] = device(key, label, role, instance, found[0])
    scdm = subcircuits["scdm"]
    for side in ("p", "n"):
        found = [card for card in kit_devices(scdm) if card.nodes[1] == side]
        if len(found) != 1:
            raise NetlistError(f"{shown(scdm.path)}: subcircuit scdm must hold one MOSCAP with its gate on "
                               f"{side.upper()}, it holds {len(found)}")
        for instance in cells["scdm"]:
            key = f"{instance.name}_{side}"
            devices[key] = device(key, f"{instance.name.upper()} {side.upper()}", "SCDM MOSCAP", instance, found[0])
    if layout.port(cells["scdm"][0], "n") not in ("vout", "vsense"):
        raise NetlistError(f"{shown(ldo.path)}: the SCDM has its N side on {layout.port(cells['scdm'][0], 'n')}, "
                           f"not on VOUT")
    check_wiring(layout, devices)
    return dataclasses.replace(layout, devices=devices, ea_devices=ea_devices)


# ----------------------------------------------------------------------------
# Operating point deck
# ----------------------------------------------------------------------------

def vector(name):
    """A vector name ngspice accepts for a node or device quantity."""
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def voltage_name(net):
    return "v_" + vector(net)


def quantity_name(key, quantity):
    return f"{vector(key)}_{quantity}"


def nets_of(layout):
    """Every deck net whose voltage the probes or the checks need."""
    found = set(PORT_NETS.values())
    for instance in layout.ldo.instances:
        found.update(layout.net(node) for node in instance.nodes)
    for device in layout.ea_devices:
        found.update(device.nets)
    found.add(layout.net(EA_NODES["d7"], layout.ea))
    found.add(layout.net(EA_NODES["t"], layout.ea))
    found.add(layout.x)
    found.discard("0")
    return sorted(found)


def includes(folder):
    return [f".include {path.resolve()}" for path in netlist_files(folder)]


JUNCTION = "sky130_fd_pr__model__parasitic__diode_pd2nw"


def junction(name, x, well_area):
    """The n-well junction of one SCDM unit, from the substrate to its X, as in the benches."""
    return f"Xwell_{name} 0 {x} {JUNCTION} area={well_area:.6g} perim=0"


def testbench(corner, load, layout, folder, steer=True, well_area=None):
    lines = [
        spice.model_header(corner).rstrip(),
        *includes(folder),
        "",
        "xdut vdd 0 vref vout vsense ldo",
        f"Vdd    vdd    0    dc {corner.vdd:g}",
        f"Vref   vref   0    dc {VREF:g}",
        f"Iload  vout   0    dc {load:g}",
        "Vsense vsense vout dc 0",
    ]
    if well_area is not None:
        lines += ["", "* n-well junctions on X, which Magic does not extract"]
        lines += [junction(unit.name, layout.net("x", unit), well_area) for unit in layout.cells["scdm"]]
    if steer:
        fb = layout.port(layout.ea, "fb")
        lines += [
            "",
            "* The kit's xhigh_po resistors fold over near 250 V, and without a",
            "* guess the op lands on a false solution with FB far out of the rails.",
            f".nodeset v(vout)={VOUT:g} v(vsense)={VOUT:g} v({fb})={VREF:g}",
        ]
    return lines


def requests(layout):
    """(key, quantity, instance path) of every device quantity the op deck prints."""
    found = {}
    for device in layout.ea_devices:
        found[device.card.name] = (device.path, ("id", "gm", "gds"))
    for key, device in layout.devices.items():
        found[key] = (device.path, (*TABLE, *SIZES) if key in (*dict(DEVICES), PASS) else ("cgg",))
    return [(key, quantity, path) for key, (path, quantities) in found.items() for quantity in quantities]


def op_deck(corner, load, layout, folder=NETLIST, steer=True, well_area=None):
    """Operating point of the regulator with every net and device quantity printed."""
    lines = [f"Operating point of the regulator at {corner.name}, load {load:g} A",
             *testbench(corner, load, layout, folder, steer, well_area),
             "", ".control", "set num_threads=1", "op"]
    for net in nets_of(layout):
        lines += [f"let {voltage_name(net)} = v({net})", f"print {voltage_name(net)}"]
    lines += ["let divider = -i(vsense)", "print divider", "let supply = -i(vdd)", "print supply"]

    for key, quantity, path in requests(layout):
        name = quantity_name(key, quantity)
        lines += [f"let {name} = @{path}[{quantity}]", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    corner:   str
    vdd:      float
    load:     float
    voltages: dict      # deck net to V
    divider:  float     # A through VSENSE
    devices:  dict      # device key to {quantity: value}
    supply:   float     # A drawn from VDD

    def v(self, net):
        return 0.0 if net == "0" else self.voltages[net]


def regulation_problem(voltages, vdd):
    """Why an operating point is not the regulating one, or None."""
    if "vout" not in voltages:
        return "the deck printed no VOUT"
    low, high = -RAIL_MARGIN, vdd + RAIL_MARGIN
    outside = sorted((net for net, value in voltages.items() if not low <= value <= high),
                     key=lambda net: -abs(voltages[net]))
    rails = ", ".join(f"{net} = {voltages[net]:.4g} V" for net in outside[:3])
    vout = voltages["vout"]
    if abs(vout - VOUT) > VOUT_WINDOW:
        return (f"VOUT = {vout:.4g} V, more than {VOUT_WINDOW * 1e3:g} mV from {VOUT:g} V"
                + (f", and {rails} outside the rails" if rails else "") + ", so the op is not the regulating solution")
    if rails:
        return f"{rails} outside the rails, so the op is a false solution"
    return None


def collect_op(result, corner, load, layout):
    values = result.values
    voltages = {}
    for net in nets_of(layout):
        name = voltage_name(net)
        if name not in values:
            raise spice.SimulationError(f"{result.folder}: the deck printed no voltage of {net}")
        voltages[net] = values[name]
    problem = regulation_problem(voltages, corner.vdd)
    if problem:
        raise spice.SimulationError(f"{result.folder}: {problem}")

    devices = {}
    for key, quantity, _ in requests(layout):
        name = quantity_name(key, quantity)
        if name not in values:
            raise spice.SimulationError(f"{result.folder}: the deck printed no {quantity} of {key}")
        devices.setdefault(key, {})[quantity] = values[name]
    for name in ("divider", "supply"):
        if name not in values:
            raise spice.SimulationError(f"{result.folder}: the deck printed no {name} current")
    return OperatingPoint(corner.name, corner.vdd, load, voltages, values["divider"], devices, values["supply"])


# ----------------------------------------------------------------------------
# Probe deck
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Group:
    """Copies of every element on one node, that node driven and the rest held at the op."""
    name:     str
    nets:     tuple     # deck nets that are this node
    elements: tuple     # (label, Instance, deck nets of its nodes)


def elements_on(layout, nets):
    """Every element of ldo, and every device of ea, with a node on one of the nets."""
    found = []
    for instance in layout.ldo.instances:
        if instance.cell == "ea":
            continue
        wired = tuple(layout.net(node) for node in instance.nodes)
        if set(wired) & set(nets):
            found.append((instance.name.upper(), instance, wired))
    for device in layout.ea_devices:
        if set(device.nets) & set(nets):
            found.append((device.label, device.card, device.nets))
    return tuple(found)


def groups(layout):
    found = []
    for name, net in layout.model_nets.items():
        nets = (net, "vsense") if name == "vout" else (net,)
        found.append(Group(name, nets, elements_on(layout, nets)))
    return found


# The resistors of the model. Each is the one element of ldo whose first two
# nodes, its ends, lie on the two nets, as r0 and r1 of the kit's resistors.
RESISTORS = ("R_C1", "R_C2", "R_F1", "R_F2")


def resistor_ends(layout):
    """Each resistor's nets, the driven end first, as sets of nets that are one node."""
    fb = {layout.port(layout.ea, "fb")}
    s = {layout.model_nets["s"]}
    out = {"vout", "vsense"}
    return {"R_C1": (s, {layout.n1}), "R_C2": (s, {layout.n2}), "R_F1": (out, fb), "R_F2": (fb, {"0"})}


def resistor_candidates(layout):
    """(card, deck nets) of every element of ldo outside ea, and of the kit resistors inside the
    resistor cells (rc1, rc2, rfb) with their nets seen from ldo."""
    for instance in layout.ldo.instances:
        if instance.cell == "ea":
            continue
        inner = layout.subcircuits.get(instance.cell)
        if inner is not None and inner.instances and all(KIT_RESISTOR.match(card.cell) for card in inner.instances):
            for card in inner.instances:
                yield card, tuple(layout.net(node, instance) for node in card.nodes)
        else:
            yield instance, tuple(layout.net(node) for node in instance.nodes)


def resistor(layout, name, ends):
    found = []
    for instance, wired in resistor_candidates(layout):
        if len(wired) >= 2 and (
                (wired[0] in ends[0] and wired[1] in ends[1]) or (wired[1] in ends[0] and wired[0] in ends[1])):
            found.append((instance, wired))
    if len(found) != 1:
        listed = ", ".join(instance.name.upper() for instance, _ in found) or "none"
        between = " and ".join("/".join(sorted(nets)) for nets in ends)
        raise NetlistError(f"{shown(layout.ldo.path)}: {name} must be one element between {between}, "
                           f"found {listed}")
    return found[0]


def tail_nets(layout):
    """Nets of the first stage and the mirror of the second, between the tail and node S."""
    return tuple(layout.named_nets[name] for name in ("a", "o1", "t", "d7"))


def copy(instance, name, nodes):
    return f"{name} {' '.join(nodes)} {instance.cell} {instance.parameters}".rstrip()


def probe_deck(corner, point, layout, folder=NETLIST, well_area=None):
    """Copies of the elements of each model node and each resistor at the op, and a sweep of the mirror diode."""
    lines = [f"Probes of the regulator at {point.corner}, load {point.load:g} A", spice.model_header(corner).rstrip(),
             *includes(folder)]
    prints = []

    def hold(prefix, net, held):
        if net == "0":
            return "0"
        if net not in held:
            node = f"{prefix}_h{len(held)}"
            held[net] = node
            lines.append(f"V{node} {node} 0 dc {point.v(net):.9g}")
        return held[net]

    # node capacitances and couplings to held nets
    for group in groups(layout):
        driven = f"p_{group.name}"
        lines += ["", f"* node {group.name.upper()}",
                  f"Vp_{group.name} {driven} 0 dc {point.v(group.nets[0]):.9g} ac 1"]
        held = {}
        for index, (_, instance, wired) in enumerate(group.elements):
            nodes = [driven if net in group.nets else hold(f"g_{group.name}", net, held) for net in wired]
            lines.append(copy(instance, f"x{group.name}_{index}", nodes))
            if well_area is not None and instance.cell == "scdm":
                lines.append(junction(f"{group.name}_{index}", f"x{group.name}_{index}.x", well_area))
        name = f"c_{group.name}"
        prints.append(f"let {name} = -imag(i(vp_{group.name})) / (2 * pi * {FREQUENCY:g})")
        prints.append(f"print {name}")
        for net, node in held.items():
            name = f"k_{group.name}_{vector(net)}"
            prints.append(f"let {name} = imag(i(v{node})) / (2 * pi * {FREQUENCY:g})")
            prints.append(f"print {name}")

    # resistors, one end driven
    for name, ends in resistor_ends(layout).items():
        instance, wired = resistor(layout, name, ends)
        driven = f"r_{vector(name)}"
        end = wired[0] if wired[0] in ends[0] else wired[1]
        lines += ["", f"* {name}", f"V{driven} {driven} 0 dc {point.v(end):.9g} ac 1"]
        held = {}
        nodes = [driven if net == end else hold(f"g_{vector(name)}", net, held) for net in wired]
        lines.append(copy(instance, f"x{vector(name)}", nodes))
        prints.append(f"let {vector(name)} = -1 / real(i(v{driven}))")
        prints.append(f"print {vector(name)}")

    # Tail current into node S. The first and second stage are copied with S
    # and every net outside them held, and a current drawn less from T.
    free = tail_nets(layout)
    held = {layout.model_nets["s"]: "t_s"}
    lines += ["", "* tail into node S", f"Vt_s t_s 0 dc {point.v(layout.model_nets['s']):.9g}"]
    for index, (_, instance, wired) in enumerate(elements_on(layout, free)):
        nodes = [f"t_{vector(net)}" if net in free else hold("g_tail", net, held) for net in wired]
        lines.append(copy(instance, f"xtail_{index}", nodes))
    lines.append(f"It_inject 0 t_{vector(layout.net(EA_NODES['t'], layout.ea))} dc 0 ac 1")

    # Input pair into the diodes, A and O1 held and FB driven, so the tail's
    # own conductance splits the current as it does in the amplifier.
    tail = layout.net(EA_NODES["t"], layout.ea)
    fb = layout.named_nets["fb"]
    held = {layout.model_nets["a"]: "i_a", layout.model_nets["o1"]: "i_o1", fb: "i_fb"}
    lines += ["", "* input pair into the diodes",
              f"Vi_a i_a 0 dc {point.v(layout.model_nets['a']):.9g}",
              f"Vi_o1 i_o1 0 dc {point.v(layout.model_nets['o1']):.9g}",
              f"Vi_fb i_fb 0 dc {point.v(fb):.9g} ac 1"]
    for index, (_, instance, wired) in enumerate(elements_on(layout, (tail,))):
        nodes = ["i_t" if net == tail else hold("g_pair", net, held) for net in wired]
        lines.append(copy(instance, f"xpair_{index}", nodes))

    # mirror diode with its gate and drain swept, pass device with its gate
    # on the same sweep and its drain held at VOUT
    mirror = layout.devices["xm3"]
    held = {}
    nodes = ["sweep" if index in (0, 1) else hold("g_sweep", net, held) for index, net in enumerate(mirror.nets)]
    source = point.v(mirror.nets[2])
    cell = layout.cells["pass_array"][0]
    ports = layout.subcircuits[cell.cell].ports
    nodes_pass = []
    for port, node in zip(ports, cell.nodes):
        net = layout.net(node)
        nodes_pass.append({"d": "sweep_d", "g": "sweep"}.get(port) or hold("g_sweep", net, held))
    lines += ["", "* mirror diode and pass device", "Vsweep sweep 0 dc 0", copy(mirror.card, "xsweep_m", nodes),
              f"Vsweep_d sweep_d 0 dc {point.v('vout'):.9g}", copy(cell, "xsweep_p", nodes_pass)]

    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *prints,
              f"dc Vsweep {source:.9g} {source - SWEEP_SPAN:.9g} {-SWEEP_STEP:g}",
              f"write {SWEEP} v(sweep) i(vsweep) i(vsweep_d)", f"ac lin 1 {TAIL_FREQUENCY:g} {TAIL_FREQUENCY:g}",
              "let k_tail = -real(i(vt_s))", "print k_tail", "let pair_a = -real(i(vi_a))", "print pair_a",
              "let pair_o1 = -real(i(vi_o1))", "print pair_o1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Probes:
    node:        dict     # model node to F, the node with every other net held
    coupling:    dict     # (model node, held net) to F
    resistance:  dict     # R_C1, R_C2, R_F1, R_F2 to ohm
    tail:        float    # A drawn from node S per A less tail current, at 1 Hz
    pair:        tuple    # A drawn from A and from O1 per V at FB, both held, at 1 Hz
    mirror:      moscap.SquareLaw
    device:      moscap.SquareLaw


def collect_probes(result, point, layout):
    values = result.values
    node, coupling, resistance = {}, {}, {}
    for name, value in values.items():
        if name.startswith("c_"):
            node[name[2:]] = value
    for group in groups(layout):
        if group.name not in node:
            raise spice.SimulationError(f"{result.folder}: the deck printed no capacitance of node {group.name}")
        for net in {net for _, _, wired in group.elements for net in wired} - set(group.nets) - {"0"}:
            name = f"k_{group.name}_{vector(net)}"
            if name not in values:
                raise spice.SimulationError(f"{result.folder}: the deck printed no {name}")
            coupling[group.name, net] = values[name]
    for name in RESISTORS:
        if vector(name) not in values:
            raise spice.SimulationError(f"{result.folder}: the deck printed no {name}")
        resistance[name] = values[vector(name)]
        if not resistance[name] > 0:
            raise spice.SimulationError(f"{result.folder}: {name} reads {resistance[name]:.4g} ohm")

    missing = [name for name in ("k_tail", "pair_a", "pair_o1") if name not in values]
    if missing:
        raise spice.SimulationError(f"{result.folder}: the deck printed no {', '.join(missing)}")
    tail, pair = values["k_tail"], (values["pair_a"], values["pair_o1"])

    # mirror diode and pass device, V_SG rising. The pass device's source is
    # on VDD, as is the mirror's.
    vectors = result.vectors(SWEEP)
    missing = [name for name in ("v(sweep)", "i(vsweep)", "i(vsweep_d)") if name not in vectors]
    if missing:
        raise spice.SimulationError(f"{result.folder}/{SWEEP} has no vector {', '.join(missing)}")
    vsg = point.v(layout.devices["xm3"].nets[2]) - np.real(vectors["v(sweep)"])
    order = np.argsort(vsg)
    laws = []
    for name, key in (("i(vsweep)", "xm3"), ("i(vsweep_d)", PASS)):
        current = np.real(vectors[name])[order]
        current = np.where(np.abs(current) < LEAKAGE, 0.0, current)
        try:
            laws.append(moscap.square_law(vsg[order], current, width_ratio(point, key)))
        except KensizeError as error:
            raise spice.SimulationError(f"{result.folder}: sweep of {key}: {error}") from None
    return Probes(node, coupling, resistance, tail, pair, *laws)


def width_ratio(point, key):
    """W/L of a device from its op, with its multiplier."""
    sizes = point.devices[key]
    return sizes["w"] * sizes["m"] / sizes["l"]


# ----------------------------------------------------------------------------
# Loop elements
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Element:
    name:    str
    value:   float
    formed:  str


@dataclasses.dataclass(frozen=True)
class Capacitors:
    vgb_cc1:      float    # V(n1) - V(A) at the op
    vgb_printed:  float    # equation (12)
    vgb_own:      float    # equation (12) with each device's own |V_Tp| and mu_p Cox
    cc1_op:       float    # cgg of CC1's devices
    cc1_ac:       float
    scdm_op:      float    # cgg of each SCDM's two devices in series, summed
    scdm_ac:      float
    pass_cgd:     float    # the pass device's gate-drain coupling, C_GD


@dataclasses.dataclass(frozen=True)
class Report:
    point:      OperatingPoint
    probes:     Probes
    capacitors: Capacitors
    elements:   tuple
    unused:     tuple      # (label, gate node, drain node, gm) of gains the model has no place for
    layout:     Topology
    netlist:    Path


def contributors(layout, group_name):
    """The elements of one node group, with repeated cells of ldo counted."""
    for group in groups(layout):
        if group.name != group_name:
            continue
        cells = [instance.cell for _, instance, _ in group.elements if instance in layout.ldo.instances]
        listed, counted = [], set()
        for label, instance, _ in group.elements:
            repeats = cells.count(instance.cell) if instance in layout.ldo.instances else 1
            if repeats < 3:
                listed.append(label)
            elif instance.cell not in counted:
                counted.add(instance.cell)
                listed.append(f"{repeats} {instance.cell}")
        return ", ".join(listed)
    return ""


def label(layout, net):
    """A deck net by the name a designer knows it by."""
    for name, model_net in layout.model_nets.items():
        if net == model_net:
            return name.upper()
    for prefix in (f"xdut.{layout.ea.name}.", "xdut."):
        if net.startswith(prefix):
            return net[len(prefix):].upper()
    return net.upper()


def coupling(probes, node, net, what):
    try:
        return probes.coupling[node, net]
    except KeyError:
        raise KensizeError(f"no element couples node {node.upper()} to {net}, so {what} cannot be read") from None


def bridges(probes, layout):
    """C_C1, the SCDM and the pass device's C_gd, each as it couples its two nets."""
    return (coupling(probes, "a", layout.n1, "C_C1"), coupling(probes, "vout", layout.n2, "C_C2"),
            coupling(probes, "vout", layout.model_nets["s"], "the pass device's C_gd"))


def drains_into(layout, net):
    """Devices of the error amplifier with their drain on a net and their source off it.

    A MOS capacitor with its drain and source both on the net carries no
    current between them, so its gds loads nothing.
    """
    return [device for device in layout.ea_devices if device.nets[0] == net and device.nets[2] != net]


def output_sinks(layout):
    """Devices of the error amplifier that drain into VOUT, whose gds loads it beside the pass device."""
    return drains_into(layout, layout.model_nets["vout"])


def gate_loads(layout):
    """Devices of the error amplifier that drain into node S, whose gds sets R_S."""
    return drains_into(layout, layout.model_nets["s"])


# A node's capacitance to ground is its total less its couplings, and a
# remainder this small against the total is the probes' rounding, not a part.
RESOLUTION = 1e-3


def remainder(total, couplings, name):
    """A node capacitance less its couplings, zero where it is within the probes' resolution."""
    found = total - sum(couplings)
    if found < 0:
        if -found > RESOLUTION * abs(total):
            raise KensizeError(f"{name} reads {found:.4g} F, its couplings exceeding the node's {total:.4g} F")
        return 0.0
    return found


def elements(point, probes, layout):
    d = point.devices
    gm = {key: d[key]["gm"] for key in d if "gm" in d[key]}
    gds = {key: d[key]["gds"] for key in d if "gds" in d[key]}
    cc1, scdm, bridge = bridges(probes, layout)
    sinks = output_sinks(layout)
    sink_gds = sum(gds[device.card.name] for device in sinks)
    sink_names = "".join(f" + gds of {device.label}" for device in sinks)
    loads = gate_loads(layout)
    load_gds = sum(gds[device.card.name] for device in loads)
    load_names = " + ".join(f"gds of {device.label}" for device in loads)
    adaptive = gm["xma2"] + gds["xma1"] + gds["xma2"]

    # Node A's path into S and O1's, per ampere into their diodes
    gm_a = gm["xm3"] + gds["xm1"] + gds["xm3"]
    push = gm["xm9"] / gm_a
    pull = gm["xm6"] * gm["xm8"] / (gm["xm7"] + gds["xm6"] + gds["xm7"]) / (gm["xm4"] + gds["xm2"] + gds["xm4"])

    def node(name):
        return f"{name.upper()} node with all else held ({contributors(layout, name)})"

    return (
        Element("gm_i", probes.pair[0] - probes.pair[1],
                f"current drawn from A less that from O1 per volt at FB, both held at the op, at "
                f"{TAIL_FREQUENCY:g} Hz (2 gm1 gm2 / (gm1 + gm2), the pair over an ideal tail, gives "
                f"{2 * gm['xm1'] * gm['xm2'] / (gm['xm1'] + gm['xm2']):.5g} S)"),
        Element("R_i", 1 / (gm["xm4"] + gds["xm2"] + gds["xm4"]), "1 / (gm4 + gds2 + gds4), O1 is the diode of M4"),
        Element("C_i", probes.node["o1"], node("o1")),
        Element("gm_A", gm_a, "gm3 + gds1 + gds3, A is the diode of M3"),
        Element("C_A", probes.node["a"] - cc1, node("a") + " less C_C1"),
        Element("gm_S", gm["xm6"] * gm["xm8"] / (gm["xm7"] + gds["xm6"] + gds["xm7"]),
                "gm6 gm8 / (gm7 + gds6 + gds7), from O1 through M6 and the mirror M7, M8"),
        Element("R_S", 1 / load_gds, f"1 / ({load_names}), every device that drains into S"),
        Element("C_S", probes.node["s"] - bridge, node("s") + " less the pass device's C_gd"),
        Element("gm_P", gm[PASS], "gm of the pass device"),
        Element("R_L", 1 / (gds[PASS] + sink_gds),
                f"1 / (gds of the pass device{sink_names}), the load an ideal current sink"),
        Element("C_L", probes.node["vout"] - bridge - scdm, node("vout") + " less C_C2 and C_GD"),
        Element("R_F1", probes.resistance["R_F1"], "small-signal at the op, 1 MHz"),
        Element("R_F2", probes.resistance["R_F2"], "small-signal at the op, 1 MHz"),
        Element("C_C1", cc1, "CC1 from its gate to node A at 1 MHz"),
        Element("R_C1", probes.resistance["R_C1"], "small-signal at the op, 1 MHz"),
        Element("C_C2", scdm, "SCDM from its P side to VOUT at 1 MHz"),
        Element("R_C2", probes.resistance["R_C2"], "small-signal at the op, 1 MHz"),
        Element("C_GD", bridge, "the pass device's gate-drain coupling from S to VOUT at 1 MHz"),
        Element("C_X1", remainder(probes.node["x1"], (cc1, coupling(probes, "x1", layout.model_nets["s"], "C_X1")),
                                  "C_X1"),
                node("x1") + f" less its couplings to A and S, zero within {RESOLUTION:g} of the node"),
        Element("C_X2", remainder(probes.node["x2"], (scdm, coupling(probes, "x2", layout.model_nets["s"], "C_X2")),
                                  "C_X2"),
                node("x2") + f" less its couplings to VOUT and S, zero within {RESOLUTION:g} of the node"),
        Element("C_F", remainder(probes.node["fb"], [value for (name, net), value in probes.coupling.items()
                                                     if name == "fb" and net in ("vout", "vsense")], "C_F"),
                node("fb") + " less its coupling to VOUT"),
        Element("k_M", 0.0, "no mirror, O1 and A are each the diode of their own load device"),
        Element("gm_SA", gm["xm9"], "gm9, from node A into S"),
        Element("C_SA", coupling(probes, "a", layout.model_nets["s"], "C_SA"),
                "current into S held, per unit of s V_A, with A driven (M9's drain charge)"),
        Element("tau_Z", coupling(probes, "o1", layout.named_nets["d7"], "tau_Z") / gm["xm6"]
                + coupling(probes, "d7", layout.model_nets["s"], "tau_Z") / gm["xm8"],
                "drain charge over gm of M6 from O1 into D7 and of M8 from D7 into S, each with its drain held"),
        Element("tau_S", probes.node["d7"] / (gm["xm7"] + gds["xm6"] + gds["xm7"]),
                f"D7 node with all else held, over gm7 + gds6 + gds7 ({contributors(layout, 'd7')})"),
        Element("gm_T", gm["xma1"] * gm["xma3"] / adaptive,
                "gmA1 gmA3 / (gmA2 + gdsA1 + gdsA2), node S through MA1 and the diode MA2 into the tail MA3"),
        Element("d_i", probes.pair[0] / (probes.pair[0] - probes.pair[1]) - 0.5,
                "share of gm_i that A takes beyond one half, with the same probe, because the tail's own "
                "conductance unbalances the pair"),
        Element("d_T", (probes.tail - (push - pull) / 2) / (push + pull),
                f"set so that a tail current change pulls {probes.tail:.5g} A/A out of S at "
                f"{TAIL_FREQUENCY:g} Hz, as on a copy of both stages with S held at the op, where gm9 / gm_A "
                f"and gm_S R_i alone give {(push - pull) / 2:.5g} A/A"),
        Element("tau_T", probes.node["ad"] / adaptive, "AD node with all else held, over gmA2 + gdsA1 + gdsA2 "
                                                       f"({contributors(layout, 'ad')})"),
    )


def unused_gains(point, layout):
    """Devices with a gate on a model node whose gm no element of the model takes."""
    taken = {"xm1", "xm2", "xm3", "xm4", "xm6", "xm7", "xm8", "xm9", "xma1", "xma2", "xma3"}
    nets = set(layout.model_nets.values())
    found = []
    for device in layout.ea_devices:
        gate, drain = device.nets[1], device.nets[0]
        if gate in nets and device.card.name not in taken and gate != drain:
            found.append((device.label, label(layout, gate), label(layout, drain),
                          point.devices[device.card.name]["gm"]))
    return tuple(found)


@dataclasses.dataclass(frozen=True)
class Budget:
    branches: tuple     # (branch, A drawn from VDD) of the error amplifier, in table order
    load:     float
    divider:  float
    sink:     float     # A of the error amplifier's devices with a drain on VOUT
    pass_id:  float     # BSIM4 id of the pass device
    supply:   float     # A at the VDD source

    @property
    def delivered(self):
        """Current of the pass device into VOUT, by the elements that take it."""
        return self.load + self.divider + self.sink

    @property
    def drawn(self):
        """Supply current the branches account for."""
        return sum(amps for _, amps in self.branches) + self.delivered


def budget(point, layout):
    """Supply current by branch. A device draws from VDD when its source is on VDD.

    The pass device is counted by what VOUT takes, because its BSIM4 id reads
    about 0.1 % above that at 1 mA, which at 10 mA would swamp the quiescent
    current.
    """
    drawn = {name: 0.0 for name, _ in BRANCHES}
    sink = 0.0
    for device in layout.ea_devices:
        amps = abs(point.devices[device.card.name]["id"])
        if device.nets[2] == "vdd":
            drawn[device.role] += amps
        if device.nets[0] in ("vout", "vsense"):
            sink += amps
    return Budget(tuple(drawn.items()), point.load, point.divider, sink, abs(point.devices[PASS]["id"]), point.supply)


def stale_pass(netlist_ratio, design_ratio, design=render.DESIGN):
    if abs(netlist_ratio / design_ratio - 1) > PASS_TOLERANCE:
        return (f"the pass device of the netlist has W/L {netlist_ratio:.6g} and that of {shown(design)} "
                f"{design_ratio:.6g}, so the netlist is stale")
    return None


def capacitors(point, probes, layout, design=render.DESIGN):
    cc1 = layout.cells["cc1"][0]
    n1, a = layout.port(cc1, "g"), layout.port(cc1, "b")
    mirror = point.devices["xm3"]
    pass_device = point.devices[PASS]

    # equation (12) with mu_p Cox of M3's own square law and the pass W/L of the design file
    w_over_l_pass = bias.pass_ratio(design)
    problem = stale_pass(width_ratio(point, PASS), w_over_l_pass, design)
    if problem:
        raise KensizeError(problem)
    printed = moscap.vgb_cc1(2 * abs(mirror["id"]), abs(pass_device["id"]), probes.mirror.mu_cox,
                             width_ratio(point, "xm3"), w_over_l_pass)

    own = moscap.vgb_own_thresholds(point.vdd, 2 * abs(mirror["id"]), abs(pass_device["id"]), probes.mirror.vtp,
                                    probes.device.vtp, probes.mirror.mu_cox, probes.device.mu_cox,
                                    width_ratio(point, "xm3"), w_over_l_pass)
    scdm_op = 0.0
    for instance in layout.cells["scdm"]:
        p, n = point.devices[f"{instance.name}_p"]["cgg"], point.devices[f"{instance.name}_n"]["cgg"]
        scdm_op += p * n / (p + n)
    cc1_ac, scdm_ac, bridge = bridges(probes, layout)
    return Capacitors(
        vgb_cc1=point.v(n1) - point.v(a),
        vgb_printed=float(printed),
        vgb_own=float(own),
        cc1_op=sum(point.devices[instance.name]["cgg"] for instance in layout.cells["cc1"]),
        cc1_ac=cc1_ac,
        scdm_op=scdm_op,
        scdm_ac=scdm_ac,
        pass_cgd=bridge,
    )


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# ngspice goes on through the control block after a failed op, and the lines
# it prints last are about the vectors the op never made.
NO_CONVERGENCE = re.compile(r"doanalyses:.*|dc solution failed.*|.*timestep too small.*|.*gmin stepping failed.*",
                            re.IGNORECASE)


def run_op(deck, folder, cpu_seconds):
    try:
        return spice.run(deck, folder, cpu_seconds)
    except spice.SimulationError as error:
        try:
            log = (Path(folder) / spice.LOG).read_text(errors="replace")
        except OSError:
            raise error from None
        found = [line.strip() for line in log.splitlines() if NO_CONVERGENCE.fullmatch(line.strip())]
        if not found:
            raise
        found.sort(key=lambda line: ("trouble with node" not in line, not line.lower().startswith("doanalyses")))
        raise spice.SimulationError(f"ngspice run in {folder}: the operating point of the regulator did not "
                                    f"converge ({found[0]})") from None


def run_folder(runs, corner, load, vdd=None):
    supply = "" if vdd is None else f"_{vdd:g}V"
    return Path(runs) / f"{corner}{supply}_{load * 1e6:g}uA"


def measure(corner_name, load, netlist=NETLIST, runs=RUNS, design=render.DESIGN, cpu_seconds=spice.CPU_SECONDS,
            vdd=None):
    """The operating point, probes and loop elements of the regulator at one corner and load.

    A vdd given replaces the corner's supply, its process and temperature kept.
    """
    if not math.isfinite(load) or load < 0:
        raise KensizeError(f"the load must be a current of 0 A or more, not {load!r}")
    if vdd is not None and not (math.isfinite(vdd) and vdd > 0):
        raise KensizeError(f"the supply must be a voltage above 0 V, not {vdd!r}")
    corner = spice.corner(corner_name)
    if vdd is not None:
        corner = dataclasses.replace(corner, vdd=vdd)
    tables = render.load(design)
    if "scdm" not in tables:
        raise KensizeError(f"{shown(design)} has no [scdm] table, so the n-well of X is unknown")
    well_area = render.junction_area(tables["scdm"])
    layout = topology(netlist)
    folder = run_folder(runs, corner.name, load, vdd)

    result = run_op(op_deck(corner, load, layout, netlist, well_area=well_area), folder / "op", cpu_seconds)
    point = collect_op(result, corner, load, layout)
    result = spice.run(probe_deck(corner, point, layout, netlist, well_area), folder / "probes", cpu_seconds)
    probes = collect_probes(result, point, layout)

    found = elements(point, probes, layout)
    loop.check_values({element.name: element.value for element in found}, "the loop elements")
    return Report(point, probes, capacitors(point, probes, layout, design), found, unused_gains(point, layout),
                  layout, Path(netlist))


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

UNITS  = {"g": "S", "R": "ohm", "C": "F", "k": "", "t": "s", "d": ""}
SCALES = ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def engineering(value, unit):
    for scale, prefix in SCALES:
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def scaled(name, value):
    return engineering(value, UNITS[name[0]])


def table(report):
    point, caps, layout = report.point, report.capacitors, report.layout
    nets = layout.model_nets
    lines = [f"Operating point at {point.corner}, VDD {point.vdd:g} V, load {engineering(point.load, 'A')}, "
             f"netlist {shown(report.netlist)}", "", "Node      V (V)"]
    for name, net in (("VDD", "vdd"), ("VOUT", "vout"), ("S", nets["s"]), ("A", nets["a"]), ("O1", nets["o1"]),
                      ("D7", layout.net(EA_NODES["d7"], layout.ea)), ("T", layout.net(EA_NODES["t"], layout.ea)),
                      ("FB", layout.port(layout.ea, "fb")), ("RST", layout.port(layout.cells["scdm"][0], "rst")),
                      (f"X {layout.cells['scdm'][0].name.upper()}", layout.x)):
        lines.append(f"{name:<9} {point.v(net):.5f}")

    # drain currents by branch
    lines += ["", "Drain currents at the op. A device draws from VDD when its source is on VDD.", "",
              f"{'Branch':<15} {'Device':<7} {'Id (uA)':>10} {'|V_DS| (V)':>10}"]
    for name, _ in BRANCHES:
        first = name
        for device in (device for device in layout.ea_devices if device.role == name):
            drain, source = device.nets[0], device.nets[2]
            lines.append(f"{first:<15} {device.label:<7} {abs(point.devices[device.card.name]['id']) * 1e6:>10.4g} "
                         f"{abs(point.v(drain) - point.v(source)):>10.4f}")
            first = ""
    lines.append(f"{'pass device':<15} {'P':<7} {abs(point.devices[PASS]['id']) * 1e6:>10.4g} "
                 f"{abs(point.v('vout') - point.v('vdd')):>10.4f}")

    drawn = budget(point, layout)
    lines += ["", "The supply current is read at the VDD source and set against the branches.", "",
              f"{'Supply current':<32} {'uA':>10}"]
    for name, amps in drawn.branches:
        lines.append(f"{'  ' + name + ', from VDD':<32} {amps * 1e6:>10.4f}")
    lines += [f"{'  pass device, into VOUT':<32} {drawn.delivered * 1e6:>10.4f}",
              f"{'    load':<32} {drawn.load * 1e6:>10.4f}",
              f"{'    divider':<32} {drawn.divider * 1e6:>10.4f}",
              f"{'    output sink':<32} {drawn.sink * 1e6:>10.4f}",
              f"{'sum of branches':<32} {drawn.drawn * 1e6:>10.4f}",
              f"{'at the VDD source':<32} {drawn.supply * 1e6:>10.4f}",
              f"{'quiescent, less the load':<32} {(drawn.supply - point.load) * 1e6:>10.4f}",
              f"The pass device's BSIM4 id is {drawn.pass_id * 1e6:.4f} uA, "
              f"{(drawn.pass_id - drawn.delivered) * 1e6:+.4f} uA off its current into VOUT."]

    # device table
    lines += ["", "Device quantities are ngspice's BSIM4 values, whose cgg, cgs, cgd and cdb are the",
              "intrinsic ones, without overlap or junction parts.", "",
              f"{'Device':<7} {'role':<23} {'Id (uA)':>9} {'gm (uS)':>9} {'gds (uS)':>9} {'gm/Id':>6} "
              f"{'cgg (fF)':>9} {'cgs (fF)':>9} {'cgd (fF)':>9} {'cdb (fF)':>9}"]
    for key in (*dict(DEVICES), PASS):
        device = layout.devices[key]
        q = point.devices[key]
        lines.append(f"{device.label:<7} {device.role:<23} {abs(q['id']) * 1e6:>9.4g} {q['gm'] * 1e6:>9.4g} "
                     f"{q['gds'] * 1e6:>9.4g} {q['gm'] / abs(q['id']):>6.3g} {q['cgg'] * 1e15:>9.4g} "
                     f"{q['cgs'] * 1e15:>9.4g} {q['cgd'] * 1e15:>9.3g} {q['cdb'] * 1e15:>9.4g}")

    # CC1 and SCDM
    lines += ["", f"{'Capacitor':<10} {'sum of cgg (pF)':>16} {'1 MHz (pF)':>11}",
              f"{'CC1':<10} {caps.cc1_op * 1e12:>16.4g} {caps.cc1_ac * 1e12:>11.4g}",
              f"{'SCDM':<10} {caps.scdm_op * 1e12:>16.4g} {caps.scdm_ac * 1e12:>11.4g}",
              f"{'P, C_gd':<10} {'':>16} {caps.pass_cgd * 1e12:>11.4g}",
              "", f"CC1 gate to well at the op        {caps.vgb_cc1:+.4f} V",
              f"equation (12)                     {caps.vgb_printed:+.4f} V",
              f"equation (12), own |V_Tp|, mu Cox {caps.vgb_own:+.4f} V",
              f"Square laws: M3 |V_Tp| {report.probes.mirror.vtp:.4g} V, mu_p Cox "
              f"{report.probes.mirror.mu_cox * 1e6:.4g} uA/V2; pass device |V_Tp| {report.probes.device.vtp:.4g} V, "
              f"mu_p Cox {report.probes.device.mu_cox * 1e6:.4g} uA/V2."]

    # loop elements
    lines += ["", f"{'Element':<8} {'value':<11} formed as"]
    for element in report.elements:
        lines.append(f"{element.name:<8} {scaled(element.name, element.value):<11} {element.formed}")
    for name, gate, drain, gm in report.unused:
        lines.append(f"Not in the model: {name} from {gate} to {drain}, gm {engineering(gm, 'S')}.")
    return "\n".join(lines) + "\n"


GROUPS = (
    ("First stage", ("gm_i", "d_i", "R_i", "C_i")),
    ("Diode of node A", ("gm_A", "C_A", "k_M")),
    ("Second stage", ("gm_S", "tau_S", "tau_Z", "gm_SA", "C_SA", "R_S", "C_S")),
    ("Adaptive tail", ("gm_T", "tau_T", "d_T")),
    ("Pass device and output", ("gm_P", "R_L", "C_L", "C_GD")),
    ("Inner nodes of the compensation branches", ("C_X1", "C_X2")),
    ("Divider", ("R_F1", "R_F2", "C_F")),
    ("Compensation", ("C_C1", "R_C1", "C_C2", "R_C2")),
)


def comment(text, indent="# "):
    return textwrap.wrap(text, 78, initial_indent=indent, subsequent_indent="#   ")


def element_file(report, path):
    point = report.point
    rule = "# " + "=" * 76
    lines = [
        rule,
        f"# {Path(path).name}  Loop elements of the {point.corner} operating point at "
        f"{engineering(point.load, 'A')}",
        rule,
        "",
        *comment(f"Written by kensize oppoint from {shown(report.netlist)} at {point.corner} ({point.vdd:g} V), "
                 f"load {engineering(point.load, 'A')}, VOUT {point.v('vout'):.4f} V, in SI units. Gains and "
                 f"conductances are ngspice's BSIM4 values at the op. Each node capacitance is the imaginary "
                 f"part at {FREQUENCY / 1e6:g} MHz of copies of every element on the node, driven with every "
                 f"other net held at its op voltage, so it holds the overlap and junction parts. Each resistor "
                 f"is a copy driven at one end."),
    ]
    if report.unused:
        lines += ["#", "# Gains the model has no place for:"]
        for label, gate, drain, gm in report.unused:
            lines.append(f"#   {label}, {gate} to {drain}, gm {gm:.5g} S")
    by_name = {element.name: element for element in report.elements}
    for title, names in GROUPS:
        lines += ["", f"# {title}"]
        for element in (by_name[name] for name in names):
            lines += comment(f"{element.name} = {element.formed}")
        for element in (by_name[name] for name in names):
            lines.append(f"{element.name:<5} = {element.value:.6g}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def current(text):
    """A load current such as 1m, 10u, 0 or 1e-3, with an optional trailing A."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)\s*[aA]?\s*", str(text))
    if not match:
        raise KensizeError(f"the load {text!r} is not a current (for example 10u, 1m or 0)")
    return float(match[1]) * SI_PREFIXES[match[2]]


def supply(text):
    """A supply voltage such as 1.388 or 1.388V."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*[vV]?\s*", str(text))
    if not match or not float(match[1]) > 0:
        raise KensizeError(f"the supply {text!r} is not a voltage above 0 V (for example 1.388)")
    return float(match[1])


def command(arguments):
    report = measure(arguments.corner, current(arguments.load), arguments.netlist, arguments.runs,
                     arguments.design, vdd=None if arguments.vdd is None else supply(arguments.vdd))
    print(table(report), end="")
    if arguments.out is not None:
        write_output(arguments.out, element_file(report, arguments.out))
    return 0


def add_command(commands):
    parser = commands.add_parser("oppoint", help="operating point of the regulator and its loop elements",
                                 description="Runs the regulator's operating point in ngspice at one corner "
                                             "and load, prints the devices, CC1 and the SCDM, and maps them "
                                             "to the loop elements of the circuit model.")
    parser.add_argument("--corner", required=True, help="corner of the specification, for example tt")
    parser.add_argument("--load", required=True, help="load current, for example 10u, 1m or 10m")
    parser.add_argument("--vdd", default=None, metavar="V",
                        help="supply in volts in place of the corner's, for example 1.388")
    parser.add_argument("--netlist", type=Path, default=NETLIST, metavar="DIR",
                        help="folder of the regulator netlists, ldo.spice and its cells (default netlist)")
    parser.add_argument("--design", type=Path, default=render.DESIGN, help="design file (default design/ldo.toml)")
    parser.add_argument("--out", type=Path, default=None, metavar="FILE",
                        help="TOML file of loop elements for kensize loop")
    parser.add_argument("--runs", type=Path, default=RUNS, metavar="DIR", help="folder of the run folders")
    parser.set_defaults(handler=command)
