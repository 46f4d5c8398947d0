# ============================================================================
# test_guard_ring.py  Tests of the guard ring check
# ============================================================================

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layouts

SCRIPT = Path(__file__).resolve().parents[1] / "checks" / "guard_ring.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

GAP_PASS = re.compile(r"largest contact gap (\d+\.\d+) um")
GAP_FAIL = re.compile(r"contact gap (\d+\.\d+) um exceeds")


def check(path, *arguments):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), *arguments],
                            capture_output=True, text=True)
    assert "Traceback" not in result.stderr, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    return result.returncode, lines[0]


def drawn(tmp_path, **options):
    path = tmp_path / "pass_array.gds"
    layouts.draw(path, **options)
    return path


def assert_fails(outcome, phrase):
    code, line = outcome
    assert code == 1, line
    assert line.startswith("guard_ring: FAIL "), line
    assert phrase in line, line


def assert_error(outcome, phrase):
    code, line = outcome
    assert code == 2, line
    assert line.startswith("guard_ring: ERROR "), line
    assert phrase in line, line


# ----------------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    code, line = check(drawn(tmp_path))
    assert code == 0, line
    assert line.startswith("guard_ring: PASS ring "), line
    assert "encloses 8 pass devices" in line
    assert "net VSS" in line


def test_devices_in_a_subcell_pass(tmp_path):
    code, line = check(drawn(tmp_path, nested=True), "--cell", "pass_array")
    assert code == 0, line
    assert "encloses 8 pass devices" in line


@pytest.mark.parametrize("layer", [(67, 5), (68, 16), (70, 5)])
def test_label_on_any_metal_passes(tmp_path, layer):
    code, line = check(drawn(tmp_path, label_layer=layer))
    assert code == 0, line


def test_named_net_is_honoured(tmp_path):
    code, line = check(drawn(tmp_path, label="AVSS"), "--net", "AVSS")
    assert code == 0, line
    assert "net AVSS" in line


# ----------------------------------------------------------------------------
# Contact gaps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("allowed", [1.0, 0.6])
@pytest.mark.parametrize("excess, expected", [(0.05, 1), (-0.05, 0)])
def test_contact_gap_at_the_limit(tmp_path, allowed, excess, expected):
    gap = round((allowed + excess) * 1000)
    code, line = check(drawn(tmp_path, gaps=[(2000, gap)]),
                       "--max-contact-gap", str(allowed))
    assert code == expected, line
    if expected:
        assert f"contact gap {gap / 1000:.3f} um exceeds {allowed:.3f} um" in line


@pytest.mark.parametrize("first, second", [(600, 800), (800, 600)])
def test_largest_passing_gap_is_reported(tmp_path, first, second):
    code, line = check(drawn(tmp_path, gaps=[(1000, first), (3000, second)]))
    assert code == 0, line
    assert float(GAP_PASS.search(line).group(1)) == pytest.approx(0.8, abs=0.001)


@pytest.mark.parametrize("first, second", [(1200, 1400), (1400, 1200)])
def test_largest_failing_gap_is_reported(tmp_path, first, second):
    outcome = check(drawn(tmp_path, gaps=[(1000, first), (3000, second)]))
    assert_fails(outcome, "contact gap")
    assert float(GAP_FAIL.search(outcome[1]).group(1)) == pytest.approx(1.4, abs=0.001)


def test_reported_figures_match_hand_calculation(tmp_path):
    code, line = check(drawn(tmp_path, gaps=[(2000, 730)]))
    assert code == 0, line

    # Diff 8 x 0.5 + 0.25 = 4.25 um by 1.0 um, then nwell 0.18, space 0.5
    # and ring 0.41 on every side.
    width = 4.25 + 2 * (0.18 + 0.5 + 0.41)
    height = 1.0 + 2 * (0.18 + 0.5 + 0.41)
    size = re.search(r"ring (\d+\.\d+) x (\d+\.\d+) um", line)
    assert float(size.group(1)) == pytest.approx(width, abs=0.005)
    assert float(size.group(2)) == pytest.approx(height, abs=0.005)
    assert float(GAP_PASS.search(line).group(1)) == pytest.approx(0.73, abs=0.005)


def test_gap_is_located_at_its_middle(tmp_path):
    outcome = check(drawn(tmp_path, gaps=[(2000, 1050)]))
    assert_fails(outcome, "contact gap 1.050 um")

    # Opening starts at x = -0.68 um, the bottom centre line is at -0.885 um
    x = -0.68 + 2.0 + 1.05 / 2
    where = re.search(r"near \((-?\d+\.\d+), (-?\d+\.\d+)\)", outcome[1])
    assert float(where.group(1)) == pytest.approx(x, abs=0.005)
    assert float(where.group(2)) == pytest.approx(-0.885, abs=0.005)


# ----------------------------------------------------------------------------
# Open, missing and misplaced rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width", [5, 500])
def test_tap_break_fails(tmp_path, width):
    assert_fails(check(drawn(tmp_path, tap_break=width)), "no closed guard ring")


@pytest.mark.parametrize("width", [5, 500])
def test_li1_break_fails(tmp_path, width):
    assert_fails(check(drawn(tmp_path, li1_break=width)), "li1 over the guard ring is open")


def test_tap_joined_at_one_corner_fails(tmp_path):
    assert_fails(check(drawn(tmp_path, corner_touch=True)), "no closed guard ring")


def test_missed_finger_fails(tmp_path):
    assert_fails(check(drawn(tmp_path, outside_finger=True)), "does not enclose 1 of 9 pass devices")


def test_absent_ring_fails(tmp_path):
    assert_fails(check(drawn(tmp_path, ring=False)), "no closed guard ring")


# ----------------------------------------------------------------------------
# Ring net
# ----------------------------------------------------------------------------

def test_ring_on_wrong_net_fails(tmp_path):
    assert_fails(check(drawn(tmp_path, label="S")), "is on net S, not VSS")


def test_ring_shorted_to_other_label_fails(tmp_path):
    assert_fails(check(drawn(tmp_path, short_label="S")), "net VSS is shorted to S")


def test_unlabelled_ring_fails(tmp_path):
    assert_fails(check(drawn(tmp_path, label="")), "carries no net label")


# ----------------------------------------------------------------------------
# Unusable input
# ----------------------------------------------------------------------------

def test_missing_gds_is_an_error(tmp_path):
    assert_error(check(tmp_path / "absent.gds"), "does not exist")


def test_random_bytes_are_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_error(check(path), "is not a GDS stream")


def test_truncated_gds_is_an_error(tmp_path):
    whole = drawn(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_error(check(path), "cannot read GDS file")


def test_empty_file_is_an_error(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_error(check(path), "is not a GDS stream")


def test_missing_cell_is_an_error(tmp_path):
    assert_error(check(drawn(tmp_path), "--cell", "cc1"), "cell cc1 is not in")


def test_two_top_cells_need_a_name(tmp_path):
    path = drawn(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    assert_error(check(path), "has 2 top cells")


def test_no_pass_device_is_an_error(tmp_path):
    assert_error(check(drawn(tmp_path, pfet=False)), "has no pass device")


def test_bad_gap_limit_is_an_error(tmp_path):
    assert_error(check(drawn(tmp_path), "--max-contact-gap", "-1"), "not a positive length")
