# ============================================================================
# test_fast_path.py  Standing current and mirror gain of the fast-path attempt
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from kensize import spice

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "doc" / "attempts" / "fast_fvf.patch"

# hand figures of doc/design.md, section 14: a bias unit (a 2/4 nfet on bn)
# carries 0.42 uA at tt, MIB holds 40 units and MP2 ten copies of MP1
UNIT_A     = 0.42e-6
SINK_UNITS = 40
GAIN       = 10


def patched_netlists(folder):
    netlist = folder / "netlist"
    shutil.copytree(ROOT / "netlist", netlist)
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return netlist


def device(name, kind):
    return f"@m.xdut.xea.{name}.msky130_fd_pr__{kind}[id]"


def operating_point(folder, netlist):
    cells = "\n".join(f".include {path}" for path in sorted(netlist.glob("*.spice")))
    convergence = (ROOT / "benches" / "convergence.spice").read_text()
    probes = {
        "unit_a":   device("xmb1", "nfet_01v8"),
        "sink_a":   device("xmib", "nfet_01v8"),
        "control_a": device("xmc", "pfet_01v8"),
        "diode_a":  device("xmp1", "pfet_01v8"),
        "copy_a":   device("xmp2", "pfet_01v8"),
    }
    saves = " ".join(probes.values())
    prints = "\n".join(f'let {name} = abs({probe})\necho "{name} = $&{name}"'
                       for name, probe in probes.items())
    deck = f"""fast path at tt, 1.8 V and 100 uA
{spice.model_header(spice.corner("tt"))}
{cells}
Xdut vdd 0 vref vout vout ldo
Vdd  vdd  0 dc 1.8
Vref vref 0 dc 0.9
Iload vout 0 dc 100u
{convergence}
.nodeset v(vout)=1.2 v(xdut.fb)=0.9
.control
set num_threads = 1
save all {saves}
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
{prints}
.endc
.end
"""
    return spice.run(deck, folder / "op").values


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fast_path")
    return operating_point(folder, patched_netlists(folder))


def test_fast_path_regulates_at_the_point(figures):
    assert abs(figures["vout_v"] - 1.2) < 0.02


def test_fast_path_standing_current_matches_hand(figures):
    hand = SINK_UNITS * UNIT_A
    assert figures["sink_a"] == pytest.approx(hand, rel=0.15)
    assert figures["sink_a"] / figures["unit_a"] == pytest.approx(SINK_UNITS, rel=0.1)


def test_fast_path_mirror_gain_matches_hand(figures):
    assert figures["copy_a"] / figures["diode_a"] == pytest.approx(GAIN, rel=0.15)


def test_fast_path_control_current_matches_hand(figures):
    # node S balances the copy against the sink, so MC carries I_B / k
    hand = SINK_UNITS * UNIT_A / GAIN
    assert figures["control_a"] == pytest.approx(hand, rel=0.25)
    assert figures["diode_a"] == pytest.approx(figures["control_a"], rel=0.05)


def test_patch_that_does_not_apply_fails(tmp_path):
    shutil.copytree(ROOT / "netlist", tmp_path / "netlist")
    ea = tmp_path / "netlist" / "ea.spice"
    ea.write_text(ea.read_text().replace("XM9 S A VDD", "XM9 S A2 VDD"))
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
