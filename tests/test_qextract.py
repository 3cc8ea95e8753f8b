# ------------------------------------------------------------------------------
# test_qextract.py      checks of the Q extractor on analytic sweeps
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qlc.qextract import ExtractionError, extract, read_wrdata

REPO = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- sweeps

R_TANK  = 2.31e3       # ohm
L_TANK  = 5.02e-9      # H
C_TANK  = 0.846e-12    # F
F0_TANK = 1.0 / (2.0 * np.pi * np.sqrt(L_TANK * C_TANK))
Q_TANK  = R_TANK * np.sqrt(C_TANK / L_TANK)

GRID    = np.arange(2.2e9, 2.7e9 + 1.0, 1e6)


def parallel_rlc(freq):
    w = 2.0 * np.pi * freq
    return 1.0 / (1.0 / R_TANK + 1.0 / (1j * w * L_TANK) + 1j * w * C_TANK)


def pole_pair(freq, f0, q, right_half_plane):
    s = 2j * np.pi * freq
    w0 = 2.0 * np.pi * f0
    damping = -s * w0 / q if right_half_plane else s * w0 / q
    return s * w0 / q / (s * s + damping + w0 * w0)


def write_wrdata(path, freq, h):
    with open(path, "w") as stream:
        for f, value in zip(freq, h):
            stream.write(f" {f:.8e}  {value.real:.8e}  {value.imag:.8e} \n")


def run_cli(*args, signoff_dir=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "qlc.qextract", *map(str, args)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=60)


def printed(value, digits):
    # half a unit in the last printed digit
    return pytest.approx(value, abs=0.51 * 10.0 ** (np.floor(np.log10(abs(value))) - digits + 1))


def cli_values(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        values[match[1]] = float(match[2])
    return values


# ---------------------------------------------------------------- accuracy

def test_parallel_rlc():
    result = extract(GRID, parallel_rlc(GRID))

    # The half-power points of a parallel RLC are known in closed form.
    half_width = 1.0 / (2.0 * Q_TANK)
    f_low = F0_TANK * (np.sqrt(1.0 + half_width ** 2) - half_width)
    f_high = F0_TANK * (np.sqrt(1.0 + half_width ** 2) + half_width)

    assert result.f0_hz == pytest.approx(F0_TANK, rel=1e-3)
    assert result.q == pytest.approx(Q_TANK, rel=5e-3)
    assert result.gain_db == pytest.approx(20.0 * np.log10(R_TANK), abs=0.01)
    assert result.f_low_hz == pytest.approx(f_low, rel=1e-4)
    assert result.f_high_hz == pytest.approx(f_high, rel=1e-4)


def test_coarse_grid():
    # The 10 MHz grid puts the true peak 2.8 MHz from the nearest sample, 0.02 dB below it.
    grid = np.arange(2.205e9, 2.7e9, 10e6)
    result = extract(grid, parallel_rlc(grid))

    assert result.f0_hz == pytest.approx(F0_TANK, rel=1e-4)
    assert result.q == pytest.approx(Q_TANK, rel=1e-3)
    assert result.gain_db == pytest.approx(20.0 * np.log10(R_TANK), abs=0.005)


def test_sweep_order():
    h = parallel_rlc(GRID)
    rising = extract(GRID, h)
    falling = extract(GRID[::-1], h[::-1])
    shuffle = np.random.default_rng(7).permutation(GRID.size)
    shuffled = extract(GRID[shuffle], h[shuffle])

    for other in (falling, shuffled):
        assert other.f0_hz == pytest.approx(rising.f0_hz, rel=1e-9)
        assert other.f_low_hz == pytest.approx(rising.f_low_hz, rel=1e-9)
        assert other.f_high_hz == pytest.approx(rising.f_high_hz, rel=1e-9)
        assert other.q == pytest.approx(rising.q, rel=1e-9)


def test_unequal_edges():
    def tilted(freq):
        return parallel_rlc(freq) * (freq / F0_TANK) ** 10

    # reference edges from a 1 kHz grid
    fine = np.arange(2.2e9, 2.7e9, 1e3)
    fine_db = 20.0 * np.log10(np.abs(tilted(fine)))
    f0 = fine[np.argmax(fine_db)]
    inside = fine[fine_db >= fine_db.max() - 10.0 * np.log10(2.0)]
    f_low, f_high = inside.min(), inside.max()
    assert (f_high - f0) - (f0 - f_low) > 10e6

    result = extract(GRID, tilted(GRID))
    assert result.f_low_hz < result.f0_hz < result.f_high_hz
    assert result.f0_hz == pytest.approx(f0, abs=50e3)
    assert result.f_low_hz == pytest.approx(f_low, abs=50e3)
    assert result.f_high_hz == pytest.approx(f_high, abs=50e3)


def test_right_half_plane():
    f0, q = 2.442e9, 30.0
    stable = extract(GRID, pole_pair(GRID, f0, q, right_half_plane=False))
    unstable = extract(GRID, pole_pair(GRID, f0, q, right_half_plane=True))

    assert stable.q == pytest.approx(q, rel=5e-3)
    assert unstable.q == pytest.approx(-q, rel=5e-3)
    assert unstable.f0_hz == pytest.approx(stable.f0_hz, rel=1e-9)
    assert -unstable.q == pytest.approx(stable.q, rel=1e-9)


# ---------------------------------------------------------------- bad sweeps

@pytest.mark.parametrize("start, stop, message", [
    (2.30e9, 2.44e9, "end of the sweep"),
    (2.45e9, 2.60e9, "end of the sweep"),
    (2.41e9, 2.60e9, "below the peak"),
    (2.30e9, 2.47e9, "above the peak"),
])
def test_truncated_sweep(start, stop, message):
    freq = np.arange(start, stop + 1.0, 1e6)
    with pytest.raises(ExtractionError, match=message):
        extract(freq, parallel_rlc(freq))


def test_bad_arrays():
    h = parallel_rlc(GRID)
    with pytest.raises(ExtractionError, match="at least"):
        extract(GRID[248:252], h[248:252])

    repeated = GRID.copy()
    repeated[10] = repeated[11]
    with pytest.raises(ExtractionError, match="repeated"):
        extract(repeated, h)

    for index in (0, 242):
        broken = h.copy()
        broken[index] = np.nan
        with pytest.raises(ExtractionError, match="non-finite"):
            extract(GRID, broken)

    broken_freq = GRID.copy()
    broken_freq[5] = np.inf
    with pytest.raises(ExtractionError, match="non-finite"):
        extract(broken_freq, h)


# ---------------------------------------------------------------- files

GOOD_ROW = " 2.40000000e+09  7.96455401e+02  4.02634071e+02 \n"

BAD_FILES = {
    "empty":   "",
    "blank":   "\n  \n",
    "garbled": GOOD_ROW * 3 + " 2.40300000e+09  7.9645x401e+02  4.02634071e+02 \n" + GOOD_ROW,
    "columns": GOOD_ROW * 3 + " 2.40300000e+09  7.96455401e+02 \n" + GOOD_ROW,
    "extra":   GOOD_ROW * 3 + " 2.40300000e+09  7.96455401e+02  4.02634071e+02  1.0 \n",
}


@pytest.fixture(params=["missing", *BAD_FILES])
def bad_file(request, tmp_path):
    path = tmp_path / "ac.dat"
    if request.param != "missing":
        path.write_text(BAD_FILES[request.param])
    return path


def test_bad_file_read(bad_file):
    with pytest.raises(ExtractionError):
        read_wrdata(bad_file)


def test_bad_file_cli(bad_file):
    run = run_cli(bad_file)
    assert run.returncode != 0
    assert "q_enh =" not in run.stdout
    assert len(run.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("rows", [4, 520])
def test_bad_sweep_cli(tmp_path, rows):
    freq = np.linspace(2.2e9, 2.7e9, rows)
    h = parallel_rlc(freq)
    if rows > 5:
        h[rows // 2] = complex(np.nan, 0.0)
    path = tmp_path / "ac.dat"
    write_wrdata(path, freq, h)

    run = run_cli(path)
    assert run.returncode != 0
    assert "q_enh =" not in run.stdout
    assert len(run.stderr.strip().splitlines()) == 1


def test_cli_labels_each_sweep(tmp_path):
    wide = np.arange(1.8e9, 3.2e9 + 1.0, 1e6)
    write_wrdata(tmp_path / "low.dat", wide, parallel_rlc(wide))
    write_wrdata(tmp_path / "high.dat", wide, pole_pair(wide, 2.9e9, 25.0, right_half_plane=False))
    run = run_cli("low.dat:code31", "high.dat:code0", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    values = cli_values(run.stdout)
    assert list(values) == ["f0_code31_ghz", "q_enh_code31", "gain_code31_db", "f0_code0_ghz", "q_enh_code0",
                            "gain_code0_db"]
    assert values["f0_code31_ghz"] == printed(F0_TANK / 1e9, 6)
    assert values["f0_code0_ghz"] == pytest.approx(2.9, abs=1e-4)


def test_cli_fails_if_any_sweep_fails(tmp_path):
    write_wrdata(tmp_path / "good.dat", GRID, parallel_rlc(GRID))
    run = run_cli("good.dat:a", "missing.dat:b", signoff_dir=tmp_path)
    assert run.returncode != 0
    assert "f0_a_ghz" not in run.stdout


def test_cli_without_file():
    run = run_cli()
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


def test_cli_good_file(tmp_path):
    path = tmp_path / "ac.dat"
    write_wrdata(path, GRID, parallel_rlc(GRID))
    result = extract(*read_wrdata(path))

    for run in (run_cli(path), run_cli(signoff_dir=tmp_path)):
        assert run.returncode == 0, run.stderr
        values = cli_values(run.stdout)
        assert list(values) == ["f0_ghz", "q_enh", "gain_db"]
        assert values["f0_ghz"] == printed(result.f0_hz / 1e9, 6)
        assert values["q_enh"] == printed(result.q, 4)
        assert values["gain_db"] == printed(result.gain_db, 4)
