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
    """nfet and pfet gate capacitors and the cout and both SCDM schematics, swept at tt in ngspice."""
    runs = tmp_path_factory.mktemp("devices")
    return cv.sweep_all(["nfet", "pfet", "cout_schematic", "scdm_schematic", "scdm_joined_schematic"], ["tt"], runs,
                        workers=2)


def extracted_stand_ins(folder, cc1=CASES / "cc1_extra_100f.spice", cout=CASES / "cout_extra_1p.spice"):
    """Stand-ins for the extracted netlists, which CI does not build, each with a known extra capacitor."""
    folder.mkdir()
    shutil.copy(cc1, folder / "cc1.spice")
    shutil.copy(cout, folder / "cout.spice")
    for cell in cv.STACKS:
        shutil.copy(NETLISTS / f"{cell}.spice", folder / f"{cell}.spice")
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


def stack_sweep(flatness, corner="tt", name=cv.STACK, view="schematic"):
    """An SCDM sweep that bends up towards accumulation over node S, with the given flatness there."""
    subject = cv.subjects()[f"{name}_{view}"]
    vgb = cv.bias_points(subject.start, subject.stop)
    moving = subject.hold + vgb
    low, high = cv.NODE_S
    shape = np.sqrt(np.clip((moving - low) / (high - low), 0, 1))
    inside = (moving >= low - 1e-9) & (moving <= high + 1e-9)
    rise = flatness / (1 - flatness * np.mean(shape[inside]))
    capacitance = 2e-12 * (1 + rise * shape)
    return cv.Sweep(subject, corner, vgb, capacitance, Path("nokit_run"), np.zeros_like(vgb))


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


def scdm_area(side):
    """Gate area in m2 of the SCDM MOSCAP on P or on N, from layout/params.tcl."""
    sizes = params("scdm")
    return sizes["fingers"] * sizes[f"{side}_finger_w"] * sizes["finger_l"] * 1e-12


def test_scdm_netlist_matches_the_drawn_sizes():
    # XM1 on P and XM2 on N, in both stacks
    for cell in cv.STACKS:
        text = (NETLISTS / f"{cell}.spice").read_text()
        sizes = re.findall(r"sky130_fd_pr__pfet_01v8 L=(\S+) W=(\S+) nf=1 m=(\d+)", text)
        assert len(sizes) == 2
        for (length, width, count), side in zip(sizes, ["p", "n"]):
            assert float(length) * float(width) * int(count) * 1e-12 == pytest.approx(scdm_area(side))


def test_scdm_in_accumulation_against_hand_value(devices):
    # With X at VSS and P and N at 1.2 V, both MOSCAPs sit at Vgb = +1.2 V,
    # in accumulation. The P device has 8 fingers of 20 by 8 um (1280 um2)
    # and the N device 8 of 6.25 by 8 um (400 um2). Cox = 3.9 x 8.854e-12
    # F/m / 4.23 nm = 8.16 fF/um2 gives 10.45 and 3.27 pF, 2.49 pF in series.
    # In accumulation the pfet reads within a few percent of Cox, so 10%
    # holds and fails at half or twice the hand value.
    cox = EPSILON / cv.oxide_thickness("pfet_01v8")
    upper, lower = scdm_area("p") * cox, scdm_area("n") * cox
    hand = upper * lower / (upper + lower)
    assert hand == pytest.approx(2.49e-12, rel=3e-3)
    assert devices["scdm_schematic", "tt"].at(0.0) == pytest.approx(hand, rel=0.10)


def test_scdm_against_two_pfets_in_series(devices):
    # At the bottom of node S, P = 0.3 V, the P device sits at Vgb = 0.3 V and
    # the N device at 1.2 V, each less V(X). The pfet sweep of 40 um2 scaled
    # to each device's area gives C1 and C2 there, and C1 C2 / (C1 + C2) must
    # match the stack. The lengths (4 and 8 um) and widths carry different
    # overlap shares, about 1%, so 3% holds and a factor of 2 or a lost
    # device fails.
    stack, pfet = devices["scdm_schematic", "tt"], devices["pfet", "tt"]
    index = int(np.argmin(abs(stack.moving - cv.NODE_S[0])))
    assert stack.moving[index] == pytest.approx(0.3)
    inner = stack.inner[index]
    upper = pfet.at(0.3 - inner) * scdm_area("p") / AREA
    lower = pfet.at(cv.VOUT - inner) * scdm_area("n") / AREA
    series = upper * lower / (upper + lower)
    assert stack.capacitance[index] == pytest.approx(series, rel=0.03)


def test_inner_node_sits_at_vss(devices):
    # Nothing drives X but the hold and reset devices, so it settles at VSS
    # and every well of the chosen stack sits on the substrate level.
    for cell in cv.STACKS:
        inner = devices[f"{cell}_schematic", "tt"].inner
        assert inner.size == 73
        assert np.all(abs(inner) < 1e-3)


def test_chosen_stack_meets_the_limit_and_the_joined_one_does_not(devices):
    chosen, joined = devices["scdm_schematic", "tt"], devices["scdm_joined_schematic", "tt"]
    assert cv.flat_enough(cv.scdm_flatness(chosen), "chosen")
    assert not cv.flat_enough(cv.scdm_flatness(joined), "joined")
    assert cv.flatness_misses({("scdm_schematic", "tt"): chosen, ("scdm_joined_schematic", "tt"): joined}) == []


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


@pytest.mark.parametrize("cell", cv.STACKS)
def test_scdm_deck_leaves_x_to_its_hold_device(cell):
    deck = cv.deck(cv.subjects()[f"{cell}_schematic"], spice.corner("tt"), NETLISTS / f"{cell}.spice")
    assert set(levels(deck, "Vhold")) == {cv.VOUT}
    moving = levels(deck, "Vmove")
    assert min(moving) <= cv.NODE_S[0] and max(moving) >= cv.NODE_S[1]
    assert min(moving) == pytest.approx(0.0) and max(moving) == pytest.approx(1.8)

    # P, N, RST and VSS in port order, and no source on the inner node
    copies = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert copies[0] == ["X0", "move0", "hold0", "0", "0", cell]
    assert not [line for line in deck.splitlines() if line.startswith("V") and ".x" in line.lower()]
    assert "let inner72 = v(x72.x)" in deck
    assert deck.index("\nop\n") < deck.index("\nac ")


def test_cc1_substrate_port_is_tied_to_zero():
    deck = cv.deck(cv.subjects()["cc1_schematic"], spice.corner("tt"), NETLISTS / "cc1.spice")
    copies = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert copies[0] == ["X0", "move0", "hold0", "0", "cc1"]
    assert "\nop\n" not in deck


def test_inner_node_missing_from_the_netlist_fails(tmp_path):
    # An extracted stack whose inner net lost its label
    path = tmp_path / "scdm.spice"
    path.write_text(re.sub(r"\bX\b", "n7", (NETLISTS / "scdm.spice").read_text()))
    assert "XM3 n7 VSS" in path.read_text()
    with pytest.raises(KensizeError, match="subcircuit scdm has no node X.*label that net X"):
        cv.netlist(cv.subjects()["scdm_extracted"], tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "scdm_joined.spice").write_text((NETLISTS / "scdm.spice").read_text())
    with pytest.raises(KensizeError, match="has no subcircuit scdm_joined"):
        cv.netlist(cv.subjects()["scdm_joined_extracted"], tmp_path)


def test_missing_operating_point_of_x_fails():
    result = spice.Result(Path("nokit_run"), {}, {"inner0": 0.0, "inner2": 0.0})
    with pytest.raises(spice.SimulationError, match="no operating point inner1"):
        cv.inner_levels(result, 3)


def test_unknown_subject_fails(tmp_path):
    with pytest.raises(KensizeError, match="unknown C-V subject nokit_cap"):
        cv.sweep_all(["nokit_cap"], ["tt"], tmp_path)


@pytest.mark.parametrize("cell", ["cc1", *cv.STACKS])
def test_missing_extracted_netlist_fails(tmp_path, cell):
    with pytest.raises(KensizeError, match=f"extracted netlist .*/{cell}.spice is missing.*signoff extract "
                                           f"signoff/ldo.toml {cell}\\)"):
        cv.netlist(cv.subjects()[f"{cell}_extracted"], tmp_path)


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
    voltage = np.array([0.2, 0.3, 0.9, 1.6, 1.7])
    capacitance = np.array([9.0, 1.0, 2.0, 3.0, 9.0])
    assert cv.flatness(voltage, capacitance, cv.NODE_S, "hand") == pytest.approx(1.0)
    assert cv.flatness(voltage[::-1], capacitance[::-1], cv.NODE_S, "hand") == pytest.approx(1.0)


@pytest.mark.parametrize("low, high", [(0.31, 1.6), (0.3, 1.59)])
def test_flatness_span_not_covered_fails(low, high):
    voltage = np.linspace(low, high, 25)
    with pytest.raises(KensizeError, match="short of the span 0.3 to 1.6 V"):
        cv.flatness(voltage, np.ones_like(voltage), cv.NODE_S, "short")


def test_flatness_needs_three_points():
    with pytest.raises(KensizeError, match="only 2 points"):
        cv.flatness([0.3, 1.6], [1.0, 2.0], cv.NODE_S, "sparse")


def test_single_moscap_span_is_taken_around_the_output_voltage():
    vgb = cv.bias_points(-1.8, 1.8)
    capacitance = np.where((vgb >= -0.9 - 1e-9) & (vgb <= 0.4 + 1e-9), 1.0 + (vgb > 0), 50.0)
    sweep = cv.Sweep(cv.subjects()["cc1_schematic"], "tt", vgb, capacitance, Path("nokit_run"))
    inside = (vgb >= -0.9 - 1e-9) & (vgb <= 0.4 + 1e-9)
    assert cv.single_flatness(sweep) == pytest.approx((2 - 1) / np.mean(capacitance[inside]))


def test_node_s_range_of_the_stack():
    assert cv.NODE_S == (0.3, 1.6)
    assert cv.FLATNESS_LIMIT == 0.15


@pytest.mark.parametrize("value, meets", [(0.1499, True), (0.15, True), (0.1501, False)])
def test_flatness_limit_on_each_side(value, meets):
    assert cv.flat_enough(value, "edge") is meets


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -0.01])
def test_flatness_that_is_no_figure_fails(value):
    with pytest.raises(KensizeError, match="is not a figure"):
        cv.flat_enough(value, "garbled")


@pytest.mark.parametrize("flatness, misses", [(0.1499, 0), (0.1501, 1)])
def test_stack_just_inside_and_just_past_the_limit(flatness, misses):
    sweep = stack_sweep(flatness)
    assert cv.scdm_flatness(sweep) == pytest.approx(flatness, rel=1e-9)
    found = cv.flatness_misses({("scdm_schematic", "tt"): sweep})
    assert len(found) == misses
    if misses:
        assert found == ["flatness of scdm_schematic at tt is 15.0%, over the limit of 15%"]


@pytest.mark.parametrize("order", [["tt", "ff_hot"], ["ff_hot", "tt"]])
def test_only_the_corner_past_the_limit_is_named_in_either_order(order):
    values = {"tt": 0.10, "ff_hot": 0.16}
    sweeps = {("scdm_schematic", corner): stack_sweep(values[corner], corner) for corner in order}
    assert cv.flatness_misses(sweeps) == ["flatness of scdm_schematic at ff_hot is 16.0%, over the limit of 15%"]


def test_alternative_stack_is_never_judged():
    sweeps = {("scdm_joined_schematic", "tt"): stack_sweep(0.5, name=cv.ALTERNATIVE),
              ("scdm_schematic", "tt"): stack_sweep(0.1)}
    assert cv.flatness_misses(sweeps) == []
    fitted = {("scdm_schematic", "tt"): GOOD, ("scdm_joined_schematic", "tt"): cv.Refused("only 2 points", None)}
    assert list(cv.chosen(fitted)) == [("scdm_schematic", "tt")]


def test_stack_fit_runs_over_node_s_against_p():
    sweep = stack_sweep(0.1)
    fit = cv.stack_fits({("scdm_schematic", "tt"): sweep})["scdm_schematic", "tt"]
    assert (fit.v_low, fit.v_high) == cv.NODE_S
    assert fit.points == 53
    assert fit.residual < 0.01
    assert fit.a * (1.0 + fit.b) ** 2 + fit.c == pytest.approx(np.interp(1.0, sweep.moving, sweep.capacitance),
                                                              rel=0.01)


def test_straight_stack_is_refused_with_no_figures():
    sweep = stack_sweep(0.1)
    sweep.capacitance = 2e-12 + 0.1e-12 * sweep.moving
    fit = cv.stack_fits({("scdm_schematic", "tt"): sweep})["scdm_schematic", "tt"]
    assert isinstance(fit, cv.Refused) and fit.best is None and "straight line" in fit.reason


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

# The span of the earlier 2320 um pass device at tt, V_SG of 0.658 V at no
# load and 1.146 V at 10 mA, reaches the knee towards accumulation, where the
# parabola misses by about 6% RMS. The report tests take it, so the listed
# residual miss keeps a case now that the drawn device's span fits.
KNEE_SPAN = {"vsg_no_load": 0.6582, "vsg_full_load": 1.1464}


def at_knee(measured):
    sweeps, points = measured
    return sweeps, {corner: dataclasses.replace(point, **KNEE_SPAN) for corner, point in points.items()}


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
    path, stood, met = publish(at_knee(measured), folder)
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


def test_report_gives_both_stacks_in_both_views(measured, report):
    sweeps = measured[0]
    text = report[0]
    rows = table_rows(text, "| Corner | View | SCDM mean (pF)")
    assert [(row["Corner"], row["View"]) for row in rows] == [("tt", "schematic"), ("tt", "extracted")]
    for row in rows:
        chosen = sweeps[f"scdm_{row['View']}", "tt"]
        assert float(row["SCDM flatness (%)"]) == pytest.approx(cv.scdm_flatness(chosen) * 100, abs=0.05)
        assert row["Gates joined, flatness (%)"].endswith("(over limit)")

    levels = table_rows(text, "| Corner | View | V(X), SCDM (mV)")
    assert len(levels) == 2
    fits = table_rows(text, "| Subject | Corner | a (pF/V2)")
    assert [row["Subject"] for row in fits] == ["`scdm_schematic`", "`scdm_extracted`", "`scdm_joined_schematic`",
                                                "`scdm_joined_extracted`"]
    assert not fits[0]["Residual (%)"].endswith("(over limit)")


def test_report_names_the_ports_tied_to_zero(report):
    rows = {row["Subject"]: row for row in table_rows(report[0], "| Subject | Moving plate")}
    assert rows["`cc1`"]["Tied to 0 V"] == "VSS"
    assert rows["`scdm`"]["Tied to 0 V"] == rows["`scdm_joined`"]["Tied to 0 V"] == "RST, VSS"
    assert rows["`pfet`"]["Tied to 0 V"] == "none"


def with_stack(measured, flatness):
    sweeps, points = measured
    sweeps = dict(sweeps)
    sweeps["scdm_extracted", "tt"] = stack_sweep(flatness, view="extracted")
    return sweeps, points


def test_chosen_stack_past_the_limit_fails_unless_listed(measured, tmp_path):
    reports = previous_report(tmp_path / "reports")
    with pytest.raises(KensizeError, match="flatness of scdm_extracted at tt is 15.0%, over the limit of 15%, and "
                                           "the pending list holds no row kensize:cell:scdm_flatness"):
        publish(with_stack(at_knee(measured), 0.1501), reports)
    assert untouched(reports)

    path, stood, leaving = publish(with_stack(at_knee(measured), 0.1501), tmp_path / "listed",
                                   "pending_tt_flatness.txt")
    assert stood[-1] == "flatness of scdm_extracted at tt is 15.0%, over the limit of 15%"
    row = table_rows(path.read_text(), "| Corner | View | SCDM mean (pF)")[1]
    assert row["SCDM flatness (%)"] == "15.0 (over limit)"
    assert leaving == []


def test_chosen_stack_just_inside_the_limit_is_written(measured, tmp_path):
    path, stood, _ = publish(with_stack(at_knee(measured), 0.1499), tmp_path / "reports")
    assert not [reason for reason in stood if "flatness" in reason]
    row = table_rows(path.read_text(), "| Corner | View | SCDM mean (pF)")[1]
    assert row["SCDM flatness (%)"] == "15.0"


def test_well_bias_of_the_sweeps_is_node_a_at_tt(measured):
    assert cv.WELL == pytest.approx(measured[1]["tt"].node_a, abs=0.025)


def test_report_spans_run_from_full_load_to_no_load(measured, report):
    _, points = at_knee(measured)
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
        publish(at_knee(measured), reports, "pending_none.txt")
    assert untouched(reports)


def test_refusal_of_another_kind_fails_even_when_listed(measured, tmp_path):
    # A span of 50 mV holds two sweep points, too few to fit
    reports = previous_report(tmp_path / "reports")
    point = measured[1]["tt"]
    with pytest.raises(KensizeError, match="(?s)report not written.*only 2 points lie in the span"):
        publish(measured, reports, vsg_no_load=point.vsg_full_load - 0.05)
    assert untouched(reports)


def test_command_exit_status_follows_the_pending_list(measured, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cv, "measure", lambda *arguments, **options: at_knee(measured))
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
    with pytest.raises(spice.SimulationError, match="(?s)1 of 10 ngspice runs failed.*cc1_extracted.*unknown subckt"):
        cv.characterise(["tt"], reports, tmp_path / "runs", extracted, workers=2, pending=CASES / "pending_tt.txt")
    assert untouched(reports)


def test_run_that_cannot_be_named_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    reports = previous_report(tmp_path / "reports")
    with pytest.raises(KensizeError, match="cannot name the run: git rev-parse"):
        cv.characterise(["tt"], reports, tmp_path / "runs", tmp_path, workers=1, root=tmp_path)
    assert untouched(reports)
    assert not (tmp_path / "runs").exists()


def test_span_parabola_holds_at_tt(measured):
    sweeps, points = measured
    for key in cv.FIT_KEYS:
        assert not isinstance(cv.fits(sweeps, points)[key, "tt"], cv.Refused), key


def test_span_parabola_misses_at_the_knee(measured):
    sweeps, points = at_knee(measured)
    for key in cv.FIT_KEYS:
        fit = cv.fits(sweeps, points)[key, "tt"]
        assert isinstance(fit, cv.Refused) and "span fit residual" in fit.reason, key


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


def test_pending_row_of_the_flatness_is_read():
    assert cv.flatness_listed(CASES / "pending_tt_flatness.txt")
    assert not cv.flatness_listed(CASES / "pending_tt.txt")


@pytest.mark.parametrize("name, phrase", [
    ("pending_flatness_no_reason.txt", "row kensize:cell:scdm_flatness gives no reason"),
    ("pending_flatness_twice.txt", "row kensize:cell:scdm_flatness is listed twice"),
    ("nokit_pending.txt", "cannot read the pending list"),
])
def test_garbled_flatness_row_fails(name, phrase):
    with pytest.raises(KensizeError, match=phrase):
        cv.flatness_listed(CASES / name)


FIVE = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


@pytest.mark.parametrize("corners", [FIVE, FIVE[::-1]])
def test_flatness_row_leaves_after_every_corner_in_either_order(corners):
    fitted = {("scdm_schematic", corner): GOOD for corner in corners}
    assert cv.leaving(fitted, set(), [], True, corners, FIVE) == [cv.FLATNESS_ROW]
    assert cv.leaving(fitted, set(), [], False, corners, FIVE) == []
    assert cv.leaving(fitted, set(), ["flatness of scdm_schematic at ff_hot is 16.0%"], True, corners, FIVE) == []
    assert cv.leaving(fitted, set(), [], True, corners[:4], FIVE) == []


def test_fit_row_and_flatness_row_leave_together():
    fitted = {("scdm_schematic", corner): GOOD for corner in FIVE}
    assert cv.leaving(fitted, {"ss_cold"}, [], True, FIVE, FIVE) == ["kensize:study:cv_fits_ss_cold",
                                                                      cv.FLATNESS_ROW]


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
    cv.flatness_listed()
