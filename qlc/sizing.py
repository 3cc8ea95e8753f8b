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

ROOT = Path(__file__).resolve().parent.parent
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# ---------------------------------------------------------------- targets
F0          = 2.442e9
W0          = 2 * math.pi * F0
Q_TARGET    = 30.0
Q_TRIM      = 31.6
TNOM        = 27.0

# ---------------------------------------------------------------- inductor
# Differential pi-model: two 2.5 nH halves with 2.39 ohm each, and 50 fF in
# series with 200 ohm from each end to ground. The centre tap is a virtual
# ground for the differential mode, so its own network drops out.
L_SERIES    = 5.0e-9
R_SERIES    = 4.78
TC1         = 3e-3
C_SUB       = 25e-15
R_SUB       = 400.0

# ---------------------------------------------------------------- MIM
MIM_AREA_F  = 2.0e-15       # F per um2, nominal
MIM_EDGE_UM = 0.15          # added to each side, nominal

# ---------------------------------------------------------------- budgets
I_GM_SIDE   = 0.6e-3
GM_EFF      = 3.5e-3
GM_RS_MIN   = 1.3
F0_GM_RATIO = 0.82          # gm_eff at f0 over its DC value, from the first transistor run
RES_SHEET   = 325.0         # res_high_po body, ohm per square at nominal
RES_HEAD    = 345.8         # res_high_po contact head, ohm um
RES_WIDTH   = 5.0
I_BASE      = 80e-6
I_UNIT      = 48e-6
I_TAIL_TYP  = I_BASE + 4 * I_UNIT    # recorded tail code at typical
SINK_UM_PER_A = 8.0 / 25e-6          # sink unit of the bias mirror, W = 8 um at L = 1 um
CASCODE_UM_PER_A = 4.0 / 25e-6       # cascode unit, W = 4 um at L = 0.5 um
BANK_CENTRE = 14            # centres the recorded corner codes, 5 at ss and 26 at ff_cold


@dataclass(frozen=True)
class Parallel:
    lp: float
    rp: float
    cp: float
    q0: float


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
    """Drawn length of a res_high_po bar, its two heads included."""
    head = RES_HEAD / (width + 0.1558)
    return (resistance - head) * width / RES_SHEET - 0.247


# ---------------------------------------------------------------- kit data

def ngspice(deck, folder):
    path = Path(folder) / "sizing.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0 or not values:
        raise RuntimeError(f"ngspice failed on the sizing deck:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {name: float(value) for name, value in values.items()}


def device_point(folder, width, length, nf, current, vds):
    """gm and gds of one nfet_01v8 carrying current at vds, from the kit's model at typical."""
    device = "@m.xm.msky130_fd_pr__nfet_01v8"
    deck = f"""* device point
.lib {KIT} tt
.option num_threads=1
v_d  d  0  {vds}
i_s  s  0  {current}
e_g  g  0  d  0  1
xm   d  g  s  0  sky130_fd_pr__nfet_01v8  w={width}  l={length}  nf={nf}
.control
save {device}[gm] {device}[gds] {device}[cgg]
op
let gm = {device}[gm]
let gds = {device}[gds]
let cgg = {device}[cgg]
let vgs = v(g) - v(s)
echo "gm = $&gm"
echo "gds = $&gds"
echo "cgg = $&cgg"
echo "vgs = $&vgs"
.endc
.end
"""
    return ngspice(deck, folder)


def tank_loading(folder, fcode):
    """Differential admittance that the filter's blocks put on the tank, with the pair's tail open."""
    cells = "".join(f".include {ROOT / 'cells' / name}.spice\n" for name in
                    ("qlc_bias", "qlc_gm", "qlc_cap_bank", "qlc_buffer"))
    deck = f"""* tank loading
.lib {KIT} tt
.option num_threads=1
{cells}
v_dd   vdd   0  1.8
i_ref  vdd   iref  25u
r_src_p  inp  0  50
r_src_n  inn  0  50
v_tank_p  tankp  vdd  dc 0  ac  0.5
v_tank_n  tankn  vdd  dc 0  ac -0.5
xbias  iref  nbias  ncas  vcm  vdd  0  qlc_bias
xgm    inp  inn  tankp  tankn  vcm  nbias  ncas  0  qlc_gm
xbank  tankp  tankn  {' '.join(f'f{index}' for index in range(5))}  vdd  0  qlc_cap_bank
{chr(10).join(f'v_f{index}  f{index}  0  {1.8 * ((fcode >> index) & 1)}' for index in range(5))}
xbufp  tankp  outp  nbias  ncas  vdd  0  qlc_buffer
xbufn  tankn  outn  nbias  ncas  vdd  0  qlc_buffer
c_load_p  outp  0  200f
c_load_n  outn  0  200f
.control
ac lin 1 {F0} {F0}
let y = -i(v_tank_p)
let g_blocks = real(y)
let c_blocks = imag(y) / (2 * pi * {F0})
echo "g_blocks = $&g_blocks"
echo "c_blocks = $&c_blocks"
.endc
.end
"""
    return ngspice(deck, folder)


# ---------------------------------------------------------------- sizing

def size(folder):
    report = []
    inductor = inductor_parallel()
    c_tank = tank_capacitance(inductor.lp)
    report += [("Lp", inductor.lp * 1e9, "nH"), ("Rp", inductor.rp, "ohm"), ("Cp", inductor.cp * 1e15, "fF"),
               ("Q0 of the inductor", inductor.q0, ""), ("tank C", c_tank * 1e12, "pF")]

    # input pair
    gm_point = device_point(folder, 100, 0.25, 20, I_GM_SIDE, 1.0)
    gm = gm_point["gm"]
    rs = max(degeneration(gm, GM_EFF / F0_GM_RATIO), GM_RS_MIN / gm)
    report += [("gm of one input device", gm * 1e3, "mS"), ("Rs for gm_eff at DC", degeneration(gm, GM_EFF), "ohm"),
               ("Rs for gm_eff at f0, floored at gm Rs = 1.3", rs, "ohm"), ("gm Rs", gm * rs, ""),
               ("degeneration bar length, 2 Rs, w = 5", res_high_po_length(2 * rs), "um")]

    # tank loss, every block but the pair
    loading = tank_loading(folder, BANK_CENTRE)
    g_blocks = loading["g_blocks"]
    gp = 1 / inductor.rp + g_blocks
    report += [("G of the inductor", 1e3 / inductor.rp, "mS"), ("G of gm stage, bank and buffers", g_blocks * 1e3, "mS"),
               ("Gp of the whole tank", gp * 1e3, "mS"), ("effective Q0", 1 / (W0 * inductor.lp * gp), "")]

    # cross-coupled pair
    gm0_needed = gm0_for(Q_TRIM, inductor.lp, gp)
    pair = device_point(folder, 5, 0.25, 2, I_TAIL_TYP / 2, 1.0)
    gm0 = pair_gm0(pair["gm"], pair["gds"])
    report += [("Gm0 needed at Q = 30", gm0_for(Q_TARGET, inductor.lp, gp) * 1e3, "mS"),
               ("Gm0 needed at Q = 31.6", gm0_needed * 1e3, "mS"), ("Gm0 of the pair at the typical code", gm0 * 1e3, "mS"),
               ("Q at the typical code", q_enhanced(inductor.lp, gp, gm0), "")]

    # tail DAC
    report += [("DAC base sink W at L = 1", I_BASE * SINK_UM_PER_A, "um"), ("DAC unit sink W at L = 1", I_UNIT * SINK_UM_PER_A, "um"),
               ("DAC unit cascode W at L = 0.5", I_UNIT * CASCODE_UM_PER_A, "um"),
               ("DAC span", (I_BASE + 15 * I_UNIT) * 1e3, "mA")]

    # fixed capacitor
    c_pair = pair["cgg"] / 2
    cpar = inductor.cp + loading["c_blocks"] + c_pair
    fixed = c_pc(inductor.lp, cpar)
    report += [(f"Cpar at bank code {BANK_CENTRE}", cpar * 1e15, "fF"), ("C_PC", fixed * 1e15, "fF"),
               ("C_PC plate side, two plates", mim_side_um(fixed / 2), "um")]
    return report


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.sizing")
    parser.add_argument("--output", default=str(ROOT / "cells" / "qlc_sizing.txt"))
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        report = size(folder)
    lines = ["# qlc_sizing.txt      sizing script output at typical",
             "# Generated by qlc/sizing.py (make sizing) from the kit's models. Do not edit.", ""]
    lines += [f"{name:<46} {value:>10.4g}  {unit}" for name, value, unit in report]
    Path(args.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
