# ------------------------------------------------------------------------------
# test_sizing.py      parallel-form equations of the sizing script
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from qlc import sizing


def test_inductor_parallel_resistance():
    assert sizing.inductor_parallel(27).rp == pytest.approx(1155, rel=0.01)


@pytest.mark.parametrize("temp, q0", [(27, 15.0), (-40, 18.5), (85, 12.9)])
def test_inductor_q0_over_temperature(temp, q0):
    assert sizing.inductor_parallel(temp).q0 == pytest.approx(q0, rel=0.01)


def test_tank_capacitance():
    lp = sizing.inductor_parallel().lp
    assert lp == pytest.approx(5.02e-9, rel=0.002)
    assert sizing.tank_capacitance(lp) == pytest.approx(0.846e-12, rel=0.002)


def test_q_enhanced_with_extra_shunt_loss():
    # A 5 nH, 1 kohm tank with a further 4 kohm shunt loss and 0.5 mS of negative conductance.
    lp, f0 = 5e-9, 2.442e9
    gp = 1 / 1000 + 1 / 4000
    q0 = 1 / (2 * math.pi * f0 * lp * gp)
    gm0 = 0.5e-3
    expected = q0 * gp / (gp - gm0)
    assert sizing.q_enhanced(lp, gp, gm0, f0) == pytest.approx(expected, rel=1e-9)
    assert sizing.q_enhanced(lp, gp, gm0, f0) == pytest.approx(17.38, rel=0.005)

    # The inductor's loss alone would read Q twice as high, the fault of review finding R3.
    assert sizing.q_enhanced(lp, 1 / 1000, gm0, f0) > 1.4 * expected


def test_gm0_inverts_q_enhanced():
    lp, gp = 5.02e-9, 1.08e-3
    gm0 = sizing.gm0_for(30.0, lp, gp)
    assert gm0 == pytest.approx(0.65e-3, rel=0.03)
    assert sizing.q_enhanced(lp, gp, gm0) == pytest.approx(30.0, rel=1e-9)


def test_pair_gm0_is_half_of_one_device():
    assert sizing.pair_gm0(1.4e-3, 0.1e-3) == pytest.approx(0.65e-3)


def test_fixed_capacitor_and_plate():
    lp = sizing.inductor_parallel().lp
    assert sizing.c_pc(lp, 0.3e-12) == pytest.approx(0.546e-12, rel=0.01)
    side = sizing.mim_side_um(288e-15)
    assert 2.0e-15 * (side + 0.15) ** 2 == pytest.approx(288e-15, rel=1e-9)


def test_degeneration():
    rs = sizing.degeneration(8.05e-3, 3.5e-3)
    assert 8.05e-3 / (1 + 8.05e-3 * rs) == pytest.approx(3.5e-3, rel=1e-9)
    assert 8.05e-3 * rs == pytest.approx(1.3, rel=0.01)


# ---------------------------------------------------------------- netlists against the sizing output

ROOT = Path(__file__).resolve().parent.parent


def sizing_output():
    values = {}
    for line in (ROOT / "cells" / "qlc_sizing.txt").read_text().splitlines():
        match = re.match(r"^(\S.*?)\s{2,}(-?[\d.e+]+)\s*(\S*)$", line)
        if match and not line.startswith("#"):
            values[match[1]] = float(match[2])
    return values


def device(cell, name):
    """Parameters of one device line of a cell, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / f"{cell}.spice").read_text())
    line = re.search(rf"^{name}\s.*$", text, re.MULTILINE)
    assert line, f"{name} not found in {cell}"
    return {key: float(value) for key, value in re.findall(r"\b(\w+)=([\d.]+)", line[0])}


def test_pair_has_the_sized_width():
    sized = sizing_output()
    for name in ("xm_p", "xm_n"):
        pair = device("qlc_negm", name)
        assert pair["w"] == sized["pair width drawn, each device"]
        assert pair["nf"] == sized["pair fingers"]
        assert pair["l"] == sizing.PAIR_LENGTH


def test_dac_has_the_sized_units():
    sized = sizing_output()
    assert device("qlc_tail_dac", "xm_snk")["w"] == sized["DAC unit sink W at L = 1"]
    assert device("qlc_tail_dac", "xm_cas")["w"] == pytest.approx(sized["DAC unit cascode W at L = 0.5"])
    text = (ROOT / "cells" / "qlc_tail_dac.spice").read_text()
    assert len(re.findall(r"^xbase_\d+\s+tail\s+vdd\s", text, re.MULTILINE)) == sized["DAC base units"]
    for bit in range(4):
        assert len(re.findall(rf"^xbit{bit}_\d+\s+tail\s+qcode{bit}\s", text, re.MULTILINE)) == 2 ** bit


def test_degeneration_and_fixed_capacitor_have_the_sized_lengths():
    sized = sizing_output()
    degeneration = device("qlc_gm", "xr_deg")
    assert degeneration["w"] == sizing.RES_WIDTH
    assert degeneration["l"] == pytest.approx(sized[f"degeneration bar length, 2 Rs, w = {sizing.RES_WIDTH}"], abs=0.005)
    for name in ("xc_pc_p", "xc_pc_n"):
        plate = device("qlc_core", name)
        assert plate["w"] == plate["l"] == pytest.approx(sized["C_PC plate side, two plates"], abs=0.005)


def test_unit_range_needs_both_ends():
    low, high, unit = sizing.unit_range(36e-6, 225e-6)
    assert (low, high) == (pytest.approx(225e-6 / 17), pytest.approx(18e-6))
    assert low < unit < high
    with pytest.raises(RuntimeError):
        sizing.unit_range(20e-6, 400e-6)


def test_mim_capacitance_inverts_the_plate_side():
    assert sizing.mim_side_um(sizing.mim_capacitance(10.96)) == pytest.approx(10.96, rel=1e-12)
    assert sizing.mim_capacitance(10.0) == pytest.approx(2.0e-15 * 10.15 ** 2)


def test_tank_from_f0_is_the_resonant_capacitance():
    lp = sizing.inductor_parallel().lp
    assert sizing.tank_from_f0(sizing.F0, lp) == pytest.approx(sizing.tank_capacitance(lp), rel=1e-12)
    assert sizing.tank_from_f0(0.98 * sizing.F0, lp) == pytest.approx(sizing.tank_capacitance(lp) / 0.98 ** 2)
