# ------------------------------------------------------------------------------
# test_calibrate.py      calibration chain measures and records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from qlc import calibrate
from qlc.calibrate import CalibrationError, Setting


# ---------------------------------------------------------------- settings

def test_setting_bits_follow_the_controller():
    pins = Setting(0b101101).pins()
    assert pins == {"qcode_run": 0b0110, "fine_run": 1, "ext_run": 1, "strong_run": 0}
    assert Setting(63, strong=True).pins() == {"qcode_run": 15, "fine_run": 1, "ext_run": 1, "strong_run": 1}


# ---------------------------------------------------------------- oscillation frequency

def sine(frequency, stop=50e-9, step=2e-12, amplitude=0.3):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def test_frequency_of_a_known_tone():
    time, tank = sine(2.442e9)
    assert calibrate.oscillation_frequency(time, tank, (25e-9, 45e-9)) == pytest.approx(2.442e9, rel=2e-5)


def test_frequency_is_not_half_or_double():
    for frequency in (2.1e9, 2.9e9):
        time, tank = sine(frequency)
        assert calibrate.oscillation_frequency(time, tank, (25e-9, 45e-9)) == pytest.approx(frequency, rel=1e-4)


def test_quiet_tank_has_no_frequency():
    time = np.arange(0.0, 50e-9, 2e-12)
    with pytest.raises(CalibrationError):
        calibrate.oscillation_frequency(time, 1e-6 * np.ones_like(time), (25e-9, 45e-9))


def test_short_transient_fails():
    time, tank = sine(2.442e9, stop=30e-9)
    with pytest.raises(CalibrationError):
        calibrate.oscillation_frequency(time, tank, (25e-9, 45e-9))


# ---------------------------------------------------------------- divider edges

def clock(edges_at, stop=400e-9, step=10e-12, vdd=1.8):
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for rise in edges_at:
        level[(time >= rise) & (time < rise + 2e-9)] = vdd
    return time, level


def test_edges_are_counted_inside_the_window_only():
    time, level = clock([50e-9, 150e-9, 250e-9, 300e-9])
    assert calibrate.rising_edges(time, level, (200e-9, 350e-9), 0.9) == 2
    assert calibrate.rising_edges(time, level, (0.0, 100e-9), 0.9) == 1


def test_no_edges_after_the_tank_dies():
    time, level = clock([20e-9, 40e-9])
    assert calibrate.rising_edges(time, level, (200e-9, 350e-9), 0.9) == 0


def test_falling_edges_are_not_counted():
    time, level = clock([])
    level[time >= 250e-9] = 1.8
    level[time >= 260e-9] = 0.0
    assert calibrate.rising_edges(time, level, (255e-9, 350e-9), 0.9) == 0


def test_window_beyond_the_run_fails():
    time, level = clock([50e-9], stop=300e-9)
    with pytest.raises(CalibrationError):
        calibrate.rising_edges(time, level, (200e-9, 350e-9), 0.9)


# ---------------------------------------------------------------- threshold

def linear_tank(crossing, slope=0.0012):
    return lambda setting: slope * (crossing - setting)


def test_threshold_of_a_linear_tank():
    assert calibrate.threshold(linear_tank(29.6)) == pytest.approx(29.6, abs=1e-9)
    assert calibrate.threshold(linear_tank(0.4)) == pytest.approx(0.4, abs=1e-9)


def test_threshold_outside_the_range_fails():
    with pytest.raises(CalibrationError):
        calibrate.threshold(linear_tank(70.0))
    with pytest.raises(CalibrationError):
        calibrate.threshold(linear_tank(-1.0))


def test_unreadable_resonance_fails():
    with pytest.raises(CalibrationError):
        calibrate.threshold(lambda setting: None)


def test_spread_between_searched_codes():
    table = calibrate.spread({0: 20.0, 16: 36.0, 31: 51.0})
    assert len(table) == 32
    assert table[8] == pytest.approx(28.0)
    assert table[31] == pytest.approx(51.0)


# ---------------------------------------------------------------- tank table and record

def test_tank_table_applies_offset_and_detection(tmp_path):
    path = tmp_path / "tank.txt"
    calibrate.tank_table(path, [2.5e9] * 32, 0.2, [30.0] * 32, 1.5)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 32
    assert float(rows[3][1]) == pytest.approx(2.505e9)
    assert float(rows[3][2]) == pytest.approx(31.5)


def test_record_reads_every_corner(tmp_path):
    path = tmp_path / "calibration.txt"
    path.write_text("# header\n"
                    "corner=tt fcode=14 offset_pct=0.35 detected=31 ac=29.93 tests=30:0,31:1\n"
                    "corner=ss_hot fcode=5 offset_pct=-0.1 detected=46 ac=44.4\n")
    record = calibrate.read_record(path)
    assert record["tt"] == {"fcode": 14, "offset_pct": 0.35, "detected": 31, "ac": 29.93}
    assert record["ss_hot"]["detected"] == 46


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "calibration.txt"
    path.write_text("corner=tt fcode=fourteen offset_pct=0.35 detected=31 ac=29.9\n")
    with pytest.raises(CalibrationError):
        calibrate.read_record(path)
    path.write_text("corner=tt offset_pct=0.35 detected=31 ac=29.9\n")
    with pytest.raises(CalibrationError):
        calibrate.read_record(path)


def test_rtl_parameter(tmp_path):
    path = tmp_path / "block.sv"
    path.write_text("module m #(\n  parameter int LATE_START = 5,\n  parameter int MAP_OFFSET = -205\n);\nendmodule\n")
    assert calibrate.rtl_parameter("LATE_START", path) == 5
    assert calibrate.rtl_parameter("MAP_OFFSET", path) == -205
    with pytest.raises(CalibrationError):
        calibrate.rtl_parameter("TEST_END", path)


# ---------------------------------------------------------------- detected threshold

def test_boundary_needs_the_setting_below():
    assert calibrate.boundary({28: False, 29: True, 30: True}) == 29
    assert calibrate.boundary({29: True, 30: True}) is None
    assert calibrate.boundary({27: True, 28: False, 29: True}) == 29


def test_detection_walks_down_to_the_boundary(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate, "grows", lambda folder, fcode, s, vdd, seed: s >= 21)
    detected, tests = calibrate.detection(tmp_path, 13, 29.2, 1.8, workers=3)
    assert detected == 21
    assert tests[20] is False and tests[21] is True


def test_detection_walks_up_to_the_boundary(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate, "grows", lambda folder, fcode, s, vdd, seed: s >= 33)
    detected, _ = calibrate.detection(tmp_path, 13, 29.2, 1.8, workers=3)
    assert detected == 33


def test_detection_passes_its_seed_to_every_test(monkeypatch, tmp_path):
    seeds = set()
    monkeypatch.setattr(calibrate, "grows", lambda folder, fcode, s, vdd, seed: seeds.add(seed) or s >= 30)
    detected, _ = calibrate.detection(tmp_path, 13, 29.2, 1.8, workers=3, seed=14)
    assert detected == 30 and seeds == {14}


def test_detection_without_a_boundary_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate, "grows", lambda folder, fcode, s, vdd, seed: True)
    with pytest.raises(CalibrationError):
        calibrate.detection(tmp_path, 13, 29.2, 1.8, workers=3, batches=2)


# ---------------------------------------------------------------- AC tables

class FakeResonance:
    def __init__(self, f0_hz):
        self.f0_hz = f0_hz


class FakeTank:
    """Threshold rising with the bank code, past the top setting from code 20 up."""

    def sweep(self, fcode, setting, band=None):
        return FakeResonance(2.7e9 - 1.5e7 * fcode)

    def inverse_q(self, fcode, half_units, centre):
        return 0.0012 * (40 + 2 * fcode - half_units)


def test_threshold_above_the_range_is_held_above_it():
    strong, thresholds = calibrate.ac_tables(FakeTank(), final=5)
    assert len(strong) == 32
    assert thresholds[5] == pytest.approx(50.0)
    assert thresholds[8] == pytest.approx(56.0)
    assert thresholds[24] == calibrate.ABOVE_RANGE
    assert thresholds[31] == calibrate.ABOVE_RANGE


def test_final_bank_above_the_range_fails():
    with pytest.raises(CalibrationError):
        calibrate.ac_tables(FakeTank(), final=24)


# ---------------------------------------------------------------- map

def test_ideal_code_between_two_codes():
    q = [20.0, 24.0, 28.0, 32.0, 36.0] + [40.0 + code for code in range(11)]
    assert calibrate.ideal_code(q) == pytest.approx(2.9)


def test_ideal_code_never_reached_fails():
    with pytest.raises(CalibrationError):
        calibrate.ideal_code([10.0 + code for code in range(16)])
