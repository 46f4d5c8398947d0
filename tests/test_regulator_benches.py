# ============================================================================
# test_regulator_benches.py  Regulator benches against a behavioural stand-in
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "ldo_standin.spice"
WINDOW_FAULT = ROOT / "tests" / "faults" / "load_step_overshoot_window.patch"
CONVERGENCE = ".include benches/convergence.spice"
WELLS       = ".include benches/scdm_wells.spice"

# A regulator with no line or load error, a 20 uA supply current and
# 15 ohm of pass device.
PARAMETERS = {
    "ldo_slope":     0,
    "ldo_rout":      0,
    "ldo_rfast":     0,
    "ldo_tau_up":    1e-6,
    "ldo_tau_down":  1e-6,
    "ldo_ron":       15,
    "ldo_iq":        20e-6,
    "ldo_iq_slope":  0,
    "ldo_dip":       0,
    "ldo_dip_vdd":   1.75,
    "ldo_dip_load":  4e-3,
    "ldo_fb_offset": 0,
    "ldo_fb_below":  10,
    "ldo_fb_above":  -10,
    "ldo_fb_kick":   0,
    "ldo_fb_late":   0,
    "ldo_start":     0,
    "ldo_ripple":    0,
    "ldo_bump":      0,
    "ldo_bump_from": 0,
    "ldo_bump_to":   0,
    "ldo_x_bias":    0,
    "ldo_x_offset":  0,
    "ldo_x_drift":   0,
    "ldo_release":   0,
    "ldo_rst_floor": 0,
}

EDGE_US  = 0.1
STEP_MA  = 9.9


def simulate(tmp_path, bench, vdd=1.8, omit=(), standin=STANDIN, deck_parameters=None, **parameters):
    """Runs a regulator bench on the stand-in, as signoff would on the regulator, and returns the result.

    deck_parameters are stated again after the deck, as signoff does, so they
    override the deck's own defaults (iload of the startup bench).
    """
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()
    assert CONVERGENCE in body and WELLS in body

    # The stand-in holds no SCDM unit and the deck no kit model, so the junctions are left out
    body = [f".include {ROOT / 'benches' / 'convergence.spice'}" if line == CONVERGENCE else line
            for line in body if line != WELLS]
    values = {name: value for name, value in {**PARAMETERS, **parameters}.items() if name not in omit}
    restated = [f".param {name}={value}" for name, value in (deck_parameters or {}).items()]
    deck = [title, f".param vdd={vdd}", *(f".param {name}={value}" for name, value in values.items()),
            f".include {standin}", *body]
    end = max(index for index, line in enumerate(deck) if line.strip().lower() == ".end")
    deck[end:end] = restated
    (tmp_path / "deck.spice").write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)


def printed(result):
    """The figures of a run that must pass."""
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def stopped(result, phrase):
    assert result.returncode != 0, result.stdout[-2000:]
    assert phrase in result.stdout


def lag_gain(tau_us):
    """What is left of a step's error after a 100 ns ramp into a first-order lag, as a share of the step."""
    return tau_us / EDGE_US * (1 - math.exp(-EDGE_US / tau_us))


def lag_settle_us(step_mv, tau_us, band_mv):
    """Time from the start of the ramp until the lag's error falls to band_mv."""
    return EDGE_US + tau_us * math.log(step_mv * lag_gain(tau_us) / band_mv)


# ----------------------------------------------------------------------------
# dc
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope, iq_slope, low, high, iq_ua", [
    (0.02, 40e-6, 1.176, 1.203, 26.0),
    (-0.02, -40e-6, 1.177, 1.204, 28.0),
])
def test_dc_extremes_over_supply_and_load(tmp_path, slope, iq_slope, low, high, iq_ua):
    """VOUT = 1.2 + a (VDD - 1.8) - 2 ohm I and IQ = 20 uA + b (VDD - 1.8).

    a = +20 mV/V: lowest 1.2 - 0.004 - 0.020 = 1.176 V (1.6 V, 10 mA),
    highest 1.2 + 0.003 = 1.203 V (1.95 V, no load).
    a = -20 mV/V: lowest 1.2 - 0.003 - 0.020 = 1.177 V (1.95 V, 10 mA),
    highest 1.2 + 0.004 = 1.204 V (1.6 V, no load).
    b = +40 uA/V gives 20 + 6 = 26 uA at 1.95 V, b = -40 uA/V 20 + 8 = 28 uA
    at 1.6 V. The supply also carries the load, so a current read at any
    load other than none would come out near 10 mA.
    """
    figures = printed(simulate(tmp_path, "dc.spice", ldo_slope=slope, ldo_rout=2, ldo_iq_slope=iq_slope))
    assert figures["vout_min_v"] == pytest.approx(low, abs=1e-5)
    assert figures["vout_max_v"] == pytest.approx(high, abs=1e-5)
    assert figures["iq_ua"] == pytest.approx(iq_ua, abs=1e-3)


def test_dc_point_just_inside_regulation(tmp_path):
    # 99 mV dip at 1.75 V and 4 mA only: lowest 1.2 - 0.099 = 1.101 V
    figures = printed(simulate(tmp_path, "dc.spice", ldo_dip=0.099))
    assert figures["vout_min_v"] == pytest.approx(1.101, abs=1e-5)
    assert figures["vout_max_v"] == pytest.approx(1.2, abs=1e-5)


def test_dc_point_just_off_regulation_stops(tmp_path):
    result = simulate(tmp_path, "dc.spice", ldo_dip=0.101)
    stopped(result, "error: VOUT is 1.099 V")
    assert "at 1.75 V and 0.004 A" in result.stdout


@pytest.mark.parametrize("dip_vdd, dip_load, vout_op", [(1.8, 100e-6, 1.15), (1.85, 100e-6, 1.2), (1.8, 2e-3, 1.2)])
def test_dc_operating_point_at_1v8_and_100ua(tmp_path, dip_vdd, dip_load, vout_op):
    # 50 mV dip at one grid point; only 1.8 V and 100 uA is the printed operating point
    figures = printed(simulate(tmp_path, "dc.spice", ldo_dip=0.05, ldo_dip_vdd=dip_vdd, ldo_dip_load=dip_load))
    assert figures["vout_op_v"] == pytest.approx(vout_op, abs=1e-5)
    assert figures["fb_op_v"] == pytest.approx(0.75 * vout_op, abs=1e-5)
    assert figures["vout_min_v"] == pytest.approx(1.15, abs=1e-5)


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_dc_guard_on_fb(tmp_path, offset, passes):
    result = simulate(tmp_path, "dc.spice", ldo_fb_offset=offset)
    if passes:
        assert printed(result)["vout_min_v"] == pytest.approx(1.2, abs=1e-5)
    else:
        stopped(result, "not in regulation")


# ----------------------------------------------------------------------------
# dropout
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.6, 1.95])
def test_dropout_at_10ma(tmp_path, vdd):
    """VOUT = min(1.2 - 2 ohm I, VDD - 15 ohm I) at 10 mA, and S = VDD / 2.

    The corner output is 1.18 V and the 1% point 0.99 x 1.18 = 1.1682 V,
    reached at VDD = 1.1682 + 0.15 = 1.3182 V, so the dropout is 150 mV and
    S there 0.6591 V. The rounded corner of the stand-in adds 5 uV and the
    bisection at most 0.6 V / 2^16 = 9.2 uV.
    """
    figures = printed(simulate(tmp_path, "dropout.spice", vdd=vdd, ldo_rout=2))
    assert figures["vout_corner_v"] == pytest.approx(1.18, abs=1e-5)
    assert figures["dropout_mv"] == pytest.approx(150.0, abs=0.02)
    assert figures["vs_dropout_v"] == pytest.approx(0.6591, abs=2e-5)


def test_dropout_just_below_the_1pct_point_at_1v2(tmp_path):
    # 1.25 ohm: VOUT at 1.2 V is 1.2 - 0.0125 = 1.1875 V, under 1.188 V, and the dropout 12.5 mV
    figures = printed(simulate(tmp_path, "dropout.spice", ldo_ron=1.25))
    assert figures["dropout_mv"] == pytest.approx(12.5, abs=0.02)


def test_dropout_above_the_1pct_point_at_1v2_stops(tmp_path):
    # 1.15 ohm: VOUT at 1.2 V is 1.2 - 0.0115 = 1.1885 V, still over 1.188 V
    stopped(simulate(tmp_path, "dropout.spice", ldo_ron=1.15), "not below the 1% point")


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_dropout_guard_on_fb_at_the_corner(tmp_path, offset, passes):
    result = simulate(tmp_path, "dropout.spice", ldo_fb_offset=offset)
    if passes:
        assert printed(result)["dropout_mv"] == pytest.approx(150.0, abs=0.02)
    else:
        stopped(result, "at the corner supply, not in regulation")


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_dropout_guard_on_fb_in_the_bisection(tmp_path, offset, passes):
    # The offset holds only between 1.25 and 1.4 V, so the corner and 1.2 V pass and the second halving (1.35 V) meets it.
    result = simulate(tmp_path, "dropout.spice", ldo_fb_offset=offset, ldo_fb_below=1.4, ldo_fb_above=1.25)
    if passes:
        assert printed(result)["dropout_mv"] == pytest.approx(150.0, abs=0.02)
    else:
        stopped(result, "away from 0.75 VOUT at a supply of 1.35 V")


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_dropout_guard_on_fb_at_the_lowest_supply(tmp_path, offset, passes):
    # The offset holds only below 1.25 V, so the operating point at 1.2 V is the only one that meets it.
    result = simulate(tmp_path, "dropout.spice", ldo_fb_offset=offset, ldo_fb_below=1.25)
    if passes:
        assert printed(result)["dropout_mv"] == pytest.approx(150.0, abs=0.02)
    else:
        stopped(result, "away from 0.75 VOUT at a supply of 1.2 V")


# ----------------------------------------------------------------------------
# load_step
# ----------------------------------------------------------------------------

STEP_CONTROL = re.compile(r"^option\s+trtol=1\s+chgtol=(\S+)\s*$", re.M)


def step_control(text):
    """chgtol of the option line of a deck, or None where the line is missing."""
    control = text.split(".control", 1)[-1]
    found = STEP_CONTROL.findall(control)
    return float(found[0]) if len(found) == 1 else None


@pytest.mark.parametrize("bench", ["load_step", "load_restart", "line_step"])
def test_transient_benches_keep_the_tight_step_control(bench):
    # With the defaults the undershoot moved by up to 21 mV with the maximum step
    chgtol = step_control((ROOT / "benches" / f"{bench}.spice").read_text())
    assert chgtol is not None and chgtol <= 1e-16


@pytest.mark.parametrize("text, expected", [
    (".control\noption trtol=1 chgtol=1e-16\n", 1e-16),
    (".control\noption trtol=1 chgtol=1e-15\n", 1e-15),
    (".control\n* option trtol=1 chgtol=1e-16\n", None),
    ("option trtol=1 chgtol=1e-16\n.control\n", None),
    (".control\n", None),
])
def test_step_control_reader(text, expected):
    assert step_control(text) == expected


def test_load_step_deviation_and_settling(tmp_path):
    """VOUT = 1.2 - 1 ohm L - 5 ohm (I - L), L the load current I through a lag.

    The lag is 1 us while the load rises and 2 us while it falls. A ramp of
    T0 = 100 ns into a lag of tau leaves an error of g = (tau / T0)
    (1 - exp(-T0 / tau)) of the step at its end, 0.9516 for 1 us and 0.9754
    for 2 us, and the error then decays as exp(-t / tau). With a 9.9 mA step
    the fast part is 4 ohm x 9.9 mA = 39.6 mV, so

    undershoot  9.9 + 39.6 x 0.9516             = 47.584 mV
    overshoot   39.6 x 0.9754                   = 38.626 mV
    settle up   0.1 + 1 us ln(39.6 x 0.9516 / 11.9)  = 1.253 us
    settle down 0.1 + 2 us ln(39.6 x 0.9754 / 12.0)  = 2.438 us

    where the bands are 1% of 1.19 V and of 1.1999 V. The bench reports the
    first time point after the last one outside its band, up to one 10 ns
    step late.
    """
    figures = printed(simulate(tmp_path, "load_step.spice", ldo_rout=1, ldo_rfast=5, ldo_tau_down=2e-6))
    assert figures["vout_10ma_v"] == pytest.approx(1.19, abs=1e-5)
    assert figures["vout_01ma_v"] == pytest.approx(1.1999, abs=1e-5)
    assert figures["undershoot_mv"] == pytest.approx(STEP_MA + 4 * STEP_MA * lag_gain(1), abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(4 * STEP_MA * lag_gain(2), abs=0.01)
    assert figures["undershoot_mv"] == pytest.approx(47.584, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(38.626, abs=0.01)
    settle_up = lag_settle_us(4 * STEP_MA, 1, 11.9)
    settle_down = lag_settle_us(4 * STEP_MA, 2, 11.999)
    assert figures["settle_up_us"] - settle_up == pytest.approx(0.005, abs=0.007)
    assert figures["settle_down_us"] - settle_down == pytest.approx(0.005, abs=0.007)


@pytest.mark.parametrize("tau_us, settles", [(16.5, True), (16.7, False)])
def test_load_step_settling_at_the_end_of_the_rise(tmp_path, tau_us, settles):
    # 16.5 us settles at 0.1 + 16.5 ln(39.6 x 0.9970 / 11.9) = 19.89 us, 16.7 us at 20.13 us, after 25 us
    result = simulate(tmp_path, "load_step.spice", ldo_rout=1, ldo_rfast=5, ldo_tau_up=tau_us * 1e-6)
    figures = printed(result)
    if settles:
        assert figures["settle_up_us"] - lag_settle_us(4 * STEP_MA, tau_us, 11.9) == pytest.approx(0.005, abs=0.007)
    else:
        assert "settle_up_us" not in figures
        assert "note: the output is still outside 1% of its 10 mA value at 25 us" in result.stdout
    assert "settle_down_us" in figures


@pytest.mark.parametrize("tau_us, settles", [(29.0, True), (29.5, False)])
def test_load_step_settling_at_the_end_of_the_fall(tmp_path, tau_us, settles):
    # 29 us settles at 0.1 + 29 ln(39.6 x 0.9983 / 12.0) = 34.68 us, 29.5 us at 35.27 us, after 60 us
    result = simulate(tmp_path, "load_step.spice", ldo_rout=1, ldo_rfast=5, ldo_tau_down=tau_us * 1e-6)
    figures = printed(result)
    if settles:
        assert figures["settle_down_us"] - lag_settle_us(4 * STEP_MA, tau_us, 11.999) == pytest.approx(0.005,
                                                                                                       abs=0.007)
    else:
        assert "settle_down_us" not in figures
        assert "note: the output is still outside 1% of its 0.1 mA value at 60 us" in result.stdout
    assert "settle_up_us" in figures


def test_load_step_within_the_band_settles_at_once(tmp_path):
    # 0.5 ohm throughout: the step moves VOUT by 4.95 mV, inside both 12 mV bands
    figures = printed(simulate(tmp_path, "load_step.spice", ldo_rout=0.5, ldo_rfast=0.5))
    assert figures["undershoot_mv"] == pytest.approx(4.95, abs=0.01)
    assert figures["settle_up_us"] == 0
    assert figures["settle_down_us"] == 0


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_load_step_guard_on_fb_at_dc(tmp_path, offset, passes):
    result = simulate(tmp_path, "load_step.spice", ldo_fb_offset=offset)
    if passes:
        assert printed(result)["undershoot_mv"] == pytest.approx(0.0, abs=0.01)
    else:
        stopped(result, "at 10 mA, not in regulation")


@pytest.mark.parametrize("kick, passes", [(0.1, True), (0.105, False)])
def test_load_step_guard_on_fb_during_the_step(tmp_path, kick, passes):
    # FB leaves 0.75 VOUT by kick x 0.99 x 0.9754 at the end of the fall: 96.6 mV, then 101.4 mV
    result = simulate(tmp_path, "load_step.spice", ldo_rout=1, ldo_rfast=5, ldo_tau_down=2e-6, ldo_fb_kick=kick)
    if passes:
        assert printed(result)["overshoot_mv"] == pytest.approx(38.626, abs=0.01)
    else:
        stopped(result, "during the step")
        error = float(re.search(r"FB leaves 0.75 VOUT by (\S+) V", result.stdout).group(1))
        assert error == pytest.approx(kick * 0.99 * lag_gain(2), abs=1e-4)


# ----------------------------------------------------------------------------
# load_step windows
# ----------------------------------------------------------------------------

def bumped(tmp_path, bump_mv, start_us, end_us, bench="load_step.spice", **parameters):
    return printed(simulate(tmp_path, bench, ldo_bump=bump_mv * 1e-3, ldo_bump_from=start_us * 1e-6,
                            ldo_bump_to=end_us * 1e-6, **parameters))


def test_load_step_rise_does_not_count_as_overshoot(tmp_path):
    # A 60 mV rise from 10 to 20 us, while the load is high, over the 38.626 mV overshoot of the fall
    figures = bumped(tmp_path, 60, 10, 20, ldo_rout=1, ldo_rfast=5, ldo_tau_down=2e-6)
    assert figures["overshoot_mv"] == pytest.approx(38.626, abs=0.01)
    assert figures["undershoot_mv"] == pytest.approx(47.584, abs=0.01)


@pytest.mark.parametrize("bump_mv, start_us, end_us, undershoot_mv, overshoot_mv", [
    (60,  24.0, 24.9, 0,  0),
    (60,  25.1, 26.0, 0,  60),
    (60,  59.0, 59.9, 0,  60),
    (-60, 4.0,  4.9,  0,  0),
    (-60, 5.1,  6.0,  60, 0),
    (-60, 24.0, 24.9, 60, 0),
    (-60, 25.1, 26.0, 0,  0),
])
def test_load_step_windows_at_their_edges(tmp_path, bump_mv, start_us, end_us, undershoot_mv, overshoot_mv):
    # No load error, so only the step of the output counts, in the window that holds it
    figures = bumped(tmp_path, bump_mv, start_us, end_us)
    assert figures["undershoot_mv"] == pytest.approx(undershoot_mv, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(overshoot_mv, abs=0.01)


def test_load_step_overshoot_window_fault_is_caught(tmp_path):
    # The planted bug opens the overshoot window at 5 us, so a rise just before the fall counts
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "load_step.spice", copy / "benches")
    applied = subprocess.run(["patch", "--batch", "--forward", "-p1", "-d", str(copy), "-i", str(WINDOW_FAULT)],
                             capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures = bumped(tmp_path, 60, 24.0, 24.9, bench=copy / "benches" / "load_step.spice")
    assert figures["overshoot_mv"] == pytest.approx(60, abs=0.01)


# ----------------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------------

def power_up(tmp_path, iload="0", ramp="10u", **parameters):
    return simulate(tmp_path, "startup.spice", deck_parameters={"iload": iload, "ramp": ramp}, **parameters)


@pytest.mark.parametrize("iload, settle_us", [("0", 6.6), ("10m", 7.425)])
def test_startup_settling(tmp_path, iload, settle_us):
    """VOUT = min(1.2, VDD - 15 ohm I) while the supply ramps to 1.8 V in 10 us.

    No load: VOUT reaches 0.99 x 1.2 = 1.188 V with the supply, at
    10 us x 1.188 / 1.8 = 6.6 us. 10 mA: the resistor is 120 ohm, so
    VOUT = VDD / (1 + 15 / 120) and reaches 1.188 V at a supply of 1.3365 V,
    7.425 us. The bench reports the first point after the last one outside
    the band, at most one 10 ns step late. The output only rises from there,
    so the dip is that first point, at most 10 ns x 0.18 V/us above 1.188 V.
    """
    figures = printed(power_up(tmp_path, iload))
    assert figures["vout_op_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["settle_us"] - settle_us == pytest.approx(0.005, abs=0.006)
    assert figures["vout_dip_v"] - 1.188 == pytest.approx(0.0009, abs=0.001)
    assert figures["vout_late_min_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_late_max_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["x_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("offset, drift, error_mv", [
    (0,     100,  56.0),
    (0.06,  -100, 4.1),
    (-0.06, 100,  4.1),
])
def test_startup_x_error_over_the_last_microsecond(tmp_path, offset, drift, error_mv):
    """X = 0.5 V at the operating point and 0.5 V + offset + drift t after it.

    Over 559 to 560 us, a drift of 100 V/s (0.1 mV/us) from no offset
    moves X from 55.9 to 56.0 mV off its operating point, largest at the
    end; with 60 mV of offset and -100 V/s it moves from 4.1 to 4.0 mV,
    largest at the start, and the same mirrored below the operating point.
    """
    figures = printed(power_up(tmp_path, ldo_x_bias=0.5, ldo_x_offset=offset, ldo_x_drift=drift))
    assert figures["x_error_mv"] == pytest.approx(error_mv, abs=1e-3)


@pytest.mark.parametrize("amplitude_mv", [2.45, 2.55])
def test_startup_ripple_around_the_row(tmp_path, amplitude_mv):
    """A 100 kHz sine of amplitude A on the regulated output.

    The window of 460 to 560 us holds ten periods, so the ripple is 2 A,
    4.9 and 5.1 mV about the 5 mV row. The last microsecond is the last
    tenth of a period, from -36 degrees to 0, so VOUT runs from
    1.2 - A sin(36 deg) up to 1.2 V there, and the peak is 1.2 V + A. At
    -36 degrees the sine moves 13 uV in one 10 ns step, so the low end of
    the last microsecond and its last point are held to 20 uV.
    """
    amplitude = amplitude_mv * 1e-3
    figures = printed(power_up(tmp_path, ldo_ripple=amplitude))
    assert figures["ripple_mv"] == pytest.approx(2 * amplitude_mv, abs=1e-3)
    assert figures["vout_late_min_v"] == pytest.approx(1.2 - amplitude * math.sin(math.radians(36)), abs=2e-5)
    assert figures["vout_late_max_v"] == pytest.approx(1.2, abs=2e-5)
    assert figures["vout_peak_v"] == pytest.approx(1.2 + amplitude, abs=1e-6)
    assert figures["settle_us"] - 6.6 == pytest.approx(0.005, abs=0.006)


@pytest.mark.parametrize("ramp, start_us, passes", [
    ("10u",  459.9, True),
    ("10u",  460.1, False),
    ("100u", 549.9, True),
    ("100u", 550.1, False),
])
def test_startup_settling_at_the_ripple_window(tmp_path, ramp, start_us, passes):
    # The output is held at 0 V until start_us and then steps to 1.2 V, so it settles on the first point at or
    # after start_us and never dips below 1.2 V once inside the band. The window opens 450 us after the ramp.
    result = power_up(tmp_path, ramp=ramp, ldo_start=start_us * 1e-6)
    if passes:
        figures = printed(result)
        assert figures["settle_us"] - start_us == pytest.approx(0.005, abs=0.006)
        assert figures["vout_dip_v"] == pytest.approx(1.2, abs=1e-6)
        assert figures["ripple_mv"] == pytest.approx(0, abs=1e-6)
    else:
        stopped(result, f"inside the ripple window from {round(start_us)} us")
        assert "ripple_mv" not in result.stdout


def test_startup_x_error_at_the_end_of_a_1ms_ramp(tmp_path):
    # X drifts at 100 V/s from its operating point, so over 1549 to 1550 us it is 154.9 to 155.0 mV off. The
    # maximum step is 100 ns for this ramp, so the settling point lies up to one such step late.
    figures = printed(power_up(tmp_path, ramp="1m", ldo_x_bias=0.5, ldo_x_drift=100))
    assert figures["x_error_mv"] == pytest.approx(155.0, abs=1e-3)
    assert figures["settle_us"] - 660 == pytest.approx(0.05, abs=0.051)


@pytest.mark.parametrize("ramp, passes", [("0.99u", False), ("1u", True), ("1m", True), ("1.01m", False)])
def test_startup_ramp_within_its_range(tmp_path, ramp, passes):
    result = power_up(tmp_path, ramp=ramp)
    if passes:
        assert printed(result)["vout_late_min_v"] == pytest.approx(1.2, abs=1e-6)
    else:
        stopped(result, "outside 1 us to 1 ms")
        assert "x_error_mv" not in result.stdout


@pytest.mark.parametrize("release_us, window_us", [(359.9, 460), (360.1, 460.1), (558.9, 658.9)])
def test_startup_late_release_moves_the_ripple_window(tmp_path, release_us, window_us):
    # The 10 us ramp ends the run at 560 us with the window from 460 us. A release more than 360 us after the
    # start runs it again to 200 us after the release, whose last held point lies up to one 10 ns step early.
    figures = printed(power_up(tmp_path, ldo_release=release_us * 1e-6))
    assert figures["release_us"] - release_us == pytest.approx(-0.005, abs=0.006)
    assert figures["window_us"] == pytest.approx(window_us, abs=0.011)
    assert figures["x_error_mv"] == pytest.approx(0, abs=1e-6)


def test_startup_reset_never_released_stops(tmp_path):
    result = power_up(tmp_path, ldo_release=1.0)
    stopped(result, "RST is still at 1.8 V over the last microsecond")
    assert "x_error_mv" not in result.stdout


@pytest.mark.parametrize("floor, passes", [(0.099, True), (0.101, False)])
def test_startup_reset_level_over_the_last_microsecond(tmp_path, floor, passes):
    # RST never rises above half the supply, so no point counts as held and the release time is the first point.
    result = power_up(tmp_path, ldo_rst_floor=floor)
    if passes:
        assert printed(result)["release_us"] == 0
    else:
        stopped(result, f"RST is still at {floor * 1.8:g} V")


def test_startup_that_never_settles_stops(tmp_path):
    result = power_up(tmp_path, ldo_start=560.5e-6)
    stopped(result, "still outside 1% of its final value at the end of the run")
    assert "settle_us" not in result.stdout


@pytest.mark.parametrize("rout, passes", [(10.8, True), (11.0, False)])
def test_startup_guard_on_vout_at_the_operating_point(tmp_path, rout, passes):
    # 120 ohm of load: VOUT = 1.2 / (1 + rout / 120), 1.100917 V for 10.8 ohm and 1.099237 V for 11 ohm
    result = power_up(tmp_path, "10m", ldo_rout=rout)
    if passes:
        assert printed(result)["vout_op_v"] == pytest.approx(1.2 / (1 + rout / 120), abs=1e-5)
    else:
        stopped(result, "error: VOUT is 1.09924 V")
        assert "at the operating point, not in regulation" in result.stdout


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_startup_guard_on_fb_at_the_operating_point(tmp_path, offset, passes):
    result = power_up(tmp_path, ldo_fb_offset=offset)
    if passes:
        assert printed(result)["vout_late_min_v"] == pytest.approx(1.2, abs=1e-6)
    else:
        stopped(result, "at the operating point, not in regulation")


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_startup_guard_on_fb_during_the_ramp(tmp_path, offset, passes):
    # The offset holds only between supplies of 1.0 and 1.5 V, which the ramp passes and the operating point does not.
    result = power_up(tmp_path, ldo_fb_offset=offset, ldo_fb_above=1.0, ldo_fb_below=1.5)
    if passes:
        assert printed(result)["settle_us"] - 6.6 == pytest.approx(0.005, abs=0.006)
    else:
        stopped(result, "during the power-up")
        error = float(re.search(r"FB leaves 0.75 VOUT by (\S+) V", result.stdout).group(1))
        assert error == pytest.approx(offset, abs=1e-4)


def test_startup_without_the_scdm_node_stops(tmp_path):
    standin = tmp_path / "standin_without_x.spice"
    lines = STANDIN.read_text().splitlines()
    standin.write_text("\n".join(line for line in lines if not line.startswith("Xscdm1")) + "\n")
    stopped(power_up(tmp_path, standin=standin), "X of xscdm1 is not found at the operating point")


def test_startup_with_a_garbled_load_stops(tmp_path):
    result = power_up(tmp_path, iload="{1 / }")
    assert result.returncode != 0
    with pytest.raises(AssertionError):
        printed(result)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["dc.spice", "dropout.spice", "load_step.spice", "startup.spice"])
def test_missing_parameter_stops(tmp_path, bench):
    result = simulate(tmp_path, bench, omit=("ldo_ron",))
    assert result.returncode != 0
    assert "Undefined parameter [ldo_ron]" in result.stdout + result.stderr
    with pytest.raises(AssertionError):
        printed(result)
