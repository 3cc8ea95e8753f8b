# ------------------------------------------------------------------------------
# sizing.py      parallel-form sizing of the Q-enhanced tank
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from qlc import trim
from qlc.qextract import extract, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# ---------------------------------------------------------------- targets
F0            = 2.442e9
W0            = 2 * math.pi * F0
Q_TARGET      = 30.0
Q_TRIM        = 31.6
Q_CODE0_MAX   = 26.0        # tail code 0 at the cold end
Q_CODE15_MIN  = 38.0        # tail code 15 at the hot end
GM_ID_TARGET  = 18.5        # pair at the typical code, S/A
TNOM          = 27.0

# ---------------------------------------------------------------- inductor
# Differential pi-model: two 2.5 nH halves with 2.39 ohm each, and 50 fF in
# series with 200 ohm from each end to ground. The centre tap is a virtual
# ground for the differential mode, so its own network drops out.
L_SERIES      = 5.0e-9
R_SERIES      = 4.78
TC1           = 3e-3
C_SUB         = 25e-15
R_SUB         = 400.0

# ---------------------------------------------------------------- MIM
MIM_AREA_F    = 2.0e-15     # F per um2, nominal
MIM_EDGE_UM   = 0.15        # added to each side, nominal

# ---------------------------------------------------------------- input stage
I_GM_SIDE     = 0.6e-3
GM_EFF        = 3.5e-3
GM_RS_MIN     = 1.3
F0_GM_RATIO   = 0.82        # gm_eff at f0 over its DC value, from the first transistor run
RES_SHEET     = 325.0       # res_high_po body, ohm per square at nominal
RES_HEAD      = 345.8       # res_high_po contact head, ohm um
RES_WIDTH     = 5.73        # one of the kit's fixed widths

# ---------------------------------------------------------------- pair and DAC
PAIR_LENGTH   = 0.25
PAIR_FINGERS  = 4
FINGER_GRID   = 0.25        # um
BASE_UNITS    = 2
SINK_UM_PER_A = 8.0 / 25e-6     # sink unit of the bias mirror, W = 8 um at L = 1 um
CASCODE_UM_PER_A = 4.0 / 25e-6  # cascode unit, W = 4 um at L = 0.5 um
SINK_GRID     = 0.5         # um, 1/16 of the reference sink
BANK_CENTRE   = 14          # centres the recorded codes of the corners
EXTRACTED     = ROOT / "build" / "extracted" / "qlc_core.spice"


@dataclass(frozen=True)
class Parallel:
    lp: float
    rp: float
    cp: float
    q0: float


@dataclass(frozen=True)
class Corner:
    name:      str
    process:   str
    vdd:       float
    temp:      float
    passives:  str
    corner_id: int


# The cold end has the least tank loss and the pair's highest gm/Id, so it
# bounds the base current. The hot end has the most loss and the lowest gm/Id,
# so it bounds the top code. Both are crossings of the corner ranges.
TYPICAL  = Corner("tt",         "tt", 1.80,  27, "typical", 0)
COLD_END = Corner("ss_cold_hv", "ss", 1.98, -40, "high",    4)
HOT_END  = Corner("ss_low_hot", "ss", 1.62,  85, "low",     7)


# ---------------------------------------------------------------- equations

def inductor_parallel(temp=TNOM, f0=F0):
    """Series-to-parallel transformation of the pi-model, equation (1) of the reference."""
    w0 = 2 * math.pi * f0
    rs = R_SERIES * (1 + TC1 * (temp - TNOM))
    q_rl = w0 * L_SERIES / rs
    q_rc = 1 / (w0 * R_SUB * C_SUB)
    r_pl = rs * (1 + q_rl ** 2)
    r_pc = R_SUB * (1 + q_rc ** 2)
    lp = L_SERIES * (1 + q_rl ** 2) / q_rl ** 2
    cp = C_SUB * q_rc ** 2 / (1 + q_rc ** 2)
    rp = r_pl * r_pc / (r_pl + r_pc)
    return Parallel(lp, rp, cp, rp / (w0 * lp))


def tank_capacitance(lp, f0=F0):
    return 1 / ((2 * math.pi * f0) ** 2 * lp)


def q_enhanced(lp, gp, gm0, f0=F0):
    """Q of the tank whose whole loss is gp, less the pair's net conductance gm0."""
    return 1 / (2 * math.pi * f0 * lp * (gp - gm0))


def gm0_for(q, lp, gp, f0=F0):
    return gp - 1 / (2 * math.pi * f0 * lp * q)


def pair_gm0(gm, gds):
    """Differential net conductance of a cross-coupled pair, from one device."""
    return (gm - gds) / 2


def c_pc(lp, cpar, f0=F0):
    """Fixed capacitor that brings the tank to f0, equation (6) of the reference."""
    return tank_capacitance(lp, f0) - cpar


def mim_side_um(capacitance):
    """Side of a square cap_mim_m3_1 plate at nominal, area and edge terms included."""
    return math.sqrt(capacitance / MIM_AREA_F) - MIM_EDGE_UM


def degeneration(gm, gm_eff):
    """Rs of one side for a target effective gm, gm_eff = gm / (1 + gm Rs)."""
    return (gm / gm_eff - 1) / gm


def res_high_po_length(resistance, width=RES_WIDTH):
    """Drawn length of a res_high_po bar, its contact head included."""
    head = RES_HEAD / (width + 0.1558)
    return (resistance - head) * width / RES_SHEET - 0.247


def unit_range(base_max, top_min, base_units=BASE_UNITS):
    """Units that a 4-bit DAC with base_units always on may have, and their geometric mean."""
    low, high = top_min / (base_units + 15), base_max / base_units
    if low > high:
        raise RuntimeError(f"no unit current reaches both ends: {low * 1e6:.3g} uA needed, {high * 1e6:.3g} uA allowed")
    return low, high, math.sqrt(low * high)


def on_grid(value, grid):
    return grid * round(value / grid)


def mim_capacitance(side):
    """A square cap_mim_m3_1 plate at nominal, the inverse of mim_side_um."""
    return MIM_AREA_F * (side + MIM_EDGE_UM) ** 2


def tank_from_f0(f0, lp):
    return 1 / ((2 * math.pi * f0) ** 2 * lp)


# ---------------------------------------------------------------- kit data

def header(corner):
    """Model includes of one corner, device and passive corners taken apart."""
    passives = {"typical": "nom"}.get(corner.passives, corner.passives)
    rescap = "res_typical__cap_typical" if corner.passives == "typical" else f"res_{passives}__cap_{passives}"
    lines = [f"* {corner.name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{corner.process}.spice",
             f".include {KIT}/continuous/parameters_res_{passives}.spice",
             f".include {KIT}/continuous/parameters_cap_{passives}.spice"]
    lines += [f".include {KIT}/continuous/models_{group}.spice"
              for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{corner.process}.spice",
              f".include {KIT}/corners/{corner.process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice",
              f".temp {corner.temp}", ".option num_threads=1"]
    return "\n".join(lines) + "\n"


def ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on the {name} deck:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {key: float(value) for key, value in values.items()}


@dataclass(frozen=True)
class Curve:
    """gm, gds and cgg of one pair device against its drain current."""
    current: np.ndarray
    gm:      np.ndarray
    gds:     np.ndarray
    cgg:     np.ndarray

    def at(self, current):
        return tuple(float(np.interp(current, self.current, values)) for values in (self.gm, self.gds, self.cgg))


def pair_curve(folder, corner, width, length=PAIR_LENGTH, fingers=PAIR_FINGERS):
    """One pair device with its gate and drain on the tank's DC level, swept in current."""
    device = "@m.xm.msky130_fd_pr__nfet_01v8"
    deck = header(corner) + f"""
v_d  d  0  {corner.vdd}
i_s  s  0  10u
e_g  g  0  d  0  1
xm   d  g  s  0  sky130_fd_pr__nfet_01v8  w={width}  l={length}  nf={fingers}
.control
save {device}[gm] {device}[gds] {device}[cgg]
dc i_s 2u 300u 2u
wrdata pair.dat {device}[gm] {device}[gds] {device}[cgg]
.endc
.end
"""
    ngspice(deck, folder, "pair")
    table = np.loadtxt(Path(folder) / "pair.dat")
    return Curve(table[:, 0], table[:, 1], table[:, 3], table[:, 5])


def admittance(source, name):
    """Control lines that print the conductance and capacitance that a differential source drives at f0."""
    return f""".control
ac lin 1 {F0} {F0}
let y = -i({source})
let g_{name} = real(y)
let c_{name} = imag(y) / (2 * pi * {F0})
echo "g_{name} = $&g_{name}"
echo "c_{name} = $&c_{name}"
.endc
.end
"""


def tank_loading(folder, corner, fcode):
    """Differential admittance that the filter's blocks put on the tank, with the pair's tail open."""
    cells = "".join(f".include {ROOT / 'cells' / name}.spice\n" for name in
                    ("qlc_bias", "qlc_gm", "qlc_cap_bank", "qlc_buffer"))
    pins = "\n".join(f"v_f{index}  f{index}  0  {corner.vdd * ((fcode >> index) & 1)}" for index in range(5))
    deck = header(corner) + cells + f"""
v_dd   vdd   0  {corner.vdd}
i_ref  vdd   iref  25u
r_src_p  inp  0  50
r_src_n  inn  0  50
v_tank_p  tankp  vdd  dc 0  ac  0.5
v_tank_n  tankn  vdd  dc 0  ac -0.5
xbias  iref  nbias  ncas  vcm  vdd  0  qlc_bias
xgm    inp  inn  tankp  tankn  vcm  nbias  ncas  0  qlc_gm
xbank  tankp  tankn  f0  f1  f2  f3  f4  vdd  0  qlc_cap_bank
{pins}
xbufp  tankp  outp  nbias  ncas  vdd  0  qlc_buffer
xbufn  tankn  outn  nbias  ncas  vdd  0  qlc_buffer
c_load_p  outp  0  200f
c_load_n  outn  0  200f
""" + admittance("v_tank_p", "blocks")
    return ngspice(deck, folder, f"loading_{corner.name}")


def pair_admittance(folder, corner, tail):
    """Differential conductance and capacitance of the qlc_negm cell at one tail current."""
    deck = header(corner) + f""".include {ROOT / 'cells' / 'qlc_negm.spice'}
v_dd  vdd  0  {corner.vdd}
v_p   tankp  vdd  dc 0  ac  0.5
v_n   tankn  vdd  dc 0  ac -0.5
i_tail  tail  0  {tail}
xnegm  tankp  tankn  tail  0  qlc_negm
""" + admittance("v_p", "pair")
    return ngspice(deck, folder, "pair_admittance")


def drawn_f0(folder, fcode, qcode):
    """f0 of the whole filter with the drawn core at typical, from its extraction."""
    cells = "".join(f".include {ROOT / 'cells' / name}.spice\n" for name in ("qlc_bias", "qlc_buffer"))
    deck = header(TYPICAL) + f""".param vdd = {TYPICAL.vdd}
.param fcode_rec = {fcode}
.param qcode_rec = {qcode}
.include {EXTRACTED}
{cells}.include {ROOT / 'benches' / 'fixture.spice'}
v_src_p  src_p  0  dc 0  ac  0.5
v_src_n  src_n  0  dc 0  ac -0.5
.control
ac lin 801 2.0g 2.8g
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata drawn.dat response
.endc
.end
"""
    ngspice(deck, folder, "drawn")
    return extract(*read_wrdata(Path(folder) / "drawn.dat")).f0_hz


def drawn_plate_side():
    text = (ROOT / "cells" / "qlc_core.spice").read_text()
    return float(re.search(r"^xc_pc_p\s.*\bw=([\d.]+)", text, re.MULTILINE)[1])


def input_gm(folder):
    device = "@m.xm.msky130_fd_pr__nfet_01v8"
    deck = header(TYPICAL) + f"""
v_d  d  0  1.0
i_s  s  0  {I_GM_SIDE}
e_g  g  0  d  0  1
xm   d  g  s  0  sky130_fd_pr__nfet_01v8  w=100  l=0.25  nf=20
.control
save {device}[gm]
op
let gm = {device}[gm]
echo "gm = $&gm"
.endc
.end
"""
    return ngspice(deck, folder, "input")["gm"]


# ---------------------------------------------------------------- tank at a corner

@dataclass(frozen=True)
class Tank:
    inductor: Parallel
    g_blocks: float
    c_blocks: float

    @property
    def gp(self):
        return 1 / self.inductor.rp + self.g_blocks

    def q(self, curve, tail):
        gm, gds, _ = curve.at(tail / 2)
        return q_enhanced(self.inductor.lp, self.gp, pair_gm0(gm, gds))

    def tail_for(self, curve, q):
        """Tail current that gives q; Q rises with the tail until the tank is unstable."""
        low, high = curve.current[0] * 2, curve.current[-1] * 2
        for _ in range(40):
            middle = 0.5 * (low + high)
            if 0 < self.q(curve, middle) < q:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def tank(folder, corner, fcode):
    loading = tank_loading(folder, corner, fcode)
    return Tank(inductor_parallel(corner.temp), loading["g_blocks"], loading["c_blocks"])


# ---------------------------------------------------------------- sizing

def pair_width(folder, typical):
    """Width whose gm/Id at the typical code's tail current is GM_ID_TARGET."""
    def gm_over_id(width):
        curve = pair_curve(folder, TYPICAL, width)
        tail = typical.tail_for(curve, Q_TRIM)
        return curve.at(tail / 2)[0] / (tail / 2)

    low, high = 4.0, 40.0
    for _ in range(12):
        middle = 0.5 * (low + high)
        if gm_over_id(middle) < GM_ID_TARGET:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def size(folder):
    report = []
    inductor = inductor_parallel()
    c_tank = tank_capacitance(inductor.lp)
    report += [("Lp", inductor.lp * 1e9, "nH"), ("Rp", inductor.rp, "ohm"), ("Cp", inductor.cp * 1e15, "fF"),
               ("Q0 of the inductor", inductor.q0, ""), ("tank C", c_tank * 1e12, "pF")]

    # input pair
    gm = input_gm(folder)
    rs = max(degeneration(gm, GM_EFF / F0_GM_RATIO), GM_RS_MIN / gm)
    report += [("gm of one input device", gm * 1e3, "mS"), ("Rs for gm_eff at DC", degeneration(gm, GM_EFF), "ohm"),
               ("Rs for gm_eff at f0, floored at gm Rs = 1.3", rs, "ohm"), ("gm Rs", gm * rs, ""),
               (f"degeneration bar length, 2 Rs, w = {RES_WIDTH}", res_high_po_length(2 * rs), "um")]

    # tank loss at typical and at the two ends
    typical = tank(folder, TYPICAL, BANK_CENTRE)
    cold = tank(folder, COLD_END, trim.recorded(COLD_END.corner_id)["fcode"])
    hot = tank(folder, HOT_END, trim.recorded(HOT_END.corner_id)["fcode"])
    report += [("G of the inductor", 1e3 / inductor.rp, "mS"),
               ("G of gm stage, bank and buffers", typical.g_blocks * 1e3, "mS"),
               ("Gp of the whole tank", typical.gp * 1e3, "mS"),
               ("effective Q0", 1 / (W0 * inductor.lp * typical.gp), ""),
               ("Gm0 needed at Q = 30", gm0_for(Q_TARGET, inductor.lp, typical.gp) * 1e3, "mS"),
               ("Gm0 needed at Q = 31.6", gm0_for(Q_TRIM, inductor.lp, typical.gp) * 1e3, "mS"),
               (f"Gp at the cold end, {COLD_END.name}", cold.gp * 1e3, "mS"),
               (f"Gp at the hot end, {HOT_END.name}", hot.gp * 1e3, "mS")]

    # cross-coupled pair
    width = pair_width(folder, typical)
    drawn = PAIR_FINGERS * on_grid(width / PAIR_FINGERS, FINGER_GRID)
    curve = pair_curve(folder, TYPICAL, drawn)
    tail_typical = typical.tail_for(curve, Q_TRIM)
    report += [(f"pair width for gm/Id = {GM_ID_TARGET}", width, "um"), ("pair width drawn, each device", drawn, "um"),
               ("pair fingers", PAIR_FINGERS, ""), ("tail current at Q = 31.6", tail_typical * 1e6, "uA")]

    # tail DAC
    base_max = cold.tail_for(pair_curve(folder, COLD_END, drawn), Q_CODE0_MAX)
    top_min = hot.tail_for(pair_curve(folder, HOT_END, drawn), Q_CODE15_MIN)
    low, high, unit = unit_range(base_max, top_min)
    sink = on_grid(unit * SINK_UM_PER_A, SINK_GRID)
    unit_drawn = sink / SINK_UM_PER_A
    report += [("tail at Q = 26, cold end", base_max * 1e6, "uA"), ("tail at Q = 38, hot end", top_min * 1e6, "uA"),
               ("DAC unit, lowest", low * 1e6, "uA"), ("DAC unit, highest", high * 1e6, "uA"),
               ("DAC base units", BASE_UNITS, ""), ("DAC unit current", unit_drawn * 1e6, "uA"),
               ("DAC unit sink W at L = 1", sink, "um"),
               ("DAC unit cascode W at L = 0.5", unit_drawn * CASCODE_UM_PER_A, "um"),
               ("DAC span", (BASE_UNITS + 15) * unit_drawn * 1e3, "mA")]

    # fixed capacitor
    # The floating Cgd sits across the whole tank swing, so the pair's
    # capacitance is read from an AC run, not from cgg.
    pair = pair_admittance(folder, TYPICAL, tail_typical)
    report += [("pair conductance at that tail, AC", pair["g_pair"] * 1e3, "mS"),
               ("-Gm0 of the pair at that tail, (gm - gds)/2", -pair_gm0(*curve.at(tail_typical / 2)[:2]) * 1e3, "mS"),
               ("pair capacitance, differential", pair["c_pair"] * 1e15, "fF")]
    cpar = inductor.cp + typical.c_blocks + pair["c_pair"]
    report += [(f"Cpar at bank code {BANK_CENTRE}, schematic", cpar * 1e15, "fF"),
               ("C_PC, schematic", c_pc(inductor.lp, cpar) * 1e15, "fF")]

    # The drawn core adds its wiring to Cpar, so C_PC is set again from the f0 of
    # the filter with the extracted core, at the same bank code and the typical tail.
    if not EXTRACTED.exists():
        raise RuntimeError(f"{EXTRACTED} is missing: run make layout and signoff extract first")
    side = drawn_plate_side()
    qcode = round(tail_typical / unit_drawn) - BASE_UNITS
    f0 = drawn_f0(folder, BANK_CENTRE, qcode)
    cpar = tank_from_f0(f0, inductor.lp) - 2 * mim_capacitance(side)
    fixed = c_pc(inductor.lp, cpar)
    report += [(f"f0 of the drawn core at bank code {BANK_CENTRE}, tail code {qcode}", f0 / 1e9, "GHz"),
               ("C_PC plate side drawn", side, "um"),
               (f"Cpar at bank code {BANK_CENTRE}, drawn core", cpar * 1e15, "fF"), ("C_PC", fixed * 1e15, "fF"),
               ("C_PC plate side, two plates", mim_side_um(fixed / 2), "um")]
    return report


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.sizing")
    parser.add_argument("--output", default=str(ROOT / "cells" / "qlc_sizing.txt"))
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        report = size(folder)
    lines = ["# qlc_sizing.txt      sizing script output",
             "# Generated by qlc/sizing.py (make sizing) from the kit's models. Do not edit.", ""]
    lines += [f"{name:<46} {value:>10.4g}  {unit}" for name, value, unit in report]
    Path(args.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
