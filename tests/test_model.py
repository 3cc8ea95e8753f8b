# ------------------------------------------------------------------------------
# test_model.py      parallel-form model against known tanks
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from qlc import model, sizing
from qlc.qextract import extract

FREQ = np.linspace(2.2e9, 2.8e9, 9)
NOTHING = model.Admittance(FREQ, np.zeros(9), np.zeros(9))


def flat(g=0.0, c=0.0):
    return model.Admittance(FREQ, np.full(9, g), np.full(9, c))


def tank_blocks(extra_g, fixed_c, gm=0.0, gds=0.0, temp=27.0):
    """A bare inductor, a fixed capacitor, an extra shunt loss and an ideal pair."""
    codes = model.TAIL_MAX + 1
    noise = model.StageNoise(FREQ, np.ones(9), np.zeros(9))
    return model.Blocks(temp, np.zeros(codes), np.full(codes, gm), np.full(codes, gds), [NOTHING] * codes,
                        NOTHING, NOTHING, flat(g=extra_g), NOTHING, flat(c=fixed_c), model.Wiring(), noise)


def exact_resonance(extra_g, fixed_c, negative_g=0.0, temp=27.0):
    """Zero-phase frequency of the pi-model network itself, and Q from its impedance.
    The magnitude peak of a tank of Q near 12 sits 0.2% above the zero-phase point,
    because the inductor's parallel resistance grows with frequency."""
    freq = np.linspace(2.0e9, 3.0e9, 400001)
    w = 2 * math.pi * freq
    series = sizing.R_SERIES * (1 + sizing.TC1 * (temp - sizing.TNOM)) + 1j * w * sizing.L_SERIES
    substrate = sizing.R_SUB + 1 / (1j * w * sizing.C_SUB)
    admittance = 1 / series + 1 / substrate + 1j * w * fixed_c + extra_g - negative_g
    crossing = np.nonzero(np.diff(np.sign(admittance.imag)))[0][0]
    f0 = np.interp(0.0, admittance.imag[crossing:crossing + 2], freq[crossing:crossing + 2])
    return f0, extract(freq, 1 / admittance).q


# ---------------------------------------------------------------- known tanks

def test_rlc_tank_with_extra_shunt_loss():
    # The extra loss is a quarter of the inductor's, as in the tank's budget.
    extra, fixed = 0.25 / 1155, 0.80e-12
    f0, q = exact_resonance(extra, fixed)
    found = model.predict(tank_blocks(extra, fixed), 0, 0)
    assert found.f0_hz == pytest.approx(f0, rel=2e-3)
    assert found.q == pytest.approx(q, rel=0.01)

    # Dropping the extra loss, the fault of review finding R3, reads Q 25% high.
    assert model.predict(tank_blocks(0.0, fixed), 0, 0).q > 1.2 * q


def test_enhanced_tank_takes_half_of_one_device():
    # One pair device of gm = 1.5 mS and gds = 0.1 mS gives -0.7 mS across the tank.
    extra, fixed, gm, gds = 0.2e-3, 0.80e-12, 1.5e-3, 0.1e-3
    f0, q = exact_resonance(extra, fixed, negative_g=0.7e-3)
    found = model.predict(tank_blocks(extra, fixed, gm, gds), 0, 0)
    assert found.q == pytest.approx(q, rel=0.01)
    assert 25 < q < 45


def pair_admittance(gm, gds):
    """Differential admittance of two cross-coupled devices on a floating tail, by nodal analysis."""
    v_p, v_n = 0.5, -0.5
    # KCL at the tail: both drain currents gm (v_g - v_s) + gds (v_d - v_s) sum to zero.
    v_s = (gm * (v_n + v_p) + gds * (v_p + v_n)) / (2 * (gm + gds))
    into_device_p = gm * (v_n - v_s) + gds * (v_p - v_s)
    return into_device_p / (v_p - v_n)


@pytest.mark.parametrize("gm, gds", [(1.5e-3, 0.1e-3), (0.4e-3, 0.05e-3)])
def test_gm0_sign_and_factor_against_nodal_analysis(gm, gds):
    assert model.pair_gm0(gm, gds) == pytest.approx(-pair_admittance(gm, gds), rel=1e-9)
    assert model.pair_gm0(gm, gds) > 0


# ---------------------------------------------------------------- block outputs

NAMES = [f"pair_{code}" for code in range(16)] + ["on", "off", "gm", "buf", "pc", "kick"]


def op_text(skip=None, value="1e-4"):
    lines = []
    for code in range(16):
        for name in ("tail", "gm", "gds"):
            if (name, code) != skip:
                lines.append(f"{name}_{code} = {value}")
    return "\n".join(lines) + "\n"


def write_outputs(folder, columns=None):
    rows = []
    for f in FREQ:
        rows.append(" ".join(f"{f:.6e} 1e-4 1e-4" for _ in NAMES[:columns]))
    (folder / "blocks.dat").write_text("\n".join(rows) + "\n")
    (folder / "noise.dat").write_text("\n".join(f"{f:.6e} 1e-11 {f:.6e} 5e-9" for f in FREQ) + "\n")


CORE = model.Subcircuit(["tankp", "tankn"], ["X5 tankp tankn sky130_fd_pr__cap_mim_m3_1 l=10 w=10"])


def test_complete_block_outputs_are_read(tmp_path):
    write_outputs(tmp_path)
    blocks = model.read_blocks(tmp_path, op_text(), NAMES, CORE, 27.0)
    assert blocks.gm[15] == pytest.approx(1e-4)
    assert blocks.unit_on.at(2.442e9)[0] == pytest.approx(1e-4)


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, op_text(), NAMES, CORE, 27.0)


@pytest.mark.parametrize("text", [op_text(skip=("gm", 7)), op_text(value="nan"), op_text(value="1e-4x"),
                                  op_text() + "gds_3 = 2e-5\n", ""])
def test_garbled_operating_points_fail(tmp_path, text):
    write_outputs(tmp_path)
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, text, NAMES, CORE, 27.0)


def test_short_admittance_table_fails(tmp_path):
    write_outputs(tmp_path, columns=len(NAMES) - 1)
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, op_text(), NAMES, CORE, 27.0)


# ---------------------------------------------------------------- drawn wiring

EXTRACTED = """
.subckt qlc_core tankp tankn tail vss
X1 plate_p1 tankp sky130_fd_pr__cap_mim_m3_1 l=3.315 w=3.315
X2 plate_n1 tankn sky130_fd_pr__cap_mim_m3_1 l=3.315 w=3.315
X3 plate_p1 on plate_n1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
X4 tankp tankn sky130_fd_pr__cap_mim_m3_1 l=10.71 w=10.71
Cw0 tankp tankn 3e-15
Cw1 tankp vss 5e-15
Cw2 tankn vss 7e-15
Cw3 plate_p1 tankp 1.3e-15
Cw4 plate_n1 tankn 1.1e-15
Cw5 plate_p1 plate_n1 1.2e-15
Cw6 plate_p1 vss 0.6e-15
Cw7 tankn xgm_src_p 16e-15
Cw8 tail tankp 4e-15
.ends qlc_core
"""


def test_wiring_sorts_each_capacitor_by_its_far_end():
    core = model.subcircuits(EXTRACTED)["qlc_core"]
    drawn = model.wiring(core)
    assert (drawn.across, drawn.to_p, drawn.to_n) == pytest.approx((3e-15, 5e-15, 7e-15))
    assert drawn.plate == pytest.approx(1.2e-15)
    assert drawn.inner == pytest.approx(1.2e-15)
    assert drawn.plate_rest == pytest.approx(0.3e-15)
    assert drawn.stage == pytest.approx({("tankn", "src_p"): 16e-15})
    assert drawn.tail == pytest.approx({"tankp": 4e-15})
    assert drawn.differential == pytest.approx(3e-15 + 35e-15 / 12)
    assert model.fixed_plates(core) == [("tankp", "tankn", 10.71, 10.71)]


def test_schematic_core_has_no_wiring():
    core = model.Subcircuit(["tankp", "tankn"], ["xc_pc_p  tankp  tankn  sky130_fd_pr__cap_mim_m3_1  w=10.71  l=10.71"])
    assert model.wiring(core).differential == 0.0


# ---------------------------------------------------------------- comparison

def test_spread_holds_both_ends_of_each_code():
    pairs = model.spread(14, 6)
    assert len(pairs) >= 8
    assert {0, 14, 31} == {f for f, _ in pairs}
    assert {0, 6, 15} == {q for _, q in pairs}


def comparison(q_model, q_found, f0=2.442e9):
    found = extract(*resonance(f0, q_found))
    return model.Comparison(0, 0, model.Prediction(f0, q_model, 0, 0, 0), found)


def resonance(f0, q):
    freq = np.linspace(2.0e9, 2.9e9, 90001)
    s = 1j * freq / f0
    return freq, s / (s * s + s / q + 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_error_in_either_order(order):
    rows = [comparison(33.0, 30.0), comparison(20.0, 21.0), comparison(300.0, 150.0)][::order]
    worst_f0, worst_q, worst_inverse = model.worst(rows)
    # The pair at Q 150 is outside the trimmed band for the Q error, not for 1/Q.
    assert worst_q == pytest.approx(10.0, rel=0.01)
    assert worst_inverse == pytest.approx(1 / 150 - 1 / 300, rel=0.01)
    assert worst_f0 < 0.01
