# ------------------------------------------------------------------------------
# test_tones.py      tone fitting, IIP3 and passband figures
# ------------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from qlc import tones
from qlc.wrdata import DataError, read_table

STEP = 4e-12
TIME = np.arange(40e-9, 100e-9, STEP)


def two_tone(fund, im3_low, im3_high):
    f_one, f_two = tones.F_LOW, tones.F_HIGH
    return (fund * np.cos(2 * np.pi * f_one * TIME + 0.3) + fund * np.sin(2 * np.pi * f_two * TIME)
            + im3_low * np.cos(2 * np.pi * (2 * f_one - f_two) * TIME + 1.1)
            + im3_high * np.cos(2 * np.pi * (2 * f_two - f_one) * TIME - 0.4) + 0.9)


def test_amplitudes_recover_known_tones():
    found = tones.amplitudes(TIME, two_tone(0.02, 2e-4, 1e-4), [2.412e9, 2.432e9, 2.452e9, 2.472e9])
    assert found == pytest.approx([2e-4, 0.02, 0.02, 1e-4], rel=1e-6)


def test_iip3_of_a_known_product():
    # IM3 40 dB below the tones at -35 dBm input puts IIP3 at -15 dBm.
    assert tones.iip3_dbm(TIME, two_tone(0.02, 2e-4, 2e-4), -35.0) == pytest.approx(-15.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(2e-4, 8e-4), (8e-4, 2e-4)])
def test_iip3_takes_the_worse_side_in_either_order(low, high):
    # The larger product is 12 dB up, which costs 6 dB of IIP3.
    assert tones.iip3_dbm(TIME, two_tone(0.02, low, high), -35.0) == pytest.approx(-21.02, abs=0.01)


def test_iip3_tones_given_in_either_order():
    signal = two_tone(0.02, 2e-4, 8e-4)
    forward = tones.iip3_dbm(TIME, signal, -35.0, tones.F_LOW, tones.F_HIGH)
    reverse = tones.iip3_dbm(TIME, signal, -35.0, tones.F_HIGH, tones.F_LOW)
    assert forward == pytest.approx(reverse, abs=1e-9)


def test_available_power():
    assert tones.available_dbm(15.9e-3) == pytest.approx(-35.0, abs=0.01)
    assert tones.available_dbm(2 * 15.9e-3) == pytest.approx(-35.0 + 6.02, abs=0.01)


def test_passband_gain_and_rejection():
    source = 0.01 * np.cos(2 * np.pi * tones.F_CENTRE * TIME) + 0.01 * np.cos(2 * np.pi * tones.F_STOP * TIME)
    output = 0.03 * np.cos(2 * np.pi * tones.F_CENTRE * TIME + 2) + 0.003 * np.cos(2 * np.pi * tones.F_STOP * TIME)
    gain, rejection = tones.passband(TIME, output, source)
    assert gain == pytest.approx(20 * np.log10(3), abs=1e-6)
    assert rejection == pytest.approx(20.0, abs=1e-6)


def test_short_window_cannot_separate_tones():
    with pytest.raises(tones.ToneError):
        tones.amplitudes(TIME[:2000], two_tone(0.02, 0, 0)[:2000], [tones.F_LOW, tones.F_HIGH])


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def run_iip3(path):
    return subprocess.run([sys.executable, "-m", "qlc.tones", "iip3", "--file", str(path),
                           "--start", "40e-9", "--stop", "99e-9"], capture_output=True, text=True)


@pytest.mark.parametrize("emf, iip3", [(15.9e-3, "-15"), (2 * 15.9e-3, "-8.98")])
def test_command_line_takes_the_level_from_the_data(tmp_path, emf, iip3):
    # IM3 40 dB below the tones: -15 dBm at a -35 dBm input, 6 dB more at twice the EMF.
    signal = two_tone(0.02, 2e-4, 2e-4)
    write(tmp_path / "iip3.dat", np.column_stack([TIME, signal, TIME, signal, TIME, np.full(TIME.size, emf)]))
    run = run_iip3(tmp_path / "iip3.dat")
    assert run.returncode == 0, run.stderr
    assert f"iip3_dbm = {iip3}" in run.stdout


@pytest.mark.parametrize("level", [0.0, -15.9e-3, "ramp"])
def test_command_line_fails_on_a_bad_level(tmp_path, level):
    signal = two_tone(0.02, 2e-4, 2e-4)
    values = np.linspace(1e-3, 2e-3, TIME.size) if level == "ramp" else np.full(TIME.size, level)
    write(tmp_path / "iip3.dat", np.column_stack([TIME, signal, TIME, signal, TIME, values]))
    run = run_iip3(tmp_path / "iip3.dat")
    assert run.returncode != 0
    assert "iip3_dbm" not in run.stdout


@pytest.mark.parametrize("content", ["", "1 2 3\n", "1 2 x 4\n", "1 2 nan 4\n"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "iip3.dat"
    path.write_text(content)
    with pytest.raises(DataError):
        read_table(path, 4)
    run = subprocess.run([sys.executable, "-m", "qlc.tones", "passband", "--file", str(path),
                          "--start", "0", "--stop", "1e-9"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "rejection_db" not in run.stdout


def test_missing_file_and_short_transient_fail(tmp_path):
    run = subprocess.run([sys.executable, "-m", "qlc.tones", "passband", "--file", str(tmp_path / "none.dat"),
                          "--start", "0", "--stop", "1e-9"], capture_output=True, text=True)
    assert run.returncode != 0
    write(tmp_path / "short.dat", np.column_stack([TIME, TIME, TIME, TIME]))
    run = subprocess.run([sys.executable, "-m", "qlc.tones", "passband", "--file", str(tmp_path / "short.dat"),
                          "--start", "25e-9", "--stop", "150e-9"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "gain_db" not in run.stdout
