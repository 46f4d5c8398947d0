# ============================================================================
# bias.py  CC1 bias points from ngspice operating points
# ============================================================================

import dataclasses
from pathlib import Path

import numpy as np

from kensize import KensizeError, moscap, render, spice

# Mirror diode Mi4; the pass device P is sized in design/ldo.toml
MIRROR_W       = 20.0
MIRROR_L       = 1.0
MIRROR_CURRENT = 5e-6      # A, I_tail / 2
NO_LOAD        = 5e-6      # A, the divider current
FULL_LOAD      = 10e-3     # A
VOUT           = 1.2

# The pass gate is set by a VCVS that holds the drain at VOUT, and the
# drain must land within DRAIN_TOLERANCE of it.
LOOP_GAIN       = 1e4
DRAIN_TOLERANCE = 1e-3     # V
SWEEP_STEP      = 0.002    # V of V_SG
SWEEP_SPAN      = 1.8      # V of V_SG
LEAKAGE         = 1e-12    # A

PASS_NETLIST = spice.ROOT / "netlist" / "pass_array.spice"
RUNS         = spice.ROOT / "build" / "cv" / "bias"
RAW          = "bias.raw"

VALUES = ("vsg_mirror", "vsg_no_load", "vsg_full_load", "vd_no_load", "vd_full_load")


def pass_device(design=render.DESIGN):
    """Width and length of the pass device in um."""
    sizes = render.load(design)["pass_array"]
    return sizes.fingers * sizes.rows * sizes.finger_w, sizes.finger_l


def pass_ratio(design=render.DESIGN):
    width, length = pass_device(design)
    return width / length


@dataclasses.dataclass(frozen=True)
class BiasPoint:
    """V_SG of Mi4 and of the pass device at one corner, with their square laws."""

    corner:        str
    vdd:           float
    vsg_mirror:    float
    vsg_no_load:   float
    vsg_full_load: float
    mirror:        moscap.SquareLaw
    device:        moscap.SquareLaw

    @property
    def node_a(self):
        return self.vdd - self.vsg_mirror

    @property
    def vgb_no_load(self):
        """V(S) - V(A) of CC1 at no load (V)."""
        return self.vsg_mirror - self.vsg_no_load

    @property
    def vgb_full_load(self):
        return self.vsg_mirror - self.vsg_full_load

    @property
    def span(self):
        """The Vgb of CC1 between full load and no load, low end first."""
        return self.vgb_full_load, self.vgb_no_load


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(corner, netlist=PASS_NETLIST):
    """Operating points of Mi4 and P, then the I-V sweeps of both."""
    mirror = f"sky130_fd_pr__pfet_01v8 w={MIRROR_W:g} l={MIRROR_L:g}"
    lines = [
        f"CC1 bias at {corner.name}",
        spice.model_header(corner).rstrip(),
        f".include {Path(netlist).resolve()}",
        f"Vdd   vdd   0 dc {corner.vdd:g}",
        f"Vout  out   0 dc {VOUT:g}",
        f"Vstart start 0 dc {corner.vdd - 0.8:g}",
        "",
        "* mirror diode",
        f"XMA   a a vdd vdd {mirror}",
        f"Itail a 0 dc {MIRROR_CURRENT:g}",
        "",
        "* pass device with its drain held at VOUT",
        "XPN   drain_n gate_n vdd 0 pass_array",
        f"Ino   drain_n 0 dc {NO_LOAD:g}",
        f"Egn   gate_n start drain_n out {LOOP_GAIN:g}",
        "XPF   drain_f gate_f vdd 0 pass_array",
        f"Ifull drain_f 0 dc {FULL_LOAD:g}",
        f"Egf   gate_f start drain_f out {LOOP_GAIN:g}",
        "",
        "* I-V sweeps, mirror as a diode and pass device at VOUT",
        "Vsweep sweep 0 dc 0",
        "Vmirror sweep sweep_m dc 0",
        f"XMS   sweep_m sweep_m vdd vdd {mirror}",
        "XPS   drain_s sweep vdd 0 pass_array",
        "Vdrain out drain_s dc 0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let vsg_mirror = v(vdd) - v(a)",
        "let vsg_no_load = v(vdd) - v(gate_n)",
        "let vsg_full_load = v(vdd) - v(gate_f)",
        "let vd_no_load = v(drain_n)",
        "let vd_full_load = v(drain_f)",
        *(f'echo "{name} = $&{name}"' for name in VALUES),
        f"dc Vsweep {corner.vdd:g} {corner.vdd - SWEEP_SPAN:g} {-SWEEP_STEP:g}",
        f"write {RAW} v(vdd) v(sweep) i(vmirror) i(vdrain)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def sweeps(result):
    """V_SG rising, with the mirror and pass currents in A."""
    vectors = result.vectors(RAW)
    missing = [name for name in ("v(vdd)", "v(sweep)", "i(vmirror)", "i(vdrain)") if name not in vectors]
    if missing:
        raise spice.SimulationError(f"{result.folder}/{RAW} has no vector {', '.join(missing)}")
    vsg = np.real(vectors["v(vdd)"] - vectors["v(sweep)"])

    # Both ammeters point against the device current
    mirror = -np.real(vectors["i(vmirror)"])
    device = -np.real(vectors["i(vdrain)"])
    order = np.argsort(vsg)
    return vsg[order], mirror[order], device[order]


def collect(result, corner):
    """The BiasPoint of one run."""
    missing = [name for name in VALUES if name not in result.values]
    if missing:
        raise spice.SimulationError(f"{result.folder}: the deck printed no {', '.join(missing)}")
    values = result.values
    for name in ("vd_no_load", "vd_full_load"):
        if abs(values[name] - VOUT) > DRAIN_TOLERANCE:
            raise spice.SimulationError(f"{result.folder}: {name} = {values[name]:.4f} V, more than "
                                        f"{DRAIN_TOLERANCE * 1e3:g} mV from {VOUT:g} V, so the gate loop did not settle")

    vsg, mirror, device = sweeps(result)

    # Leakage near V_SG = 0 can read a few fA below zero
    mirror = np.where(np.abs(mirror) < LEAKAGE, 0.0, mirror)
    device = np.where(np.abs(device) < LEAKAGE, 0.0, device)
    try:
        mirror_law = moscap.square_law(vsg, mirror, MIRROR_W / MIRROR_L)
        device_law = moscap.square_law(vsg, device, pass_ratio())
    except KensizeError as error:
        raise spice.SimulationError(f"{result.folder}: {error}") from None
    return BiasPoint(corner.name, corner.vdd, values["vsg_mirror"], values["vsg_no_load"],
                     values["vsg_full_load"], mirror_law, device_law)


def operating_points(corners, runs=RUNS, workers=None, netlist=PASS_NETLIST):
    """{corner: BiasPoint} over the named corners."""
    known = [spice.corner(name) for name in corners]
    jobs = [(deck(corner, netlist), Path(runs) / corner.name) for corner in known]
    results = spice.run_many(jobs, workers)
    return {corner.name: collect(result, corner) for result, corner in zip(results, known)}


# ----------------------------------------------------------------------------
# Equation (12)
# ----------------------------------------------------------------------------

def printed(point):
    """Vgb at no load and full load by equation (12), with mu_p Cox of Mi4."""
    loads = np.array([NO_LOAD, FULL_LOAD])
    vgb = moscap.vgb_cc1(2 * MIRROR_CURRENT, loads, point.mirror.mu_cox, MIRROR_W / MIRROR_L, pass_ratio())
    return float(vgb[0]), float(vgb[1])


def own_thresholds(point):
    """Vgb at no load and full load with each device's own |V_Tp| and mu_p Cox."""
    loads = np.array([NO_LOAD, FULL_LOAD])
    vgb = moscap.vgb_own_thresholds(point.vdd, 2 * MIRROR_CURRENT, loads, point.mirror.vtp, point.device.vtp,
                                    point.mirror.mu_cox, point.device.mu_cox, MIRROR_W / MIRROR_L,
                                    pass_ratio())
    return float(vgb[0]), float(vgb[1])
