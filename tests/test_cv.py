# ============================================================================
# test_cv.py  Tests of the C-V sweeps, figures and report
# ============================================================================

import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from kensize import KensizeError, cv, moscap, spice
from kensize.cli import main

CASES    = Path(__file__).parent / "cases"
ROOT     = Path(__file__).parent.parent
NETLISTS = ROOT / "netlist"
AREA     = cv.DEVICE_W * cv.DEVICE_L * 1e-12
EPSILON  = 3.9 * 8.854e-12    # F/m, SiO2


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    """nfet and pfet gate capacitors and the cout and scdm schematics, swept at tt in ngspice."""
    runs = tmp_path_factory.mktemp("devices")
    return cv.sweep_all(["nfet", "pfet", "cout_schematic", "scdm_schematic"], ["tt"], runs, workers=2)


def extracted_stand_ins(folder, cc1=CASES / "cc1_extra_100f.spice", cout=CASES / "cout_extra_1p.spice"):
    """Stand-ins for the extracted netlists, which CI does not build, each with a known extra capacitor."""
    folder.mkdir()
    shutil.copy(cc1, folder / "cc1.spice")
    shutil.copy(cout, folder / "cout.spice")
    shutil.copy(NETLISTS / "scdm.spice", folder / "scdm.spice")
    return folder


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Every sweep and the bias point at tt, with the stand-ins as the extracted views."""
    folder = tmp_path_factory.mktemp("measured")
    extracted = extracted_stand_ins(folder / "extracted")
    return cv.measure(["tt"], folder / "runs", extracted, workers=2)


def params(cell):
    """Sizes of one cell in layout/params.tcl."""
    text = (ROOT / "layout" / "params.tcl").read_text()
    return {key: float(value) for key, value in re.findall(rf"^set {cell}\((\w+)\)\s+(\S+)", text, re.MULTILINE)}


def table_rows(text, header):
    """Rows of the report table whose header line starts with header, as dicts by column."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(header))
    names = [cell.strip() for cell in lines[start].strip("|").split("|")]
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append(dict(zip(names, (cell.strip() for cell in line.strip("|").split("|")))))
    return rows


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
    # Cox = 3.9 x 8.854e-12 F/m / 4.148 nm (toxe of nfet_01v8) = 8.32e-3 F/m2.
    # At 1.2 V the channel is in strong inversion, where C falls a few
    # percent short of Cox (inversion charge centroid, poly depletion).
    # 15% holds that and fails at half or twice the hand value.
    hand = EPSILON / cv.oxide_thickness("nfet_01v8")
    assert hand == pytest.approx(8.32e-3, rel=1e-3)
    assert devices["nfet", "tt"].at(1.2) / AREA == pytest.approx(hand, rel=0.15)


def test_cout_at_the_output_voltage_against_hand_value(devices):
    # 9 fingers of 24 by 6 um in params.tcl make 1296 um2 of gate, and
    # 1296 um2 x 8.32 fF/um2 = 10.8 pF. In strong inversion at 1.2 V the
    # unit reads a few percent under that, as the nfet alone does.
    sizes = params("cout")
    area = sizes["fingers"] * sizes["finger_w"] * sizes["finger_l"] * 1e-12
    hand = area * EPSILON / cv.oxide_thickness("nfet_01v8")
    assert area == pytest.approx(1296e-12)
    assert hand == pytest.approx(10.78e-12, rel=1e-3)
    assert devices["cout_schematic", "tt"].at(cv.VOUT) == pytest.approx(hand, rel=0.15)


def test_scdm_strongly_biased_against_hand_value(devices):
    # P and N at 1.2 V with the joined gates held at 0 V put each MOSCAP at
    # Vgb = -1.2 V. Each has 8 fingers of 10 by 8 um in params.tcl (640 um2),
    # and Cox = 3.9 x 8.854e-12 F/m / 4.23 nm = 8.16 fF/um2 gives 5.22 pF.
    # Two equal capacitors in series give half, 2.61 pF. -1.2 V lies only a
    # few hundred mV past the pfet threshold, where the pfet reads about 0.8
    # of Cox, so the stack must lie between 0.7 and 1.0 of 2.61 pF.
    sizes = params("scdm")
    area = sizes["fingers"] * sizes["finger_w"] * sizes["finger_l"] * 1e-12
    single = area * EPSILON / cv.oxide_thickness("pfet_01v8")
    hand = single / 2
    assert hand == pytest.approx(2.61e-12, rel=2e-3)
    stack = devices["scdm_schematic", "tt"].at(0.0)
    assert 0.7 * hand < stack < 1.02 * hand

    # Two pfets of the same area at the same Vgb, the second route
    pfet = devices["pfet", "tt"].at(-cv.VOUT) / AREA * area
    assert stack == pytest.approx(pfet / 2, rel=0.05)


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


def test_conductive_part_is_left_out():
    current = 1e-6 + 1j * 2 * math.pi * cv.FREQUENCY * 1e-12
    assert cv.capacitances(fake_result([current]), 1) == pytest.approx([1e-12], rel=1e-12)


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

def publish(measured, folder, pending="pending_tt.txt", **changes):
    sweeps, points = measured
    points = {corner: dataclasses.replace(point, **changes) for corner, point in points.items()}
    return cv.publish(sweeps, points, ["tt"], ("2026-01-01", "nokit00"), folder, CASES / pending)


def previous_report(folder):
    folder.mkdir()
    (folder / "cv.md").write_text("previous report\n")
    (folder / "cv_pfet.png").write_bytes(b"previous plot")
    return folder


def untouched(folder):
    return ((folder / "cv.md").read_text() == "previous report\n"
            and (folder / "cv_pfet.png").read_bytes() == b"previous plot"
            and sorted(path.name for path in folder.iterdir()) == ["cv.md", "cv_pfet.png"])


@pytest.fixture(scope="module")
def report(measured, tmp_path_factory):
    folder = tmp_path_factory.mktemp("report")
    path, stood, met = publish(measured, folder)
    return path.read_text(), stood, met, folder


def test_report_at_one_corner(report):
    text, stood, met, folder = report
    assert text.splitlines()[0].startswith("Generated by `kensize cv`")
    assert "Run of 2026-01-01 at commit nokit00, corners tt." in text
    for heading in ("## 3. CC1 bias", "## 4. Fits over the span used", "## 5. SCDM flatness",
                    "## 6. Output capacitor"):
        assert heading in text
    assert "| `cc1_extracted` | tt |" in text
    assert sorted(path.name for path in folder.iterdir()) == [
        "cv.md", "cv_cc1.png", "cv_cout.png", "cv_pfet.png", "cv_scdm.png"]
    assert met == []


def test_extracted_change_follows_a_known_extra_capacitor(measured, report):
    # The stand-ins add 100 fF to CC1 and 1 pF to cout, so the extracted
    # views must read higher by that much and never lower.
    sweeps, points = measured
    text = report[0]
    schematic = sweeps["cc1_schematic", "tt"]
    cc1 = table_rows(text, "| Corner | Schematic least C (pF)")[0]
    assert float(cc1["Change (%)"]) == pytest.approx(100e-15 / schematic.capacitance.min() * 100, rel=0.05)
    assert float(cc1["Change (%)"]) > 5
    assert float(cc1["Shift of the minimum (mV)"]) == 0
    no_load = points["tt"].vgb_no_load
    assert float(cc1["Change at no load (%)"]) == pytest.approx(100e-15 / schematic.at(no_load) * 100, rel=0.05)

    cout = table_rows(text, "| Corner | Schematic at 0 V (pF)")[0]
    expected = 1e-12 / sweeps["cout_schematic", "tt"].at(cv.VOUT) * 100
    assert float(cout["Change at 1.2 V (%)"]) == pytest.approx(expected, rel=0.05)
    assert float(cout["Extracted at 1.2 V (pF)"]) - float(cout["Schematic at 1.2 V (pF)"]) == \
        pytest.approx(1.0, abs=0.01)


def test_single_moscap_column_says_where_its_well_sits(report):
    text = report[0]
    row = table_rows(text, "| Corner | View | SCDM mean (pF)")[0]
    assert "Single MOSCAP, well at VOUT, flatness (%)" in row
    assert "CC1 flatness" not in text


def test_well_bias_of_the_sweeps_is_node_a_at_tt(measured):
    assert cv.WELL == pytest.approx(measured[1]["tt"].node_a, abs=0.025)


def test_report_spans_run_from_full_load_to_no_load(measured, report):
    _, points = measured
    rows = table_rows(report[0], "| Subject | Corner | Span (V)")
    point = points["tt"]
    assert [row["Span (V)"] for row in rows] == [f"{point.vgb_full_load:+.3f} to {point.vgb_no_load:+.3f}"] * 3
    compared = table_rows(report[0], "| Corner | Load | Simulated (V)")
    assert [row["Load"] for row in compared] == ["no load", "10 mA"]


def test_listed_residual_miss_stands_with_its_best_figure(report):
    text, stood = report[0], report[1]
    assert stood and all(" at tt refused: span fit residual" in reason for reason in stood)
    assert "(over limit)" in text


def test_unlisted_residual_miss_fails_and_leaves_the_report(measured, tmp_path):
    reports = previous_report(tmp_path / "reports")
    with pytest.raises(KensizeError, match="holds no row kensize:study:cv_fits_tt"):
        publish(measured, reports, "pending_none.txt")
    assert untouched(reports)


def test_refusal_of_another_kind_fails_even_when_listed(measured, tmp_path):
    # A span of 50 mV holds two sweep points, too few to fit
    reports = previous_report(tmp_path / "reports")
    point = measured[1]["tt"]
    with pytest.raises(KensizeError, match="(?s)report not written.*only 2 points lie in the span"):
        publish(measured, reports, vsg_no_load=point.vsg_full_load - 0.05)
    assert untouched(reports)


def test_command_exit_status_follows_the_pending_list(measured, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cv, "measure", lambda *arguments, **options: measured)
    arguments = ["cv", "--corners", "tt", "--runs", str(tmp_path / "runs"), "--extracted", str(tmp_path)]
    reports = previous_report(tmp_path / "refused")
    assert main(arguments + ["--reports", str(reports), "--pending", str(CASES / "pending_none.txt")]) == 1
    assert "holds no row kensize:study:cv_fits_tt" in capsys.readouterr().err
    assert untouched(reports)

    reports = tmp_path / "written"
    assert main(arguments + ["--reports", str(reports), "--pending", str(CASES / "pending_tt.txt")]) == 0
    assert "(listed in the pending list)" in capsys.readouterr().err
    assert (reports / "cv.md").is_file()


def test_cell_with_no_depletion_region_exits_non_zero(tmp_path):
    extracted = extracted_stand_ins(tmp_path / "extracted", CASES / "cc1_linear.spice")
    reports = previous_report(tmp_path / "reports")
    code = main(["cv", "--corners", "tt", "--reports", str(reports), "--runs", str(tmp_path / "runs"),
                 "--extracted", str(extracted), "--workers", "2", "--pending", str(CASES / "pending_tt.txt")])
    assert code == 1
    assert untouched(reports)


def test_failed_sweep_leaves_the_report_untouched(tmp_path):
    extracted = extracted_stand_ins(tmp_path / "extracted", CASES / "nokit_cc1.spice")
    reports = previous_report(tmp_path / "reports")
    with pytest.raises(spice.SimulationError, match="(?s)1 of 8 ngspice runs failed.*cc1_extracted.*unknown subckt"):
        cv.characterise(["tt"], reports, tmp_path / "runs", extracted, workers=2, pending=CASES / "pending_tt.txt")
    assert untouched(reports)


def test_run_that_cannot_be_named_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    reports = previous_report(tmp_path / "reports")
    with pytest.raises(KensizeError, match="cannot name the run: git rev-parse"):
        cv.characterise(["tt"], reports, tmp_path / "runs", tmp_path, workers=1, root=tmp_path)
    assert untouched(reports)
    assert not (tmp_path / "runs").exists()


@pytest.mark.xfail(strict=True, reason="at tt the span from 10 mA to no load reaches the knee towards accumulation, "
                                       "and the parabola misses it by about 6% RMS, above the 5% that fit_span "
                                       "accepts")
def test_span_parabola_holds_at_tt(measured):
    sweeps, points = measured
    for key in cv.FIT_KEYS:
        assert not isinstance(cv.fits(sweeps, points)[key, "tt"], cv.Refused), key


@pytest.mark.xfail(strict=True, reason="at ss_cold the pfet valley is lopsided and the parabola misses it by "
                                       "about 7% RMS, above the 5% that fit_depletion accepts")
def test_depletion_parabola_holds_at_ss_cold(tmp_path):
    sweep = cv.sweep_all(["pfet"], ["ss_cold"], tmp_path, workers=1)["pfet", "ss_cold"]
    moscap.fit_depletion(sweep.vgb, sweep.capacitance)


# ----------------------------------------------------------------------------
# Refusals and the pending list
# ----------------------------------------------------------------------------

GOOD = moscap.SpanFit(a=3.0e-12, b=0.45, c=0.8e-12, v_low=-0.08, v_high=0.4, residual=0.02, points=20)
OVER = moscap.SpanFit(a=-4.8e-12, b=-0.65, c=3.6e-12, v_low=-0.08, v_high=0.4, residual=0.061, points=20)


def test_fit_over_its_residual_limit_is_reported_with_its_figures():
    fitted = {
        ("pfet", "tt"): GOOD,
        ("pfet", "ss_cold"): cv.Refused("span fit residual 0.061 exceeds max_residual 0.05", OVER),
        ("pfet", "ff_hot"): cv.Refused("only 2 points lie in the span", None),
    }
    for key in ("cc1_schematic", "cc1_extracted"):
        for corner in ("tt", "ss_cold", "ff_hot"):
            fitted[key, corner] = GOOD
    rows = {(row[0], row[1]): row for row in cv.fit_rows(fitted, ["tt", "ss_cold", "ff_hot"])}
    assert rows["`pfet`", "tt"][6] == "2.00"
    assert rows["`pfet`", "ss_cold"][2:6] == ["-0.080 to +0.400", "-4.8000", "-0.6500", "3.6000"]
    assert rows["`pfet`", "ss_cold"][6] == "6.10 (over limit)"
    assert rows["`pfet`", "ff_hot"][2:8] == ["refused"] * 6
    assert [line.split(" refused: ")[0] for line in cv.refusals(fitted)] == [
        "span fit of pfet at ss_cold", "span fit of pfet at ff_hot"]


@pytest.mark.parametrize("listed, blocked", [
    (set(), ["ss_cold", "ff_hot"]),
    ({"ss_cold"}, ["ff_hot"]),
    ({"ss_cold", "ff_hot"}, ["ff_hot"]),
])
def test_only_a_listed_residual_miss_stands(listed, blocked):
    fitted = {
        ("pfet", "tt"): GOOD,
        ("pfet", "ss_cold"): cv.Refused("span fit residual 0.061 exceeds max_residual 0.05", OVER),
        ("pfet", "ff_hot"): cv.Refused("only 2 points lie in the span", None),
    }
    found = cv.blocking(fitted, listed)
    assert [line.split(" at ")[1].split(" ")[0] for line in found] == blocked


@pytest.mark.parametrize("order", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_listed_corner_that_meets_is_named_in_either_order(order):
    fitted = {("pfet", corner): GOOD for corner in order}
    fitted["cc1_schematic", "ss_cold"] = cv.Refused("span fit residual 0.061", OVER)
    assert cv.stale(fitted, {"tt", "ss_cold"}, order) == ["tt"]
    assert cv.stale(fitted, {"ss_cold"}, order) == []


def test_pending_rows_of_the_fits_are_read():
    assert cv.listed_corners(CASES / "pending_tt.txt") == {"tt"}
    assert cv.listed_corners(CASES / "pending_none.txt") == set()


@pytest.mark.parametrize("name, phrase", [
    ("pending_no_reason.txt", "row kensize:study:cv_fits_tt gives no reason"),
    ("pending_nokit_corner.txt", "row kensize:study:cv_fits_nokit names no corner"),
    ("pending_twice.txt", "row kensize:study:cv_fits_tt is listed twice"),
    ("nokit_pending.txt", "cannot read the pending list"),
])
def test_garbled_pending_list_fails(name, phrase):
    with pytest.raises(KensizeError, match=phrase):
        cv.listed_corners(CASES / name)


def test_the_project_pending_list_is_read():
    cv.listed_corners()
