# ------------------------------------------------------------------------------
# test_trim.py      code choice of the trim search
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from qlc import trim
from qlc.qextract import ExtractionError, Resonance


class FakeSpice:
    """f0 falls 0.6% a bank code, Q follows a table of tail codes."""

    def __init__(self, q_by_code, f_zero=2.6e9):
        self.q_by_code, self.f_zero, self.calls = q_by_code, f_zero, 0

    def sweep(self, fcode, qcode):
        self.calls += 1
        q = self.q_by_code[qcode]
        if q is None:
            raise ExtractionError("peak at the end of the sweep")
        return Resonance(self.f_zero * (1 - 0.006 * fcode), q, 10.0, 0.0, 0.0)


RISING = [18, 22, 26, 30, 33, 36, 39, 42, 45, 48, 51, 54, 57, 60, 63, 66]


def test_bank_lands_nearest_the_target():
    spice = FakeSpice(RISING)
    fcode = trim.search_bank(spice)
    errors = [abs(spice.f_zero * (1 - 0.006 * code) - trim.F_TARGET) for code in range(32)]
    assert fcode == errors.index(min(errors))
    assert spice.calls == 7


@pytest.mark.parametrize("f_zero", [2.40e9, 3.20e9])
def test_bank_stops_at_its_ends(f_zero):
    fcode = trim.search_bank(FakeSpice(RISING, f_zero))
    assert fcode == (0 if f_zero < trim.F_TARGET else trim.BANK_MAX)


def choose(table):
    return trim.choose_tail(trim.sweep_tail(FakeSpice(table), 10))


def test_tail_takes_the_code_nearest_the_target():
    assert choose(RISING) == 4
    assert trim.choose_tail(trim.sweep_tail(FakeSpice(RISING), 10), trim.Q_HIGH) == 14


def test_tail_skips_a_code_whose_next_code_oscillates():
    table = [18, 22, 26, -80, -40, -30, -25, -20, -18, -16, -15, -14, -13, -12, -11, -10]
    assert choose(table) == 1


def test_tail_counts_a_failed_extraction_as_unstable():
    table = [24, 29, None, None, None, None, None, None, None, None, None, None, None, None, None, None]
    sweeps = trim.sweep_tail(FakeSpice(table), 10)
    assert trim.choose_tail(sweeps) == 0
    assert sweeps[2] is None and trim.q_of(sweeps[2]) == float("-inf")


def test_tail_at_the_top_code_needs_only_itself():
    table = [5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 29]
    assert choose(table) == 15


def test_tail_fails_with_no_stable_code():
    with pytest.raises(trim.TrimError):
        choose([-10] * 16)


def test_recorded_codes_by_corner(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text(".param fcode_rec      = {corner_id == 0 ? 14 : corner_id == 1 ? 5 : 14}\n"
                    ".param qcode_rec      = {corner_id == 0 ? 3 : corner_id == 1 ? 0 : 3}\n"
                    ".param qcode_high_rec = {corner_id == 0 ? 11 : corner_id == 1 ? 2 : 11}\n")
    assert trim.recorded(1, path) == {"fcode_rec": 5, "qcode_rec": 0, "qcode_high_rec": 2}
    assert trim.recorded(0, path)["qcode_rec"] == 3


def test_recorded_codes_missing_a_line(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text(".param fcode_rec = {corner_id == 0 ? 14 : 14}\n")
    with pytest.raises(trim.TrimError):
        trim.recorded(0, path)


def test_search_outside_a_signoff_run_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "qlc.trim"], env=environment, capture_output=True, text=True,
                         cwd=trim.ROOT, timeout=60)
    assert run.returncode != 0
    assert "recorded_match" not in run.stdout
