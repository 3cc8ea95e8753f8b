# ------------------------------------------------------------------------------
# test_seeded.py      noise sizing and edge count of the seeded bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from qlc import seeded
from qlc.calibrate import CalibrationError

F0 = 2.442e9


def tank_elements(q):
    capacitance = 1.0 / ((2 * np.pi * F0) ** 2 * seeded.INDUCTANCE)
    return capacitance, 2 * np.pi * F0 * capacitance / q


# ---------------------------------------------------------------- tank current

def test_current_matches_the_rlc_variance():
    capacitance, conductance = tank_elements(250.0)
    density = 1.3e-22
    rms = np.sqrt(density / (4 * capacitance * conductance))
    assert seeded.current_density(rms, F0, 250.0) == pytest.approx(density, rel=1e-12)


@pytest.mark.parametrize("q", [20.0, 200.0, 500.0])
def test_current_matches_the_rlc_in_a_band(q):
    capacitance, conductance = tank_elements(q)
    frequency = np.linspace(*seeded.TANK_BAND, 400001)
    omega = 2 * np.pi * frequency
    impedance = 1.0 / (conductance + 1j * omega * capacitance + 1.0 / (1j * omega * seeded.INDUCTANCE))
    density = 1.3e-22
    rms = np.sqrt(density * np.trapezoid(np.abs(impedance) ** 2, frequency))
    assert seeded.current_density(rms, F0, q, seeded.TANK_BAND) == pytest.approx(density, rel=1e-4)


def test_a_growing_tank_sizes_no_current():
    with pytest.raises(CalibrationError):
        seeded.current_density(1e-3, F0, -400.0)


def test_bench_tank_completes_the_load():
    load = complex(-7e-5, 2 * np.pi * F0 * 16e-15)
    tank = seeded.bench_tank(F0, 200.0, load)
    capacitance, conductance = tank_elements(200.0)
    assert tank.capacitance + 16e-15 == pytest.approx(capacitance)
    assert tank.conductance - 7e-5 == pytest.approx(conductance)
    assert tank.correlation_time == pytest.approx(400.0 / (2 * np.pi * F0))


# ---------------------------------------------------------------- held samples

def test_held_samples_give_the_density():
    density, frequency, split = 1e-16, 2.5e9, 8
    sigma = seeded.hold_sigma(density, frequency)
    samples = np.random.default_rng(7).normal(0.0, sigma, 2 ** 17)
    wave = np.repeat(samples, split).reshape(-1, 4096)
    spectra = np.abs(np.fft.rfft(wave, axis=1)) ** 2
    step = seeded.HOLD / split
    one_sided = 2 * step / wave.shape[1] * spectra.mean(axis=0)
    bins = np.fft.rfftfreq(wave.shape[1], step)
    near = np.abs(bins - frequency) < 0.2e9
    assert one_sided[near].mean() == pytest.approx(density, rel=0.1)


def test_white_input_gives_the_clock_rms():
    frequency = np.linspace(10e6, 8e9, 2000)
    gain = np.full(frequency.size, 30.0)
    density = seeded.white_input_density(frequency, gain, 0.05)
    held = np.trapezoid((30.0 * np.sinc(frequency * seeded.HOLD)) ** 2, frequency)
    assert np.sqrt(density * held) == pytest.approx(0.05)


# ---------------------------------------------------------------- edges

def write_run(path, starts_high, stop=100e-9, period=6.5e-9):
    time = np.arange(0.0, stop, 10e-12)
    phase = (time / period + (0.5 if starts_high else 0.0)) % 1.0
    clock = np.where(phase >= 0.5, 1.8, 0.0)
    tank = 1e-3 * np.sin(2 * np.pi * F0 * time)
    rows = np.column_stack([time, clock, time, tank, time, 0.17 + tank, time, 1.8 + 1e-6 * tank])
    np.savetxt(path, rows)
    rising = (np.arange(0, 40) + (0.0 if starts_high else 0.5)) * period
    return rising


@pytest.mark.parametrize("starts_high", [False, True])
def test_counts_rising_edges_inside_the_window(tmp_path, starts_high):
    rising = write_run(tmp_path / "run.dat", starts_high)
    span = (30e-9, 92.5e-9)
    window = seeded.read_window(tmp_path / "run.dat", span, 0.9)
    assert window.edges == np.count_nonzero((rising >= span[0]) & (rising <= span[1]))
    assert window.tank_rms_v == pytest.approx(1e-3 / np.sqrt(2), rel=0.02)
    assert window.clock_rms_v == pytest.approx(1e-3 / np.sqrt(2), rel=0.02)
    assert window.common_v == pytest.approx(1e-9, rel=0.02)


def test_missing_run_fails(tmp_path):
    with pytest.raises(CalibrationError):
        seeded.read_window(tmp_path / "absent.dat", (30e-9, 92.5e-9), 0.9)


@pytest.mark.parametrize("text", ["", "1e-9 0 1e-9 0.001 1e-9 0\n", "1e-9 0 1e-9 nan 1e-9 0 1e-9 1.8\n",
                                  "1e-9 0 1e-9 x 1e-9 0 1e-9 1.8\n"])
def test_garbled_run_fails(tmp_path, text):
    (tmp_path / "run.dat").write_text(text)
    with pytest.raises(CalibrationError):
        seeded.read_window(tmp_path / "run.dat", (30e-9, 92.5e-9), 0.9)


def test_short_run_fails(tmp_path):
    write_run(tmp_path / "run.dat", False, stop=60e-9)
    with pytest.raises(CalibrationError):
        seeded.read_window(tmp_path / "run.dat", (30e-9, 92.5e-9), 0.9)
