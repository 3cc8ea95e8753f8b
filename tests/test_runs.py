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
