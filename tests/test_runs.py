# ------------------------------------------------------------------------------
# test_runs.py      CPU time of the sign-off runs by bench
# ------------------------------------------------------------------------------

import os

import pytest

from qlc import runs


def folder_with_times(path, seconds):
    path.mkdir(parents=True)
    for index, offset in enumerate(seconds):
        file = path / f"file{index}"
        file.write_text("x")
        os.utime(file, (1000.0 + offset, 1000.0 + offset))
    (path / "run.log.cmd").write_text("cmd")
    os.utime(path / "run.log.cmd", (1000.0, 1000.0))
    return path


# ---------------------------------------------------------------- folders

def test_deck_folder_is_timed_by_its_files(tmp_path):
    assert runs.folder_seconds(folder_with_times(tmp_path / "a", [0, 30, 95])) == pytest.approx(95)


def test_command_folder_takes_its_own_record(tmp_path):
    folder = folder_with_times(tmp_path / "b", [0, 10])
    (folder / runs.CPU_LOG).write_text("321.5\n")
    assert runs.folder_seconds(folder) == pytest.approx(321.5)


def test_garbled_record_fails(tmp_path):
    folder = folder_with_times(tmp_path / "c", [0, 10])
    (folder / runs.CPU_LOG).write_text("soon\n")
    with pytest.raises(runs.RunError):
        runs.folder_seconds(folder)


def test_single_file_cannot_be_timed(tmp_path):
    folder = tmp_path / "d"
    folder.mkdir()
    (folder / "run.log.cmd").write_text("cmd")
    with pytest.raises(runs.RunError):
        runs.folder_seconds(folder)


# ---------------------------------------------------------------- report

def test_rows_and_faults_are_told_apart(tmp_path):
    report = tmp_path / "qlc_bandpass"
    folder_with_times(report / "spec" / "ring" / "tt", [0, 60])
    folder_with_times(report / "spec" / "ring" / "ff_cold" / "sample3", [0, 30])
    folder_with_times(report / "faults" / "dac" / "run" / "spec" / "ring" / "tt", [0, 45])
    (report / "faults" / "dac" / "run.log.cmd").write_text("the fault's whole run, not a bench")
    found = sorted((kind, bench, folder.relative_to(report).as_posix()) for kind, bench, folder in runs.run_folders(report))
    assert found == [("faults", "ring", "faults/dac/run/spec/ring/tt"),
                     ("rows", "ring", "spec/ring/ff_cold/sample3"),
                     ("rows", "ring", "spec/ring/tt")]


def test_missing_report_fails(tmp_path):
    folder_with_times(tmp_path / "qlc_core" / "spec" / "reach" / "tt", [0, 5])
    with pytest.raises(runs.RunError):
        runs.cpu_table([tmp_path / "qlc_core"])


# ---------------------------------------------------------------- cores

def test_cores_follow_the_weights_with_one_at_least():
    found = runs.shares(["qlc_bandpass", "qlc_crossings", "qlc_core"], 8)
    assert found["qlc_core"] == 1
    assert found["qlc_bandpass"] + found["qlc_crossings"] == 8
    assert found["qlc_bandpass"] >= found["qlc_crossings"]


def test_two_cores_give_each_configuration_one():
    assert set(runs.shares(["qlc_bandpass", "qlc_crossings", "qlc_core"], 2).values()) == {1}


def test_configuration_without_a_weight_fails():
    with pytest.raises(runs.RunError):
        runs.shares(["qlc_bandpass", "nokit_filter"], 8)


def test_processes_default_and_shared(monkeypatch):
    monkeypatch.delenv(runs.PROCESSES, raising=False)
    assert runs.processes(3) == 3
    monkeypatch.setenv(runs.PROCESSES, "1")
    assert runs.processes(3) == 1


@pytest.mark.parametrize("value", ["0", "two", "-1", ""])
def test_processes_that_are_no_count_fail(monkeypatch, value):
    monkeypatch.setenv(runs.PROCESSES, value)
    with pytest.raises(runs.RunError):
        runs.processes(3)
