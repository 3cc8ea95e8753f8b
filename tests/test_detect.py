# ------------------------------------------------------------------------------
# test_detect.py      noise integrals of the detection budget
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import numpy as np
import pytest

from qlc.calibrate import NOISE_BAND, TONE_SPACING, CalibrationError, hold_sigma, noise_tones, peak_density
from qlc.detect import Budget, band_rms, joined_rms, resonance_gain


# ---------------------------------------------------------------- integrals

def test_white_density_gives_density_times_root_bandwidth():
    frequency = np.linspace(1e9, 3e9, 2001)
    density = np.full_like(frequency, 4e-9)
    assert band_rms(frequency, density, 1e9, 3e9) == pytest.approx(4e-9 * np.sqrt(2e9), rel=1e-9)
    assert band_rms(frequency, density, 1.5e9, 2e9) == pytest.approx(4e-9 * np.sqrt(0.5e9), rel=1e-3)


def test_band_outside_the_sweep_fails():
    frequency = np.linspace(1e9, 3e9, 101)
    with pytest.raises(CalibrationError):
        band_rms(frequency, np.ones_like(frequency), 0.5e9, 3e9)
    with pytest.raises(CalibrationError):
        band_rms(frequency[:2], np.ones(2), 1e9, 3e9)


def test_falling_sweep_fails():
    frequency = np.linspace(3e9, 1e9, 101)
    with pytest.raises(CalibrationError):
        band_rms(frequency, np.ones_like(frequency), 1e9, 3e9)


def test_joined_rms_takes_a_narrow_peak_from_the_fine_sweep():
    # A 1 MHz wide peak that the coarse sweep steps over entirely.
    def density(frequency):
        return 1e-9 + 1e-6 * (np.abs(frequency - 2.4435e9) < 0.5e6)

    coarse = np.linspace(1e8, 5e9, 50)
    fine = np.linspace(2.2e9, 2.7e9, 50001)
    total = joined_rms((coarse, density(coarse)), (fine, density(fine)))
    expected = np.sqrt((1e-9) ** 2 * (5e9 - 1e8) + ((1e-6 + 1e-9) ** 2 - (1e-9) ** 2) * 1e6)
    assert total == pytest.approx(expected, rel=0.01)
    assert band_rms(coarse, density(coarse), 1e8, 5e9) < 0.2 * expected


# ---------------------------------------------------------------- gain and ratio

def test_gain_is_read_at_the_tank_peak():
    frequency = np.linspace(2.0e9, 3.0e9, 1001)
    tank = 1.0 / (1 + 1j * 40 * (frequency / 2.44e9 - 2.44e9 / frequency))
    clock = 12.0 * tank * (1 + 0.1 * (frequency - 2.44e9) / 1e9)
    f0, gain = resonance_gain(frequency, tank, clock)
    assert f0 == pytest.approx(2.44e9, rel=1e-3)
    assert gain == pytest.approx(12.0, rel=1e-3)


def test_peak_at_an_end_fails():
    frequency = np.linspace(2.0e9, 3.0e9, 101)
    with pytest.raises(CalibrationError):
        resonance_gain(frequency, frequency, frequency)


def test_decision_amplitude_and_ratio():
    budget = Budget(offset_v=0.168, gain=10.0, f0_hz=2.44e9, clock_rms_v=0.014, tank_rms_v=7e-4)
    assert budget.decision_v == pytest.approx(0.0168)
    assert budget.ratio == pytest.approx(12.0)


# ---------------------------------------------------------------- seeded sources

def test_hold_sigma_known_answer():
    # One-sided density 2 sigma^2 t at low frequency, less the sinc of the hold above it.
    assert hold_sigma(1e-22, 0.0, 40e-12) == pytest.approx(np.sqrt(1e-22 / 80e-12))
    assert hold_sigma(4e-22, 0.0, 40e-12) == pytest.approx(2 * hold_sigma(1e-22, 0.0, 40e-12))
    assert hold_sigma(1e-22, 1 / (4 * 40e-12), 40e-12) == pytest.approx(np.sqrt(1e-22 / 80e-12) * np.pi / (4 * np.sin(np.pi / 4)))


def parse_tones(lines):
    found = re.findall(r"^i_noise\d+  xdut\.tankp  xdut\.tankn  sin\(0 (\S+) (\S+) 0 0 (\S+)\)$", lines, re.MULTILINE)
    assert len(found) == len(lines.splitlines())
    return np.array(found, dtype=float).T


def test_noise_tones_carry_the_density_over_the_band():
    density = 1e-22
    amplitude, frequency, _ = parse_tones(noise_tones(density, 11))
    assert frequency.min() >= NOISE_BAND[0] and frequency.max() <= NOISE_BAND[1]
    assert np.allclose(np.diff(frequency), TONE_SPACING)
    # 501 tones of two Gaussian parts each: the power is within 15% of S times the band.
    power = np.sum(amplitude ** 2) / 2
    assert power == pytest.approx(density * (frequency.size * TONE_SPACING), rel=0.15)


def test_noise_tones_spectrum_is_flat_over_the_band():
    # The mean power of a tone is the same in the lower and the upper half of the band.
    amplitude, frequency, _ = parse_tones(noise_tones(1e-22, 12))
    lower = frequency < np.median(frequency)
    assert np.mean(amplitude[lower] ** 2) == pytest.approx(np.mean(amplitude[~lower] ** 2), rel=0.25)


def test_noise_tones_follow_their_seed():
    assert noise_tones(1e-22, 11) == noise_tones(1e-22, 11)
    assert noise_tones(1e-22, 11) != noise_tones(1e-22, 12)


def test_peak_density_averages_about_the_output_peak():
    frequency = np.linspace(2.2e9, 2.7e9, 501)
    output = np.exp(-((frequency - 2.45e9) / 5e6) ** 2)
    equivalent = np.where(np.abs(frequency / 2.45e9 - 1) <= 0.002, 3e-12, 9e-12)
    assert peak_density(frequency, output, equivalent) == pytest.approx(3e-12)
    assert peak_density(frequency[::-1], output[::-1], equivalent[::-1]) == pytest.approx(3e-12)


def test_peak_density_at_an_end_fails():
    frequency = np.linspace(2.2e9, 2.7e9, 101)
    with pytest.raises(CalibrationError):
        peak_density(frequency, frequency, frequency)


def test_noise_tones_in_ngspice_give_the_tank_its_noise(tmp_path):
    # An RLC tank driven by the tones: over the tones' whole period of 1 us the
    # transient's mean square equals the sum of each tone's power times |Z|^2.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    r, l, c = 1e3, 5e-9, 0.85e-12
    lines = noise_tones(1e-22, 13)
    deck = ("* tones on an RLC tank\n"
            "r_t  xdut.tankp  xdut.tankn  1k\nl_t  xdut.tankp  xdut.tankn  5n\nc_t  xdut.tankp  xdut.tankn  0.85p\n"
            "r_ref  xdut.tankn  0  1\n" + lines +
            ".options method=trap\n.control\noption num_threads=1\n"
            "tran 16p 1.1003u 0 16p\nlinearize\nwrdata tank.dat v(xdut.tankp)-v(xdut.tankn)\n.endc\n.end\n")
    (tmp_path / "tank.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "tank.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    table = np.loadtxt(tmp_path / "tank.dat")
    late = table[:, 0] >= 0.1e-6
    amplitude, frequency, _ = parse_tones(lines)
    omega = 2 * np.pi * frequency
    impedance = 1 / np.abs(1 / r + 1j * omega * c + 1 / (1j * omega * l))
    expected = np.sum(amplitude ** 2 / 2 * impedance ** 2)
    assert np.mean(table[late, 1] ** 2) == pytest.approx(expected, rel=0.05)
