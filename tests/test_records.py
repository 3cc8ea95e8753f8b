# ------------------------------------------------------------------------------
# test_records.py      level conversion and printed figures of the records
# ------------------------------------------------------------------------------

import math

import pytest

from qlc import records, tones

SIM = """ac tt: f0_ghz=2.4397, q_enh=33.57, gain_db=10.87
ac tt mismatch: f0_ghz=2.4393..2.4401(sigma 0.000227), q_enh=32.63..34.63(sigma 0.487)
iip3 ff_cold tone=5.03m: tone_mv=5.03, pin_dbm=-45, iip3_dbm=-22.14
ring ss_low_hot: the deck failed: ngspice ended with 1
row f0, met on the schematic: 2.4397 GHz (at least 2.41758, at most 2.46642) at tt
Not a sign-off. Schematic of qlc_bias and 5 more
"""


@pytest.mark.parametrize("dbm", [-45, -35, -25])
def test_tone_emf_gives_the_available_power(dbm):
    assert tones.available_dbm(records.tone_emf(dbm)) == pytest.approx(dbm, abs=1e-9)


def test_tone_emf_known_value():
    assert records.tone_emf(-35) == pytest.approx(15.9e-3, rel=0.002)
    assert records.tone_emf(-25) == pytest.approx(records.tone_emf(-35) * math.sqrt(10), rel=1e-12)


def test_printed_figures_by_bench_and_run():
    figures, rows = records.printed(SIM)
    assert figures[("ac", "tt")] == {"f0_ghz": 2.4397, "q_enh": 33.57, "gain_db": 10.87}
    assert figures[("iip3", "ff_cold tone=5.03m")]["iip3_dbm"] == -22.14
    assert ("ac", "tt mismatch") not in figures
    assert figures[("ring", "ss_low_hot")] == "the deck failed: ngspice ended with 1"
    assert rows == [("f0", "met on the schematic: 2.4397 GHz (at least 2.41758, at most 2.46642) at tt")]


@pytest.mark.parametrize("values", [[2.4415, 2.4479, 2.4387], [2.4387, 2.4479, 2.4415]])
def test_margin_takes_the_worst_corner_to_the_nearer_bound(values):
    window = {"min": 2.41758, "max": 2.46642}
    assert records.margin(window, values) == pytest.approx(2.46642 - 2.4479)
    assert records.margin({"max": 12}, [14.7, 13.4]) == pytest.approx(-2.7)
    assert records.margin({"min": 6}, [8.9, 10.7]) == pytest.approx(2.9)


def test_limit_text():
    assert records.limit_text({"min": 25, "max": 40}) == "25 to 40"
    assert records.limit_text({"max": 7.2}) == "at most 7.2"
    assert records.limit_text({"min": -25}) == "at least -25"


def test_results_without_a_signoff_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "VALUES", tmp_path / "values.csv")
    with pytest.raises(records.RecordError):
        records.results()


# ---------------------------------------------------------------- calibration over temperature

def test_band_edges_of_a_drifting_q():
    # 1/Q from 1/82.7 at -40 C to 1/22.4 at 85 C, through 1/31.6 at 27 C
    low, high = sorted(records.band_edges([(-40, 82.7), (27, 31.6), (85, 22.4)]))
    assert low == pytest.approx(27 - 67 * (1 / 31.6 - 1 / 40) / (1 / 31.6 - 1 / 82.7), rel=1e-9)
    assert high == pytest.approx(27 + 58 * (1 / 25 - 1 / 31.6) / (1 / 22.4 - 1 / 31.6), rel=1e-9)


def test_band_edges_inside_the_band_are_none():
    assert records.band_edges([(-40, 30.0), (27, 31.6), (85, 33.0)]) == []
