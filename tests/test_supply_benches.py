# ============================================================================
# test_supply_benches.py  Line step, PSRR and load restart on the stand-in
# ============================================================================

import math
import re
import subprocess

import pytest

from test_regulator_benches import CONVERGENCE, PARAMETERS, ROOT, STANDIN, WELLS, lag_gain, printed, stopped


def simulate(tmp_path, bench, vdd=1.8, at=None, omit=(), **parameters):
    """Runs a bench on the stand-in with the run's own values after the deck, as signoff places them."""
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()
    assert CONVERGENCE in body and WELLS in body

    # The stand-in holds no SCDM unit and the deck no kit model, so the junctions are left out
    body = [f".include {ROOT / 'benches' / 'convergence.spice'}" if line == CONVERGENCE else line
            for line in body if line != WELLS]
    values = {name: value for name, value in {**PARAMETERS, **parameters}.items() if name not in omit}
    run = [f".param {name}={value}" for name, value in (at or {}).items()]
    deck = [title, f".param vdd={vdd}", *(f".param {name}={value}" for name, value in values.items()),
            f".include {STANDIN}", *body[:-1], *run, body[-1]]
    (tmp_path / "deck.spice").write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)


def measured(result):
    """The figures of a run that must pass, with ngspice's own spacing of meas lines."""
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}


# ----------------------------------------------------------------------------
# line_step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, deviation_mv", [(1.8, 4.0), (1.75, 4.0), (1.7, 5.0), (1.6, 7.0)])
def test_line_step_deviation_from_the_corner_supply(tmp_path, vdd, deviation_mv):
    # VOUT = 1.2 + 20 mV/V (VDD - 1.8): the farther end of 1.6 and 1.95 V from the corner's supply sets it
    figures = printed(simulate(tmp_path, "line_step.spice", vdd=vdd, ldo_slope=0.02))
    assert figures["vout_dc_v"] == pytest.approx(1.2 + 0.02 * (vdd - 1.8), abs=1e-6)
    assert figures["deviation_mv"] == pytest.approx(deviation_mv, abs=0.01)


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_line_step_guard_on_fb_at_dc(tmp_path, offset, passes):
    result = simulate(tmp_path, "line_step.spice", ldo_fb_offset=offset)
    if passes:
        assert printed(result)["deviation_mv"] == pytest.approx(0.0, abs=0.01)
    else:
        stopped(result, "at the corner's supply, not in regulation")


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_line_step_guard_on_fb_during_the_steps(tmp_path, offset, passes):
    # the offset holds above 1.9 V only, which the operating point at 1.8 V never sees
    result = simulate(tmp_path, "line_step.spice", ldo_fb_offset=offset, ldo_fb_above=1.9)
    if passes:
        assert printed(result)["deviation_mv"] == pytest.approx(0.0, abs=0.01)
    else:
        stopped(result, "during the steps")


# ----------------------------------------------------------------------------
# psrr
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope, psrr_db", [(0.01, 40.0), (0.0316228, 30.0)])
def test_psrr_of_a_flat_line_regulation(tmp_path, slope, psrr_db):
    # the stand-in's output moves by slope x VDD at every frequency, so PSRR = -20 log10(slope)
    figures = measured(simulate(tmp_path, "psrr.spice", ldo_slope=slope))
    assert figures["psrr_1mhz_db"] == pytest.approx(psrr_db, abs=0.01)
    assert figures["psrr_1mhz_db"] == pytest.approx(-20 * math.log10(slope), abs=1e-3)
    curve = [line.split() for line in (tmp_path / "psrr.csv").read_text().splitlines()]
    assert len(curve) == 8 * 20 + 1
    assert float(curve[0][0]) == pytest.approx(10)
    assert float(curve[-1][0]) == pytest.approx(1e9)
    assert all(float(point[1]) == pytest.approx(psrr_db, abs=0.01) for point in curve)


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_psrr_guard_on_fb(tmp_path, offset, passes):
    result = simulate(tmp_path, "psrr.spice", ldo_slope=0.01, ldo_fb_offset=offset)
    if passes:
        assert measured(result)["psrr_1mhz_db"] == pytest.approx(40.0, abs=0.01)
    else:
        stopped(result, "at the operating point, not in regulation")


# ----------------------------------------------------------------------------
# load_restart
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gap", ["1u", "10u"])
def test_load_restart_deviation(tmp_path, gap):
    """VOUT = 1.2 - 1 ohm L - 5 ohm (I - L), L the load I through a lag of 1 us rising and 2 us falling.

    The DC output at 0.1 mA is 1.1999 V. From no load the first 10 mA ramp
    leaves I - L = 10 mA x 0.9516 at its end, VOUT = 1.19 - 4 ohm x 9.516 mA
    = 1.15194 V, and the undershoot is 47.96 mV. The fall after 20 us at
    10 mA leaves L - I = 10 mA x 0.9754, VOUT = 1.2 + 39.02 mV, and the
    overshoot is 39.12 mV. After a gap of 1 us or more L has fallen to 6 mA
    or less, so the second rise is smaller than the first.
    """
    figures = printed(simulate(tmp_path, "load_restart.spice", at={"gap": gap}, ldo_rout=1, ldo_rfast=5,
                               ldo_tau_down=2e-6))
    assert figures["vout_01ma_v"] == pytest.approx(1.1999, abs=1e-6)
    assert figures["undershoot_mv"] == pytest.approx(9.9 + 40 * lag_gain(1), abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(40 * lag_gain(2) + 0.1, abs=0.01)


def test_load_restart_second_rise_after_a_short_gap(tmp_path):
    """With no lag on the fall, L follows I down, and the second rise starts from no load as the first.

    A falling lag of 1 ns against a rising one of 1 us: the overshoot is
    5 ohm x 10 mA x (1 ns / 100 ns) (1 - exp(-100)) = 0.5 mV less the 0.1 mV of
    the reference, and both rises give the same 47.96 mV.
    """
    figures = printed(simulate(tmp_path, "load_restart.spice", at={"gap": "0.1u"}, ldo_rout=1, ldo_rfast=5,
                               ldo_tau_down=1e-9))
    assert figures["undershoot_mv"] == pytest.approx(9.9 + 40 * lag_gain(1), abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(40 * lag_gain(1e-3) + 0.1, abs=0.02)


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_load_restart_guard_on_fb_at_dc(tmp_path, offset, passes):
    result = simulate(tmp_path, "load_restart.spice", ldo_fb_offset=offset)
    if passes:
        assert printed(result)["undershoot_mv"] == pytest.approx(0.0, abs=0.01)
    else:
        stopped(result, "at 0.1 mA, not in regulation")


@pytest.mark.parametrize("kick, passes", [(1.05, True), (1.06, False), (-0.99, True), (-1.0, False)])
def test_load_restart_guard_on_the_rails(tmp_path, kick, passes):
    """FB against the rails of 0 and 1.8 V, 0.1 V wide, during the sequence.

    At the end of the fall VOUT is 1.23902 V and L - I is 9.754 mA, so FB is
    0.929265 V - kick x 0.9754 V. It falls below -0.1 V past a kick of
    1.0552 and rises above 1.9 V past a kick of -0.9952. L has decayed by
    the last microsecond, so the check there stops none of these runs.
    """
    result = simulate(tmp_path, "load_restart.spice", ldo_rout=1, ldo_rfast=5, ldo_tau_down=2e-6, ldo_fb_kick=kick)
    if passes:
        assert printed(result)["overshoot_mv"] == pytest.approx(40 * lag_gain(2) + 0.1, abs=0.01)
    else:
        stopped(result, "leaves the rails")


@pytest.mark.parametrize("late, passes", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_load_restart_guard_on_fb_over_the_last_microsecond(tmp_path, late, passes):
    result = simulate(tmp_path, "load_restart.spice", ldo_fb_late=late)
    if passes:
        assert printed(result)["undershoot_mv"] == pytest.approx(0.0, abs=0.01)
    else:
        stopped(result, "over the last microsecond")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["line_step.spice", "psrr.spice", "load_restart.spice"])
def test_missing_parameter_stops(tmp_path, bench):
    result = simulate(tmp_path, bench, omit=("ldo_ron",))
    assert result.returncode != 0
    assert "Undefined parameter [ldo_ron]" in result.stdout + result.stderr
    with pytest.raises(AssertionError):
        printed(result)


def test_garbled_gap_stops(tmp_path):
    result = simulate(tmp_path, "load_restart.spice", at={"gap": "one"})
    assert result.returncode != 0
    with pytest.raises(AssertionError):
        printed(result)


@pytest.mark.parametrize("gap, passes", [("20u", True), ("20.1u", False), ("0.1u", True), ("0", False)])
def test_load_restart_gap_within_its_range(tmp_path, gap, passes):
    # a gap past 20 us would make the run as long as its value, and one of none would merge the edges
    result = simulate(tmp_path, "load_restart.spice", at={"gap": gap})
    if passes:
        printed(result)
    else:
        stopped(result, "outside 0.1 to 20 us")
