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


def test_record_round_trip(tmp_path):
    path = tmp_path / "codes.spice"
    table = {0: dict(fcode=14, qcode=3, qcode_high=11), 4: dict(fcode=5, qcode=0, qcode_high=2)}
    notes = {0: ("tt", "schematic"), 4: ("ss_cold_hv", "extracted core")}
    trim.write_record(table, notes, path)
    assert trim.read_record(path) == (table, notes)
    assert trim.recorded(4, path) == {"fcode": 5, "qcode": 0, "qcode_high": 2}


def test_corner_without_a_record(tmp_path):
    path = tmp_path / "codes.spice"
    trim.write_record({0: dict(fcode=14, qcode=3, qcode_high=11)}, {0: ("tt", "schematic")}, path)
    assert trim.recorded(7, path) == dict.fromkeys(trim.NAMES, trim.NO_RECORD)
    assert "{1 / (fcode_rec >= 0)}" in path.read_text()


def test_record_missing_a_line(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text(".param fcode_rec = {corner_id == 0 ? 14 : -1}\n")
    with pytest.raises(trim.TrimError):
        trim.recorded(0, path)


def test_step_is_the_larger_neighbour_in_either_order():
    up = trim.sweep_tail(FakeSpice([20, 25, 30, 39, *RISING[4:]]), 10)
    down = trim.sweep_tail(FakeSpice([20, 21, 30, 33, *RISING[4:]]), 10)
    assert trim.largest_step(up, 2) == pytest.approx(0.30)
    assert trim.largest_step(down, 2) == pytest.approx(0.30)


def test_step_at_the_ends_has_one_neighbour():
    sweeps = trim.sweep_tail(FakeSpice(RISING), 10)
    assert trim.largest_step(sweeps, 0) == pytest.approx(4 / 18)
    assert trim.largest_step(sweeps, 15) == pytest.approx(3 / 66)


def test_inverse_q_is_negative_for_an_unstable_tank():
    sweeps = trim.sweep_tail(FakeSpice([25, *[-40] * 15]), 10)
    assert trim.inverse_q(sweeps[0], 0) == pytest.approx(0.04)
    assert trim.inverse_q(sweeps[15], 15) == pytest.approx(-0.025)
    with pytest.raises(trim.TrimError):
        trim.inverse_q(None, 15)


def test_search_outside_a_signoff_run_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "qlc.trim"], env=environment, capture_output=True, text=True,
                         cwd=trim.ROOT, timeout=60)
    assert run.returncode != 0
    assert "recorded_match" not in run.stdout
