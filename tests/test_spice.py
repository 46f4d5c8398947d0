# ============================================================================
# test_spice.py  Tests of the ngspice runner and corner headers
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kensize import KensizeError, spice

CASES = Path(__file__).parent / "cases"
KIT   = "/opt/pdk/sky130A/libs.tech/combined"


def case(name, **fields):
    text = (CASES / name).read_text()
    for key, value in fields.items():
        text = text.replace("{" + key + "}", str(value))
    return text


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_come_from_the_specification():
    corners = spice.corners()
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert corners["tt"] == spice.Corner("tt", "tt", 1.8, 27.0, "nom", "nom")
    assert corners["ss_cold"] == spice.Corner("ss_cold", "ss", 1.6, -40.0, "high", "high")


def test_unknown_corner_lists_the_known_ones():
    with pytest.raises(KensizeError, match="unknown corner 'nokit_corner'.*tt, ss_cold, ss_hot, ff_cold, ff_hot"):
        spice.corner("nokit_corner")


def test_missing_specification_fails(tmp_path):
    with pytest.raises(KensizeError, match="cannot read the specification"):
        spice.corners(tmp_path / "nokit.limits.toml")


def test_garbled_specification_fails():
    with pytest.raises(KensizeError, match="not valid TOML"):
        spice.corners(CASES / "garbled.limits.toml")


@pytest.mark.parametrize("entry, message", [
    ('name = "x"\nprocess = "tt"\nvdd = 1.8', "has no temp"),
    ('name = "x"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27', "process 'nokit'"),
    ('name = "x"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "nokit"', "res 'nokit'"),
])
def test_bad_corner_entry_fails(tmp_path, entry, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(f"[[corner]]\n{entry}\n")
    with pytest.raises(KensizeError, match=message):
        spice.corners(limits)


def test_specification_without_corners_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(KensizeError, match="no \\[\\[corner\\]\\]"):
        spice.corners(limits)


# ----------------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------------

def test_ff_hot_header_includes_the_kit_files_in_order(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    lines = spice.model_header(spice.corner("ff_hot")).splitlines()
    expected = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {KIT}/continuous/{name}" for name in (
            "parameters_fet_ff.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
            "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
            "models_resistors.spice", "models_capacitors.spice")),
        f".include {KIT}/corners/ff.spice",
        f".include {KIT}/corners/ff/specialized_cells.spice",
        f".include {KIT}/rescap/res_low__cap_low.spice",
        f".include {KIT}/rescap/res_low__cap_low__lin.spice",
    ]
    assert lines[:len(expected)] == expected
    assert ".temp 125" in lines


def test_typical_corner_uses_the_nom_files(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    names = [path.name for path in spice.model_files(spice.corner("tt"))]
    assert names[:3] == ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice"]
    assert names[-2:] == ["res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"]


def test_missing_pdk_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KensizeError, match="missing PDK model file .*nokit/sky130A.*parameters_fet_tt.spice"):
        spice.model_header(spice.corner("tt"))


def test_one_missing_pdk_file_is_named(tmp_path):
    for name in ("tt", "ss_cold"):
        for path in spice.model_files(spice.corner(name), "/opt/pdk"):
            copy = tmp_path / path.relative_to("/opt/pdk")
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text("")
    (tmp_path / "sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice").unlink()
    spice.model_files(spice.corner("tt"), tmp_path)
    with pytest.raises(KensizeError, match="ss_cold: missing PDK model file .*res_high__cap_high__lin.spice$"):
        spice.model_files(spice.corner("ss_cold"), tmp_path)


def test_unpaired_passive_corner_fails_naming_its_rescap_file():
    corner = spice.Corner("nokit_mix", "tt", 1.8, 27.0, "nom", "high")
    with pytest.raises(KensizeError, match="res_typical__cap_high.spice"):
        spice.model_files(corner)


# ----------------------------------------------------------------------------
# Single runs
# ----------------------------------------------------------------------------

def test_run_returns_vectors_and_printed_values(tmp_path):
    result = spice.run(case("divider.spice"), tmp_path / "divider")
    vectors = result.vectors()
    assert np.allclose(vectors["v(a)"], [0, 0.5, 1, 1.5, 2])
    assert np.allclose(vectors["v(b)"], vectors["v(a)"] / 4)
    assert result.values == {"ratio": pytest.approx(0.25)}
    assert (tmp_path / "divider" / spice.DECK).is_file()


def test_ascii_raw_is_read(tmp_path):
    deck = case("divider.spice").replace("set num_threads=1", "set num_threads=1\nset filetype=ascii")
    result = spice.run(deck, tmp_path / "ascii")
    assert (tmp_path / "ascii" / "divider.raw").read_text().find("Values:") > 0
    assert np.allclose(result.vectors()["v(b)"], [0, 0.125, 0.25, 0.375, 0.5])


def test_stale_raw_file_is_not_read(tmp_path):
    folder = tmp_path / "stale"
    spice.run(case("divider.spice"), folder)
    with pytest.raises(spice.SimulationError, match="divider.raw is missing"):
        spice.run(case("no_raw.spice").replace("no_raw.raw", "divider.raw"), folder)


def test_syntax_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError) as caught:
        spice.run(case("syntax_error.spice"), tmp_path / "syntax")
    message = str(caught.value)
    assert str(tmp_path / "syntax") in message
    assert "unknown subckt" in message


def test_analysis_that_does_not_converge_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="(?s)no_convergence.*Timestep too small"):
        spice.run(case("no_convergence.spice"), tmp_path / "no_convergence")


def test_raw_file_never_written_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no_raw.raw is missing"):
        spice.run(case("no_raw.spice"), tmp_path / "no_raw")


def test_garbled_raw_file_fails(tmp_path):
    deck = case("garbled_raw.spice", garbled=CASES / "garbled_raw.txt")
    with pytest.raises(spice.SimulationError, match="garbled.raw is garbled .*could not convert"):
        spice.run(deck, tmp_path / "garbled")


def test_empty_raw_file_fails(tmp_path):
    deck = case("garbled_raw.spice", garbled="/dev/null")
    with pytest.raises(spice.SimulationError, match="garbled.raw is empty"):
        spice.run(deck, tmp_path / "empty")


def test_nan_vector_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="NaN or infinite values in undefined"):
        spice.run(case("nan_vector.spice"), tmp_path / "nan")


def test_printed_nan_fails(tmp_path):
    deck = case("divider.spice").replace('echo "ratio = $&ratio"', 'echo "ratio = nan"')
    with pytest.raises(spice.SimulationError, match="printed ratio = nan"):
        spice.run(deck, tmp_path / "printed_nan")


def test_deck_with_no_output_fails(tmp_path):
    deck = case("divider.spice").replace("write divider.raw", "").replace('echo "ratio = $&ratio"', "")
    with pytest.raises(spice.SimulationError, match="wrote no raw file and printed no value"):
        spice.run(deck, tmp_path / "silent")


def test_deck_must_keep_one_thread(tmp_path):
    deck = case("divider.spice").replace("set num_threads=1", "set num_threads=4")
    with pytest.raises(KensizeError, match="num_threads=1"):
        spice.run(deck, tmp_path / "threads")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on the PATH"):
        spice.run(case("divider.spice"), tmp_path / "no_ngspice")


def test_deck_reading_standard_input_gets_none(tmp_path):
    reader, writer = os.pipe()
    os.write(writer, b"R3 b 0 1k\n")
    os.close(writer)
    saved = os.dup(0)
    os.dup2(reader, 0)
    try:
        result = spice.run(case("reads_stdin.spice"), tmp_path / "stdin")
    finally:
        os.dup2(saved, 0)
        os.close(saved)
        os.close(reader)
    assert result.values == {"ratio": pytest.approx(0.5)}


# ----------------------------------------------------------------------------
# CPU-time bound
# ----------------------------------------------------------------------------

def test_endless_deck_fails_at_its_cpu_bound(tmp_path):
    folder = tmp_path / "endless"
    with pytest.raises(spice.SimulationError) as caught:
        spice.run(case("endless_loop.spice"), folder, cpu_seconds=1)
    message = str(caught.value)
    assert str(folder) in message
    assert "ran past its CPU-time bound of 1 s and was stopped by SIGXCPU" in message
    assert "exited with status" not in message


def test_run_that_ignores_sigxcpu_is_killed_at_the_bound(tmp_path, monkeypatch):
    stand_in = tmp_path / "bin"
    stand_in.mkdir()
    (stand_in / "ngspice").symlink_to(CASES / "ngspice_ignores_xcpu.sh")
    monkeypatch.setenv("PATH", f"{stand_in}:/usr/bin:/bin")
    with pytest.raises(spice.SimulationError, match="(?s)CPU-time bound of 1 s and was stopped by SIGKILL.*spinning"):
        spice.run(case("divider.spice"), tmp_path / "stubborn", cpu_seconds=1)


def test_ordinary_deck_passes_at_the_smallest_cpu_bound(tmp_path):
    result = spice.run(case("divider.spice"), tmp_path / "divider", cpu_seconds=1)
    assert result.values == {"ratio": pytest.approx(0.25)}


def test_run_many_bounds_each_run(tmp_path):
    jobs = [(case("endless_loop.spice"), tmp_path / "endless"), (case("divider.spice"), tmp_path / "divider")]
    with pytest.raises(spice.RunsFailed) as caught:
        spice.run_many(jobs, workers=2, cpu_seconds=1)
    assert [index for index, _ in caught.value.failures] == [0]
    assert "CPU-time bound of 1 s" in caught.value.failures[0][1]
    assert caught.value.results[1].values["ratio"] == pytest.approx(0.25)


@pytest.mark.parametrize("cpu_seconds", [0, -5, 2.5, float("nan"), "300", None, True])
def test_garbled_cpu_bound_is_refused(tmp_path, cpu_seconds):
    with pytest.raises(KensizeError, match="cpu_seconds must be a whole number of at least 1"):
        spice.run(case("divider.spice"), tmp_path / "one", cpu_seconds=cpu_seconds)
    with pytest.raises(KensizeError, match="cpu_seconds must be a whole number of at least 1"):
        spice.run_many([(case("divider.spice"), tmp_path / "many")], cpu_seconds=cpu_seconds)
    assert not (tmp_path / "one").exists() and not (tmp_path / "many").exists()


@pytest.mark.parametrize("status, used, problem", [
    (-9, 1.0, "ngspice ran past its CPU-time bound of 1 s and was stopped by SIGKILL after 1.0 s"),
    (-9, 0.2, "ngspice was stopped by SIGKILL"),
    (-11, 1.5, "ngspice was stopped by SIGSEGV"),
    (-40, 1.5, "ngspice was stopped by signal 40"),
    (1, 1.5, "ngspice exited with status 1"),
])
def test_killed_run_is_blamed_on_the_bound_only_when_it_used_the_bound(status, used, problem):
    assert spice.exit_problem(status, used, 1) == problem


# ----------------------------------------------------------------------------
# Parallel runs
# ----------------------------------------------------------------------------

def test_run_many_reports_every_failure_and_keeps_results(tmp_path):
    jobs = [
        (case("syntax_error.spice"), tmp_path / "first"),
        (case("divider.spice"), tmp_path / "second"),
        (case("no_raw.spice"), tmp_path / "third"),
    ]
    with pytest.raises(spice.RunsFailed) as caught:
        spice.run_many(jobs, workers=2)
    error = caught.value
    assert "2 of 3 ngspice runs failed" in str(error)
    assert str(tmp_path / "first") in str(error) and str(tmp_path / "third") in str(error)
    assert [index for index, _ in error.failures] == [0, 2]
    assert error.results[0] is None and error.results[2] is None
    assert error.results[1].values["ratio"] == pytest.approx(0.25)


def test_run_many_returns_results_in_job_order(tmp_path):
    decks = [case("divider.spice").replace("R1 a b 3k", f"R1 a b {ohms}k") for ohms in (1, 3)]
    results = spice.run_many([(decks[0], tmp_path / "one"), (decks[1], tmp_path / "three")], workers=2)
    assert [result.values["ratio"] for result in results] == [pytest.approx(0.5), pytest.approx(0.25)]


def test_run_many_needs_a_folder_for_each_run(tmp_path):
    deck = case("divider.spice")
    with pytest.raises(KensizeError, match="its own folder"):
        spice.run_many([(deck, tmp_path / "same"), (deck, tmp_path / "same")])


def test_run_many_needs_a_worker(tmp_path):
    with pytest.raises(KensizeError, match="at least 1"):
        spice.run_many([(case("divider.spice"), tmp_path / "one")], workers=0)


def test_default_workers_are_capped_by_the_jobs():
    assert spice.default_workers(1) == 1
    assert 1 <= spice.default_workers(1000) <= 1000


# ----------------------------------------------------------------------------
# Run naming
# ----------------------------------------------------------------------------

def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=nokit", "-c", "user.email=nokit@localhost", *arguments], cwd=folder,
                   check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    folder = tmp_path / "repository"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / "deck.spice").write_text("first\n")
    git(folder, "add", "deck.spice")
    git(folder, "commit", "-q", "-m", "first")
    return folder


def test_run_of_a_clean_commit_is_named_by_it(repository):
    date, commit = spice.run_name(repository)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=repository, capture_output=True,
                          text=True, check=True).stdout.strip()
    assert commit == head
    assert re.fullmatch(r"\d{4}-\d{2}-\d{2}", date)


def test_run_with_a_changed_tracked_file_says_so(repository):
    (repository / "deck.spice").write_text("second\n")
    assert spice.run_name(repository)[1].endswith(" with local changes")


def test_untracked_file_is_no_local_change(repository):
    (repository / "notes.txt").write_text("untracked\n")
    assert "local changes" not in spice.run_name(repository)[1]


def test_folder_that_is_not_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    with pytest.raises(KensizeError, match="cannot name the run: git rev-parse --short HEAD .* exited with status "
                                           "128 .*not a git repository"):
        spice.run_name(tmp_path)


def test_repository_with_no_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    git(tmp_path, "init", "-q")
    with pytest.raises(KensizeError, match="cannot name the run: git rev-parse"):
        spice.run_name(tmp_path)


def test_missing_git_fails(repository, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "nokit_bin"))
    with pytest.raises(KensizeError, match="cannot name the run: git in .* did not start"):
        spice.run_name(repository)
