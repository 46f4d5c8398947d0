# ============================================================================
# test_scdm_corner.py  Hand high-pass corner of the SCDM against its bench
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from kensize import spice

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "scdm_ac.spice"

NFET  = "sky130_fd_pr__nfet_01v8"
PFET  = "sky130_fd_pr__pfet_01v8"
DIODE = "d.xwell.dsky130_fd_pr__model__parasitic__diode_pd2nw"


def well_lines():
    """The well diode and its parameters, as the bench draws them."""
    lines = [line for line in BENCH.read_text().splitlines()
             if line.startswith(".param") or line.startswith("Xwell ")]
    assert len(lines) == 4, "the bench should hold three well parameters and one well diode"
    return lines


def bench_deck(corner):
    """The bench itself on the schematic netlists."""
    netlists = [f".include {ROOT / 'netlist' / name}" for name in ("scdm.spice", "scdm_joined.spice")]
    title, body = BENCH.read_text().split("\n", 1)
    return "\n".join([title, spice.model_header(corner).rstrip(), *netlists, body])


def hand_deck(corner):
    """Operating point of X at node S = 0.3 V, where the corner is highest."""
    device = "@m.xdut.{}.m{}[{}]"
    probes = {
        "g_hold":      device.format("xm3", NFET, "gds"),
        "g_reset":     device.format("xm4", NFET, "gds"),
        "g_hold_bd":   device.format("xm3", NFET, "gbd"),
        "g_reset_bd":  device.format("xm4", NFET, "gbd"),
        "g_well":      f"@{DIODE}[gd]",
        "c_node_s":    device.format("xm1", PFET, "cgg"),
        "c_vout":      device.format("xm2", PFET, "cgg"),
        "c_hold":      device.format("xm3", NFET, "cdd"),
        "c_reset":     device.format("xm4", NFET, "cdd"),
        "c_well":      f"@{DIODE}[cd]",
    }
    lines = [
        "scdm corner by hand",
        spice.model_header(corner).rstrip(),
        f".include {ROOT / 'netlist' / 'scdm.spice'}",
        "Xdut p n 0 0 scdm",
        *well_lines(),
        "Vp p 0 dc 0.3",
        "Vn n 0 dc 1.2",
        ".option gmin = 1e-15",
        ".control",
        "set num_threads = 1",
        "op",
        *(f"let {name} = {probe}" for name, probe in probes.items()),
        *(f'echo "{name} = $&{name}"' for name in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hand_corner(values):
    conductance = sum(values[name] for name in ("g_hold", "g_reset", "g_hold_bd", "g_reset_bd", "g_well"))
    capacitance = sum(values[name] for name in ("c_node_s", "c_vout", "c_hold", "c_reset", "c_well"))
    return conductance / (2 * math.pi * capacitance)


# ----------------------------------------------------------------------------
# Hand against bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ff_hot"])
def test_hand_corner_matches_the_bench(name, tmp_path):
    corner = spice.corner(name)
    hand = spice.run(hand_deck(corner), tmp_path / "hand").values
    bench = spice.run(bench_deck(corner), tmp_path / "bench").values

    # The cut-off nfets set the corner at tt and the well diode at ff_hot.
    nfets = hand["g_hold"] + hand["g_reset"] + hand["g_hold_bd"] + hand["g_reset_bd"]
    if name == "tt":
        assert nfets > 3 * hand["g_well"]
    else:
        assert hand["g_well"] > 3 * nfets

    assert hand_corner(hand) == pytest.approx(bench["fc_hz"], rel=0.03)


def test_hand_corner_misses_without_the_well_diode(tmp_path):
    """A hand value that drops the well diode is far from the bench at ff_hot."""
    corner = spice.corner("ff_hot")
    hand = spice.run(hand_deck(corner), tmp_path / "hand").values
    bench = spice.run(bench_deck(corner), tmp_path / "bench").values
    hand["g_well"] = 0.0
    assert hand_corner(hand) < 0.2 * bench["fc_hz"]


def test_bench_without_well_diode_is_refused(tmp_path, monkeypatch):
    text = BENCH.read_text()
    changed = tmp_path / "scdm_ac.spice"
    changed.write_text(re.sub(r"^Xwell .*\n", "", text, flags=re.M))
    monkeypatch.setattr(__import__(__name__), "BENCH", changed)
    with pytest.raises(AssertionError, match="well diode"):
        well_lines()
