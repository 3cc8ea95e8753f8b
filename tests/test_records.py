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
