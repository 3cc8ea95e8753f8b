# ------------------------------------------------------------------------------
# test_ringdown.py      envelope decay and late swing of the ring bench
# ------------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from qlc import ringdown

ROOT = Path(__file__).resolve().parent.parent
F0   = 2.442e9
STEP = 2e-12
TIME = np.arange(0.0, 18e-9 + STEP / 2, STEP)


def tone(q, amplitude=10e-3, start=1.12e-9, offset=0.0):
    """A tank ringing at F0 with quality q after a kick at start; a negative q grows."""
    after = np.clip(TIME - start, 0.0, None)
    envelope = amplitude * np.exp(-np.pi * F0 * after / q)
    return np.where(TIME >= start, envelope * np.sin(2 * np.pi * F0 * after + 0.4), 0.0) + offset


def known_decay_db(q):
    return 20 * np.log10(np.e) * np.pi * F0 * (ringdown.LATE[0] - ringdown.EARLY[0]) / q


def near_decay(q):
    # The window edges leave about 1/(2Q) of the RMS power, 0.07 dB at Q = 33.
    return pytest.approx(known_decay_db(q), rel=0.015, abs=0.02)


def row_max(name):
    rows = tomllib.loads((ROOT / "signoff" / "qlc_bandpass.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def write(path, time, tank):
    with open(path, "w") as stream:
        for t, v in zip(time, tank):
            stream.write(f" {t:.8e}  {v:.8e} \n")


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("q", [12.0, 33.0, 66.0])
def test_decaying_tone_gives_its_decay(q):
    kick, decay, late = ringdown.ring(TIME, tone(q))
    assert decay == near_decay(q)
    assert 10e-3 * np.exp(-np.pi / q) <= kick <= 10e-3
    # The peaks fall up to a period after the window opens.
    at_opening = 10e-3 * np.exp(-np.pi * F0 * (ringdown.LATE[0] - 1.12e-9) / q)
    assert at_opening * np.exp(-np.pi / q) <= late <= at_opening


def test_growing_tone_gives_a_negative_decay():
    _, decay, late = ringdown.ring(TIME, tone(-40.0, amplitude=1e-3))
    assert -decay == near_decay(40.0)
    assert late > 1e-3


def test_offset_does_not_move_the_decay():
    _, plain, _ = ringdown.ring(TIME, tone(33.0))
    _, shifted, _ = ringdown.ring(TIME, tone(33.0, offset=2e-3))
    assert shifted == pytest.approx(plain, abs=0.01)


def test_clipped_limit_cycle_fails_the_late_swing_bound():
    # A tone that has grown into the clipping of the buffer and the pair before the early window.
    clipped = np.clip(tone(-15.0, amplitude=0.2), -0.3, 0.3)
    _, decay, late = ringdown.ring(TIME, clipped)
    assert abs(decay) < 1.0
    assert 1e3 * late > row_max("ring_late_next")
    assert 1e3 * late == pytest.approx(300.0, rel=0.01)


def test_a_ringing_tank_meets_the_late_swing_bound():
    _, _, late = ringdown.ring(TIME, tone(33.0))
    assert 1e3 * late < row_max("ring_late_code")


# ---------------------------------------------------------------- bad input

def test_short_transient_fails():
    cut = TIME < 12e-9
    with pytest.raises(ringdown.RingError, match="window"):
        ringdown.ring(TIME[cut], tone(33.0)[cut])


def test_silent_tank_fails():
    with pytest.raises(ringdown.RingError, match="no swing"):
        ringdown.ring(TIME, np.zeros_like(TIME))


def run_cli(folder, *args):
    return subprocess.run([sys.executable, "-m", "qlc.ringdown", *args], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, timeout=60)


def test_cli_prints_each_labelled_run(tmp_path):
    write(tmp_path / "code.dat", TIME, tone(33.0))
    write(tmp_path / "next.dat", TIME, tone(25.0))
    run = run_cli(tmp_path, "code.dat:code", "next.dat:next")
    assert run.returncode == 0, run.stderr
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(values) == ["kick_code_mv", "decay_code_db", "late_code_mv",
                            "kick_next_mv", "decay_next_db", "late_next_mv"]
    assert float(values["decay_code_db"]) == near_decay(33.0)
    assert float(values["decay_next_db"]) == near_decay(25.0)


@pytest.mark.parametrize("content", ["", " 1e-9  2e-3 \n 2e-9  x \n", " 1e-9  2e-3  5 \n"])
def test_cli_fails_on_a_garbled_file(tmp_path, content):
    write(tmp_path / "code.dat", TIME, tone(33.0))
    (tmp_path / "next.dat").write_text(content)
    run = run_cli(tmp_path, "code.dat:code", "next.dat:next")
    assert run.returncode != 0
    assert "decay" not in run.stdout


def test_cli_fails_on_a_missing_file(tmp_path):
    run = run_cli(tmp_path, "ring_code.dat:code")
    assert run.returncode != 0
    assert run.stdout == ""
