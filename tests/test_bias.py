# ============================================================================
# test_bias.py  Tests of the CC1 bias points
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from kensize import KensizeError, bias, moscap, spice

PASS_RATIO = bias.pass_ratio()


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """The bias point at tt and its run, from ngspice."""
    runs = tmp_path_factory.mktemp("bias")
    point = bias.operating_points(["tt"], runs, workers=1)["tt"]
    result = spice.Result(runs / "tt", {bias.RAW: spice.read_raw(runs / "tt" / bias.RAW)}, {})
    return point, result


def values(**changes):
    found = dict(vsg_mirror=1.06, vsg_no_load=0.66, vsg_full_load=1.15, vd_no_load=1.2, vd_full_load=1.2)
    found.update(changes)
    return found


def fake_result(found, mirror_sign=1.0, drop=()):
    """A run whose sweeps follow square laws of |V_Tp| 1.0 V (Mi4) and 0.9 V (P)."""
    vdd = 1.8
    vsg = np.linspace(0.0, 1.8, 901)

    def device(vtp, mu_cox, ratio):
        over = np.clip(vsg - vtp, 0.0, None)
        root = np.sqrt(mu_cox * ratio / 2) * np.where(over < 0.3, over, 0.3 + 0.5 * (over - 0.3))
        return root ** 2

    vectors = {
        "v(vdd)": np.full(vsg.size, vdd),
        "v(sweep)": vdd - vsg,
        "i(vmirror)": -mirror_sign * device(1.0, 64e-6, bias.MIRROR_W / bias.MIRROR_L),
        "i(vdrain)": -device(0.9, 50e-6, PASS_RATIO),
    }
    for name in drop:
        vectors.pop(name)
    return spice.Result(Path("nokit_bias"), {bias.RAW: [vectors]}, found)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_holds_both_devices_at_their_currents():
    deck = bias.deck(spice.corner("ss_cold"))
    lines = deck.splitlines()
    assert lines[0] == "CC1 bias at ss_cold"
    assert "XMA   a a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1" in lines
    assert "Itail a 0 dc 5e-06" in lines
    assert "Ino   drain_n 0 dc 5e-06" in lines
    assert "Ifull drain_f 0 dc 0.01" in lines
    assert "Egn   gate_n start drain_n out 10000" in lines
    assert "Vdd   vdd   0 dc 1.6" in lines
    assert "dc Vsweep 1.6 -0.2 -0.002" in lines
    assert f".include {(spice.ROOT / 'netlist' / 'pass_array.spice').resolve()}" in lines
    assert "set num_threads=1" in lines


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def test_point_from_a_run():
    point = bias.collect(fake_result(values()), spice.corner("tt"))
    assert point.node_a == pytest.approx(1.8 - 1.06)
    assert point.vgb_no_load == pytest.approx(1.06 - 0.66)
    assert point.vgb_full_load == pytest.approx(1.06 - 1.15)
    assert point.span == pytest.approx((-0.09, 0.40))
    assert point.mirror.vtp == pytest.approx(1.0, abs=1e-9)
    assert point.device.vtp == pytest.approx(0.9, abs=1e-9)
    assert point.mirror.mu_cox == pytest.approx(64e-6, rel=1e-9)
    assert point.device.mu_cox == pytest.approx(50e-6, rel=1e-9)


@pytest.mark.parametrize("name", ["vd_no_load", "vd_full_load"])
@pytest.mark.parametrize("offset, passes", [(0.999e-3, True), (1.001e-3, False), (-0.999e-3, True),
                                            (-1.001e-3, False)])
def test_drain_tolerance_limit(name, offset, passes):
    found = values(**{name: bias.VOUT + offset})
    if passes:
        bias.collect(fake_result(found), spice.corner("tt"))
    else:
        with pytest.raises(spice.SimulationError, match=f"{name} = .* did not settle"):
            bias.collect(fake_result(found), spice.corner("tt"))


def test_missing_value_fails():
    found = values()
    del found["vsg_full_load"]
    with pytest.raises(spice.SimulationError, match="printed no vsg_full_load"):
        bias.collect(fake_result(found), spice.corner("tt"))


def test_missing_vector_fails():
    with pytest.raises(spice.SimulationError, match="no vector i\\(vmirror\\)"):
        bias.collect(fake_result(values(), drop=["i(vmirror)"]), spice.corner("tt"))


def test_current_of_the_wrong_sense_fails():
    with pytest.raises(spice.SimulationError, match="current must not be negative"):
        bias.collect(fake_result(values(), mirror_sign=-1.0), spice.corner("tt"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KensizeError, match="unknown corner 'nokit_corner'"):
        bias.operating_points(["nokit_corner"], tmp_path)


# ----------------------------------------------------------------------------
# Equation (12)
# ----------------------------------------------------------------------------

def test_printed_against_hand_calculation():
    # 10 uA / (64 uA/V2 x 20) = 7.8125e-3, overdrive 88.39 mV. The pass
    # device is 4320 by 0.35 um, W/L = 12343:
    # 2 x 5 uA / (64 uA/V2 x 12343) = 1.2659e-5, overdrive 3.56 mV
    # 2 x 10 mA / (64 uA/V2 x 12343) = 0.025318, overdrive 159.12 mV
    assert PASS_RATIO == pytest.approx(12343, abs=1)
    point = bias.collect(fake_result(values()), spice.corner("tt"))
    no_load, full_load = bias.printed(point)
    assert no_load == pytest.approx(0.08839 - 0.00356, abs=2e-5)
    assert full_load == pytest.approx(0.08839 - 0.15912, abs=2e-5)


def test_own_thresholds_against_hand_calculation():
    # Mi4: 1.0 V + 88.39 mV. P at 50 uA/V2: 2 x 5 uA / (50 uA/V2 x 12343)
    # = 1.6204e-5, overdrive 4.03 mV, and 2 x 10 mA / (50 uA/V2 x 12343) =
    # 0.032407, overdrive 180.02 mV.
    point = bias.collect(fake_result(values()), spice.corner("tt"))
    no_load, full_load = bias.own_thresholds(point)
    assert no_load == pytest.approx(1.08839 - 0.9 - 0.00403, abs=2e-5)
    assert full_load == pytest.approx(1.08839 - 0.9 - 0.18002, abs=2e-5)


# ----------------------------------------------------------------------------
# Against a second simulation
# ----------------------------------------------------------------------------

def test_operating_points_agree_with_the_sweep(tt):
    # The I-V sweep of the same devices, read at the same currents, is a
    # second route to each V_SG.
    point, result = tt
    vsg, mirror, device = bias.sweeps(result)
    assert np.interp(np.log(bias.MIRROR_CURRENT), np.log(mirror[mirror > 0]), vsg[mirror > 0]) == \
        pytest.approx(point.vsg_mirror, abs=2e-3)
    for current, measured in ((bias.NO_LOAD, point.vsg_no_load), (bias.FULL_LOAD, point.vsg_full_load)):
        assert np.interp(np.log(current), np.log(device[device > 0]), vsg[device > 0]) == \
            pytest.approx(measured, abs=2e-3)


def test_cc1_sits_on_the_wall_above_the_minimum(tt):
    # Full load takes V(S) below V(A), and no load puts it well above
    point, _ = tt
    assert -0.2 < point.vgb_full_load < 0.0 < 0.2 < point.vgb_no_load < 0.6
    assert point.vgb_no_load - point.vgb_full_load == pytest.approx(point.vsg_full_load - point.vsg_no_load)


def test_pass_device_at_no_load_runs_below_its_threshold(tt):
    point, _ = tt
    assert point.vsg_no_load < point.device.vtp - 0.1
    assert point.vsg_full_load > point.device.vtp


def test_square_law_of_the_mirror_against_its_sweep(tt):
    point, result = tt
    vsg, mirror, _ = bias.sweeps(result)
    law = moscap.square_law(vsg, mirror, bias.MIRROR_W / bias.MIRROR_L)
    assert law == point.mirror
    assert 0.6 < law.vtp < 1.2
    assert 20e-6 < law.mu_cox < 200e-6
