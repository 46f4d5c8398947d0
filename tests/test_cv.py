# ============================================================================
# test_cv.py  Tests of the C-V sweeps, figures and report
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kensize import KensizeError, cv, spice
from kensize.cli import main

CASES    = Path(__file__).parent / "cases"
NETLISTS = Path(__file__).parent.parent / "netlist"
AREA     = cv.DEVICE_W * cv.DEVICE_L * 1e-12


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    """nfet and pfet gate capacitors swept at tt in ngspice."""
    runs = tmp_path_factory.mktemp("devices")
    return cv.sweep_all(["nfet", "pfet"], ["tt"], runs, workers=2)


def extracted_stand_ins(folder, cc1=NETLISTS / "cc1.spice"):
    """Schematics in place of the extracted netlists, which CI does not build."""
    folder.mkdir()
    shutil.copy(cc1, folder / "cc1.spice")
    for cell in ("scdm", "cout"):
        shutil.copy(NETLISTS / f"{cell}.spice", folder / f"{cell}.spice")
    return folder


def fake_result(currents):
    vectors = {"frequency": np.array([cv.FREQUENCY])}
    vectors.update({f"i(vhold{index})": np.array([current]) for index, current in enumerate(currents)})
    return spice.Result(Path("nokit_run"), {cv.RAW: [vectors]}, {})


def valley(first, last, count=73):
    """A C-V curve of least 1 at Vgb = 0, with its ends at first and last."""
    vgb = np.linspace(-1.8, 1.8, count)
    capacitance = 1 + np.where(vgb < 0, (first - 1) * (vgb / 1.8) ** 2, (last - 1) * (vgb / 1.8) ** 2)
    return vgb, capacitance


# ----------------------------------------------------------------------------
# Against Cox and hand values
# ----------------------------------------------------------------------------

def test_oxide_thickness_comes_from_the_models():
    # toxe of every bin of sky130_fd_pr__nfet_01v8 and pfet_01v8 in
    # libs.tech/combined/continuous/models_fet.spice
    assert cv.oxide_thickness("nfet_01v8") == 4.148e-9
    assert cv.oxide_thickness("pfet_01v8") == 4.23e-9


def test_nfet_in_inversion_against_cox(devices):
    cox = 3.9 * 8.854e-12 / 4.148e-9
    nfet = devices["nfet", "tt"]
    assert cox * AREA == pytest.approx(333.0e-15, rel=1e-3)
    assert nfet.at(1.8) == pytest.approx(cox * AREA, rel=0.10)


def test_nfet_at_the_output_voltage_against_hand_value(devices):
    assert devices["nfet", "tt"].at(1.2) / AREA == pytest.approx(7.8e-3, rel=0.10)


def test_pfet_in_accumulation_against_cox(devices):
    cox = 3.9 * 8.854e-12 / 4.23e-9
    assert devices["pfet", "tt"].at(1.8) == pytest.approx(cox * AREA, rel=0.10)


def test_depletion_minimum_lies_on_the_right_side(devices):
    nfet, pfet = devices["nfet", "tt"], devices["pfet", "tt"]
    assert -0.8 < pfet.vgb[np.argmin(pfet.capacitance)] < -0.2
    assert -0.3 < nfet.vgb[np.argmin(nfet.capacitance)] < 0.3
    assert pfet.at(1.8) > pfet.at(-1.8)
    assert nfet.at(1.8) > nfet.at(-1.8)


def test_capacitance_from_the_ac_current():
    current = 1j * 2 * math.pi * cv.FREQUENCY * 1e-12
    assert cv.capacitances(fake_result([current, 2 * current]), 2) == pytest.approx([1e-12, 2e-12])


def test_current_of_the_wrong_sense_fails():
    current = -1j * 2 * math.pi * cv.FREQUENCY * 1e-12
    with pytest.raises(spice.SimulationError, match="not capacitive"):
        cv.capacitances(fake_result([current]), 1)


def test_missing_bias_point_fails():
    with pytest.raises(spice.SimulationError, match="no vector i\\(vhold1\\)"):
        cv.capacitances(fake_result([1j]), 2)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def levels(deck, source):
    return [float(line.split()[4]) for line in deck.splitlines() if line.startswith(source)]


def test_pfet_well_stays_positive():
    deck = cv.deck(cv.subjects()["pfet"], spice.corner("tt"))
    assert set(levels(deck, "Vhold")) == {cv.WELL}
    moving = levels(deck, "Vmove")
    assert len(moving) == 145
    assert moving[0] == pytest.approx(cv.WELL - 1.8) and moving[-1] == pytest.approx(cv.WELL + 1.8)
    assert "set num_threads=1" in deck


def test_scdm_wells_never_go_below_substrate():
    deck = cv.deck(cv.subjects()["scdm_schematic"], spice.corner("tt"), NETLISTS / "scdm.spice")
    assert set(levels(deck, "Vhold")) == {cv.VOUT}
    moving = levels(deck, "Vmove")
    assert min(moving) == pytest.approx(0.0) and max(moving) == pytest.approx(1.8)


def test_unknown_subject_fails(tmp_path):
    with pytest.raises(KensizeError, match="unknown C-V subject nokit_cap"):
        cv.sweep_all(["nokit_cap"], ["tt"], tmp_path)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(KensizeError, match="extracted netlist .*cc1.spice is missing.*signoff extract"):
        cv.netlist(cv.subjects()["cc1_extracted"], tmp_path)


def test_unknown_device_has_no_oxide(tmp_path):
    with pytest.raises(KensizeError, match="no subcircuit sky130_fd_pr__nokit_fet"):
        cv.oxide_thickness("nokit_fet")


def test_models_with_two_oxides_fail(tmp_path):
    models = tmp_path / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    models.parent.mkdir(parents=True)
    models.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n+ toxe = 4.1e-9\n+ toxe = 4.2e-9\n.ends\n")
    with pytest.raises(KensizeError, match="2 values of toxe"):
        cv.oxide_thickness("nfet_01v8", tmp_path)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_full_sweep_passes():
    cv.check_sweep(cv.bias_points(-1.8, 1.8), -1.8, 1.8, "full")
    cv.check_sweep(cv.bias_points(-1.8, 1.8, 0.05), -1.8, 1.8, "coarse")


@pytest.mark.parametrize("start, stop", [(-1.79, 1.8), (-1.8, 1.79)])
def test_sweep_short_of_either_end_fails(start, stop):
    with pytest.raises(KensizeError, match="short of -1.8 to 1.8 V"):
        cv.check_sweep(cv.bias_points(start, stop, 0.01), -1.8, 1.8, "short")


def test_sweep_coarser_than_50_mv_fails():
    with pytest.raises(KensizeError, match="51.0 mV is coarser than 50 mV"):
        cv.check_sweep(np.arange(-1.8, 1.9, 0.051), -1.8, 1.8, "coarse")


def test_falling_sweep_fails():
    with pytest.raises(KensizeError, match="must rise"):
        cv.check_sweep(cv.bias_points(-1.8, 1.8)[::-1], -1.8, 1.8, "falling")


def test_plateaus_just_reached_pass():
    cv.check_regions(*valley(8.1, 10), "left")
    cv.check_regions(*valley(10, 8.1), "right")


@pytest.mark.parametrize("first, last, end", [(7.9, 10, "first"), (10, 7.9, "last")])
def test_sweep_short_of_a_plateau_fails(first, last, end):
    with pytest.raises(KensizeError, match=f"at the {end} point .* is 79% of the largest, below 80%"):
        cv.check_regions(*valley(first, last), "short")


def test_minimum_at_the_sweep_end_fails():
    vgb = np.linspace(-1.8, 1.8, 73)
    with pytest.raises(KensizeError, match="misses depletion"):
        cv.check_regions(vgb, 2 + vgb, "monotonic")


def test_flatness_against_hand_value():
    voltage = np.array([0.2, 0.3, 0.9, 1.5, 1.6])
    capacitance = np.array([9.0, 1.0, 2.0, 3.0, 9.0])
    assert cv.flatness(voltage, capacitance, cv.NODE_S, "hand") == pytest.approx(1.0)
    assert cv.flatness(voltage[::-1], capacitance[::-1], cv.NODE_S, "hand") == pytest.approx(1.0)


@pytest.mark.parametrize("low, high", [(0.31, 1.5), (0.3, 1.49)])
def test_flatness_span_not_covered_fails(low, high):
    voltage = np.linspace(low, high, 25)
    with pytest.raises(KensizeError, match="short of the span 0.3 to 1.5 V"):
        cv.flatness(voltage, np.ones_like(voltage), cv.NODE_S, "short")


def test_flatness_needs_three_points():
    with pytest.raises(KensizeError, match="only 2 points"):
        cv.flatness([0.3, 1.5], [1.0, 2.0], cv.NODE_S, "sparse")


def test_single_moscap_span_is_taken_around_the_output_voltage():
    vgb = cv.bias_points(-1.8, 1.8)
    capacitance = np.where((vgb >= -0.9 - 1e-9) & (vgb <= 0.3 + 1e-9), 1.0 + (vgb > 0), 50.0)
    sweep = cv.Sweep(cv.subjects()["cc1_schematic"], "tt", vgb, capacitance, Path("nokit_run"))
    assert cv.single_flatness(sweep) == pytest.approx((2 - 1) / np.mean(capacitance[(vgb >= -0.9) & (vgb <= 0.3)]))


@pytest.mark.parametrize("values", [{"tt": 0.5, "ff_hot": 0.9}, {"ff_hot": 0.9, "tt": 0.5}])
def test_largest_in_both_orders(values):
    assert cv.largest(values) == "ff_hot"


def test_largest_tie_goes_to_the_first():
    assert cv.largest({"tt": 0.5, "ff_hot": 0.5}) == "tt"


def test_largest_refuses_nan_and_nothing():
    with pytest.raises(KensizeError, match="not a number"):
        cv.largest({"tt": 0.5, "ff_hot": float("nan")})
    with pytest.raises(KensizeError, match="no values"):
        cv.largest({})


def test_value_outside_the_sweep_fails():
    sweep = cv.Sweep(cv.subjects()["cout_schematic"], "tt", np.array([0.0, 1.0]), np.array([1.0, 2.0]),
                     Path("nokit_run"))
    assert sweep.at(0.5) == pytest.approx(1.5)
    with pytest.raises(KensizeError, match="not to 1.2 V"):
        sweep.at(1.2)


def test_signed_never_reads_minus_zero():
    assert cv.signed(-0.0001, 2) == "+0.00"
    assert cv.signed(-0.02, 2) == "-0.02"


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_at_one_corner(tmp_path):
    extracted = extracted_stand_ins(tmp_path / "extracted")
    code = main(["cv", "--corners", "tt", "--reports", str(tmp_path / "reports"), "--runs", str(tmp_path / "runs"),
                 "--extracted", str(extracted), "--workers", "2"])
    assert code == 0
    text = (tmp_path / "reports" / "cv.md").read_text()
    assert text.splitlines()[0].startswith("Generated by `kensize cv`")
    assert "corners tt." in text
    for heading in ("## 3. Depletion fits", "## 4. SCDM flatness", "## 5. Output capacitor"):
        assert heading in text
    assert "| `cc1_extracted` | tt |" in text
    assert sorted(path.name for path in (tmp_path / "reports").iterdir()) == [
        "cv.md", "cv_cc1.png", "cv_cout.png", "cv_pfet.png", "cv_scdm.png"]


def test_failed_sweep_leaves_the_report_untouched(tmp_path):
    extracted = extracted_stand_ins(tmp_path / "extracted", CASES / "nokit_cc1.spice")
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "cv.md").write_text("previous report\n")
    (reports / "cv_pfet.png").write_bytes(b"previous plot")
    with pytest.raises(spice.SimulationError, match="(?s)1 of 8 ngspice runs failed.*cc1_extracted.*unknown subckt"):
        cv.characterise(["tt"], reports, tmp_path / "runs", extracted, workers=2)
    assert (reports / "cv.md").read_text() == "previous report\n"
    assert (reports / "cv_pfet.png").read_bytes() == b"previous plot"
    assert sorted(path.name for path in reports.iterdir()) == ["cv.md", "cv_pfet.png"]


@pytest.mark.xfail(strict=True, reason="at ss_cold the pfet valley is lopsided and the parabola misses it by "
                                       "about 7% RMS, above the 5% that fit_depletion accepts")
def test_depletion_parabola_holds_at_ss_cold(tmp_path):
    sweeps = cv.sweep_all(["pfet"], ["ss_cold"], tmp_path, workers=1)
    assert not isinstance(cv.fits(sweeps)["pfet", "ss_cold"], cv.Refused)


def test_fit_over_its_residual_limit_is_reported_with_its_figures():
    from kensize.moscap import DepletionFit

    good = DepletionFit(a=3.0e-12, b=0.45, c=0.8e-12, v_low=-0.95, v_high=0.1, residual=0.02, points=42)
    over = DepletionFit(a=3.1e-12, b=0.40, c=0.7e-12, v_low=-1.0, v_high=0.0, residual=0.069, points=42)
    fitted = {
        ("pfet", "tt"): good,
        ("pfet", "ss_cold"): cv.Refused("depletion fit residual 0.069 exceeds max_residual 0.05", over),
        ("pfet", "ff_hot"): cv.Refused("no depletion region", None),
    }
    for key in ("cc1_schematic", "cc1_extracted"):
        for corner in ("tt", "ss_cold", "ff_hot"):
            fitted[key, corner] = good
    rows = {(row[0], row[1]): row for row in cv.fit_rows(fitted, ["tt", "ss_cold", "ff_hot"])}
    assert rows["`pfet`", "tt"][7] == "2.00"
    assert rows["`pfet`", "ss_cold"][2:5] == ["3.1000", "0.4000", "0.7000"]
    assert rows["`pfet`", "ss_cold"][7] == "6.90 (over limit)"
    assert rows["`pfet`", "ff_hot"][2:] == ["refused"] * 7
    assert [line.split(" refused: ")[0] for line in cv.refusals(fitted)] == [
        "depletion fit of pfet at ss_cold", "depletion fit of pfet at ff_hot"]
