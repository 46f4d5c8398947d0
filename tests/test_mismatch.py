# ============================================================================
# test_mismatch.py  Mismatch report, its inputs and the hand figure
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

from kensize import KensizeError, mismatch

ROOT          = Path(__file__).resolve().parents[1]
CASES         = ROOT / "tests" / "cases" / "mismatch"
MODELS_GLOBAL = (Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
                 / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice")


def runs_copy(tmp_path):
    target = tmp_path / "runs"
    shutil.copytree(CASES, target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def sample(number, **figures):
    return mismatch.Sample(number, {name: 1.2 for name in mismatch.FIGURES} | figures)


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def test_reads_every_sample_and_the_nominal_run():
    samples = mismatch.read_runs(CASES, "tt", 3)
    assert [found.number for found in samples] == [1, 2, 3]
    assert samples[1].figures == {"vout_min_v": 1.17, "vout_max_v": 1.21, "vout_op_v": 1.20, "fb_op_v": 0.9}
    assert mismatch.read_nominal(CASES, "tt").figures["vout_max_v"] == 1.21315


def test_missing_folder_fails(tmp_path):
    with pytest.raises(KensizeError, match="is missing; run signoff sim"):
        mismatch.read_runs(tmp_path / "nokit", "tt", 3)


def test_missing_sample_fails():
    with pytest.raises(KensizeError, match="tt_sample_4/run.sp is missing"):
        mismatch.read_runs(CASES, "tt", 4)


@pytest.mark.parametrize("name", ["tt_sample_4", "tt_sample_0", "tt_sample_03", "ss_hot_sample_1", "ss_hot"])
def test_run_folder_not_read_fails(tmp_path, name):
    runs = runs_copy(tmp_path)
    shutil.copytree(runs / "tt_sample_3", runs / name)
    with pytest.raises(KensizeError, match=f"{name} is not the nominal run at tt or one of its samples 1 to 3"):
        mismatch.read_runs(runs, "tt", 3)


def test_stray_file_fails(tmp_path):
    runs = runs_copy(tmp_path)
    (runs / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(KensizeError, match="values.csv is not the nominal run"):
        mismatch.read_runs(runs, "tt", 3)


def test_missing_log_fails(tmp_path):
    runs = runs_copy(tmp_path)
    (runs / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(KensizeError, match="run.log is missing"):
        mismatch.read_runs(runs, "tt", 3)


@pytest.mark.parametrize("old, new, message", [
    ("fb_op_v = 0.9\n", "fb_op_v = 0.9x\n", "fb_op_v is '0.9x', not a number"),
    ("fb_op_v = 0.9\n", "fb_op_v = nan\n", "fb_op_v is nan"),
    ("fb_op_v = 0.9\n", "", "no fb_op_v"),
    ("fb_op_v = 0.9\n", "fb_op_v = 0.9\nfb_op_v = 0.9\n", "fb_op_v is printed twice"),
    ("No. of Data Rows : 1\n", "error: VOUT is -2.7 V and FB 3.5 V at 1.9 V and 0.004 A, not in regulation\n",
     "error: VOUT is -2.7 V"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    runs = runs_copy(tmp_path)
    edit(runs / "tt_sample_2" / "run.log", old, new)
    with pytest.raises(KensizeError, match=message):
        mismatch.read_runs(runs, "tt", 3)


@pytest.mark.parametrize("folder, old, new, message", [
    ("tt_sample_2", ".option seed=2", ".option seed=3", "does not hold the seed 2"),
    ("tt_sample_2", ".option seed=2\n", "", "does not hold the seed 2"),
    ("tt_sample_2", ".param MC_MM_SWITCH=1\n.option", ".param MC_MM_SWITCH=0\n.option", "MC_MM_SWITCH to 1"),
    ("tt", ".param MC_MM_SWITCH=0\n.option", ".param MC_MM_SWITCH=1\n.option", "MC_MM_SWITCH to 0"),
])
def test_deck_that_is_not_the_run_fails(tmp_path, folder, old, new, message):
    runs = runs_copy(tmp_path)
    edit(runs / folder / "run.sp", old, new)
    with pytest.raises(KensizeError, match=message):
        if folder == "tt":
            mismatch.read_nominal(runs, "tt")
        else:
            mismatch.read_runs(runs, "tt", 3)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    pair = [sample(1, vout_min_v=1.170, vout_max_v=1.230), sample(2, vout_min_v=1.171, vout_max_v=1.231)]
    ordered = [pair[index] for index in order]
    assert mismatch.worst(ordered, "vout_min_v", "low").number == 1
    assert mismatch.worst(ordered, "vout_max_v", "high").number == 2


def test_worst_of_nothing_or_another_side_fails():
    with pytest.raises(KensizeError, match="no samples"):
        mismatch.worst([], "vout_min_v", "low")
    with pytest.raises(KensizeError, match="low or high"):
        mismatch.worst([sample(1)], "vout_min_v", "middle")


def test_spread_takes_n_minus_1():
    mean, sigma = mismatch.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_one_sample_fails():
    with pytest.raises(KensizeError, match="two samples or more"):
        mismatch.read_runs(CASES, "tt", 1)


@pytest.mark.parametrize("hand, held", [(1.349, True), (1.351, False), (0.651, True), (0.649, False)])
def test_agreement_just_inside_and_past_35_percent(hand, held):
    assert mismatch.agrees(hand, 1.0) is held


def test_limits_of_the_specification():
    limits = mismatch.read_limits()
    assert limits == {"low": ("vout_low_mismatch", 1.164, 40), "high": ("vout_high_mismatch", 1.236, 40)}


def test_samples_file_round_trip(tmp_path):
    samples = mismatch.read_runs(CASES, "tt", 3)
    path = tmp_path / "samples.csv"
    path.write_text(mismatch.samples_csv(samples, "kensize mismatch"))
    assert mismatch.read_samples_csv(path) == samples


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("sample,vout_min_v\n1,1.2\n2,1.2\n", "the header"),
    ("sample,vout_min_v,vout_max_v,vout_op_v,fb_op_v\n1,1.2,1.2,1.2,0.9\n2,1.2,1.2,x,0.9\n", "not a row of numbers"),
    ("sample,vout_min_v,vout_max_v,vout_op_v,fb_op_v\n1,1.2,1.2,1.2,0.9\n2,1.2,1.2,1.2\n", "does not hold 4"),
    ("sample,vout_min_v,vout_max_v,vout_op_v,fb_op_v\n1,1.2,1.2,1.2,0.9\n", "fewer than two"),
])
def test_garbled_samples_file_fails(tmp_path, text, message):
    path = tmp_path / "samples.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KensizeError, match=message):
        mismatch.read_samples_csv(path)


def test_sample_count_other_than_the_rows_fails():
    result = subprocess.run([sys.executable, "-m", "kensize", "mismatch", "--runs", str(CASES), "--samples", "3"],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    assert result.returncode == 1
    assert "row vout_low_mismatch asks for 40 samples, and the run has 3" in result.stderr


# ----------------------------------------------------------------------------
# Kit and hand figure
# ----------------------------------------------------------------------------

def test_kit_coefficients():
    assert mismatch.read_kit() == {"nfet_01v8": 3.356e-3, "pfet_01v8_lvt": 1.089e-2, "xhigh_body": 4.64e-2,
                                   "poly_head": 6.3e-2}


@pytest.mark.parametrize("name, old, new", [
    ("models_fet.spice", "(0.008*8/l+0.992)", "(0.009*8/l+0.992)"),
    ("models_resistors.spice", "/sqrt(w*l*mult))}", "/sqrt(l*mult))}"),
    ("models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03",
     "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03x"),
])
def test_kit_worded_otherwise_fails(tmp_path, name, old, new):
    for file in ("models_global.spice", "models_fet.spice", "models_resistors.spice"):
        shutil.copy(mismatch.kit_folder() / file, tmp_path / file)
    edit(tmp_path / name, old, new)
    with pytest.raises(KensizeError):
        mismatch.read_kit(tmp_path)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(KensizeError, match="models_global.spice is missing"):
        mismatch.read_kit(tmp_path / "nokit")


def test_missing_kit_coefficient_fails(tmp_path):
    for file in ("models_global.spice", "models_fet.spice", "models_resistors.spice"):
        shutil.copy(mismatch.kit_folder() / file, tmp_path / file)
    edit(tmp_path / "models_global.spice",
         "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n", "")
    with pytest.raises(KensizeError, match="gives sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt 0 times, not once"):
        mismatch.read_kit(tmp_path)


COEFFICIENTS = {"nfet_01v8": 3.356e-3, "pfet_01v8_lvt": 1.089e-2, "xhigh_body": 4.64e-2, "poly_head": 6.3e-2}
SIZES = {"xm1": (10, 1), "xm2": (10, 1), "xm3": (40, 2), "xm4": (40, 2), "xm6": (40, 2), "xm7": (4, 2),
         "xm8": (4, 2), "xm9": (40, 2)}


def test_hand_figure_with_equal_gm():
    """Every gm 10 uS: G = 5 uS (1 + 1) = 10 uS, so every weight is 1.

    nfet 10/1: 3.356 mV / sqrt(10) x 1.056 x 0.9895 x 1.0046 = 1.1140 mV
    nfet 4/2:  3.356 mV / sqrt(8)  x 1.024 x 1.02625 x 1.006 = 1.2544 mV
    lvt 40/2:  10.89 mV / sqrt(80)                           = 1.2175 mV
    FB = sqrt(2 x 1.1140^2 + 4 x 1.2175^2 + 2 x 1.2544^2) = 3.3998 mV
    RF1 body 2000 x 10.4408 / 0.27115 = 77.011 kohm, head 188.2 / 1.68115 = 111.95 ohm
    RF1: body 4.64% / sqrt(3.675) = 2.4204%, heads 6.3% / sqrt(0.35) = 10.649%,
    sqrt((0.99710 x 2.4204)^2 + (0.0028990 x 10.649)^2) = 2.4136%; RF2 the same at 31.5 um, 1.3961%
    ratio 77.235 / 309.365 x sqrt(2.4136^2 + 1.3961^2) = 0.69612%, 8.3535 mV at 1.2 V
    """
    devices = {key: {"gm": 10e-6, "w": w * 1e-6, "l": l * 1e-6, "m": 1.0} for key, (w, l) in SIZES.items()}
    hand = mismatch.hand_figure(devices, {"RF1": (10.5, 0.35), "RF2": (31.5, 0.35)}, COEFFICIENTS)
    assert hand.gain == pytest.approx(10e-6)
    assert {term.device: term.weight for term in hand.terms} == pytest.approx(
        {"xm1": 1, "xm2": -1, "xm3": 1, "xm9": -1, "xm4": -1, "xm6": 1, "xm7": -1, "xm8": 1})
    assert hand.fb == pytest.approx(3.3998e-3, rel=2e-4)
    assert hand.transistors == pytest.approx(3.3998e-3 * 4 / 3, rel=2e-4)
    assert hand.resistors[0].sigma == pytest.approx(2.4136e-2, rel=2e-4)
    assert hand.resistors[1].sigma == pytest.approx(1.3961e-2, rel=2e-4)
    assert hand.ratio == pytest.approx(0.69612e-2, rel=2e-4)
    assert hand.divider == pytest.approx(8.3535e-3, rel=2e-4)
    assert hand.vout == pytest.approx(math.hypot(3.3998e-3 * 4 / 3, 8.3535e-3), rel=2e-4)


def test_hand_figure_weights_follow_the_mirror_gains():
    """gm9 twice gm3 doubles the M9 path: G = 5 uS (2 + 1) = 15 uS, M3 and M9 weigh 20 / 15."""
    devices = {key: {"gm": 10e-6, "w": w * 1e-6, "l": l * 1e-6, "m": 1.0} for key, (w, l) in SIZES.items()}
    devices["xm9"]["gm"] = 20e-6
    hand = mismatch.hand_figure(devices, {"RF1": (10.5, 0.35), "RF2": (31.5, 0.35)}, COEFFICIENTS)
    weights = {term.device: term.weight for term in hand.terms}
    assert hand.gain == pytest.approx(15e-6)
    assert weights["xm3"] == pytest.approx(20 / 15)
    assert weights["xm8"] == pytest.approx(10 / 15)


def test_divider_sizes_of_the_netlist():
    assert mismatch.divider_sizes() == {"RF1": (52.5, 1.41), "RF2": (157.5, 1.41)}


def test_wide_divider_resistor():
    """res_xhigh_po_1p41 of 52.5 um: weff 1.354 um, body 2000 x 52.4408 / 1.354 = 77.461 kohm,
    head 188.2 / 2.764 = 68.09 ohm; body 4.64% / sqrt(74.025) = 0.53930%, heads 6.3% / sqrt(1.41) = 5.3055%,
    sqrt((0.998245 x 0.53930)^2 + (0.0017550 x 5.3055)^2) = 0.53844%
    """
    resistor = mismatch.xhigh_resistor("RF1", 52.5, 1.41, COEFFICIENTS)
    assert resistor.body == pytest.approx(77.461e3, rel=1e-4)
    assert resistor.head == pytest.approx(68.09, rel=1e-4)
    assert resistor.sigma == pytest.approx(0.53844e-2, rel=2e-4)


# ----------------------------------------------------------------------------
# Hand figure against the committed Monte Carlo
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    hand, _ = mismatch.measure_hand(runs=tmp_path_factory.mktemp("oppoint"))
    samples = mismatch.read_samples_csv(mismatch.SAMPLES_CSV)
    assert len(samples) == mismatch.SAMPLES
    return {name: (figure, monte_carlo) for name, figure, monte_carlo, _, _ in mismatch.comparisons(hand, samples)}


@pytest.mark.parametrize("quantity", ["FB, from the transistors", "VOUT / FB, from the divider",
                                      "VOUT, transistors and divider"])
def test_hand_figure_agrees_with_the_monte_carlo(measured, quantity):
    figure, monte_carlo = measured[quantity]
    assert mismatch.agrees(figure, monte_carlo), f"hand {figure:.4g}, Monte Carlo {monte_carlo:.4g}"


def test_transistors_alone_agree_with_the_monte_carlo(measured):
    figure, monte_carlo = measured["VOUT, transistors alone"]
    assert mismatch.agrees(figure, monte_carlo)


# ----------------------------------------------------------------------------
# Coefficients in the report
# ----------------------------------------------------------------------------

def kit_coefficient(parameter):
    values = []
    for line in MODELS_GLOBAL.read_text().splitlines():
        words = line.split(";")[0].lstrip("+").split("=")
        if line.startswith("+") and len(words) == 2 and words[0].strip() == parameter:
            values.append(float(words[1]))
    assert len(values) == 1, f"{MODELS_GLOBAL} gives {parameter} {len(values)} times"
    return values[0]


@pytest.fixture(scope="module")
def report():
    devices = {key: {"gm": 10e-6, "id": 5e-6, "w": w * 1e-6, "l": l * 1e-6, "m": 1.0} for key, (w, l) in SIZES.items()}
    kit = mismatch.read_kit()
    hand = mismatch.hand_figure(devices, {"RF1": (52.5, 1.41), "RF2": (157.5, 1.41)}, kit)
    point = types.SimpleNamespace(vdd=1.8, devices=devices)
    return mismatch.report_text(mismatch.read_runs(CASES, "tt", 3), mismatch.read_nominal(CASES, "tt"),
                                mismatch.read_limits(), hand, kit, ("2000-01-01", "0000000"), "kensize mismatch",
                                point)


# The kit gives the MOSFET coefficients in V um and the resistor ones as a
# fraction, so the report must show them times 1000 and times 100.
@pytest.mark.parametrize("parameter, scale, unit", [
    ("sw_mm_vth0_sky130_fd_pr__nfet_01v8",      1000, "mV um"),
    ("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",  1000, "mV um"),
    ("sw_mm_sky130_fd_pr__res_xhigh_po",        100,  "% um"),
    ("sw_mm_sky130_fd_pr__res_generic_po_head", 100,  "% um^0.5"),
])
def test_report_prints_the_kit_coefficient(report, parameter, scale, unit):
    rows = [line for line in report.splitlines() if line.startswith(f"| `{parameter}` |")]
    assert len(rows) == 1
    number, printed_unit = rows[0].split("|")[2].strip().split(" ", 1)
    assert printed_unit == unit
    assert float(number) == pytest.approx(kit_coefficient(parameter) * scale, rel=0.01)
