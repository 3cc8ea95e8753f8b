# ------------------------------------------------------------------------------
# detect.py      noise budget of the calibration's growth detection
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from qlc.calibrate import CalibrationError, Setting, batch, corner_context, recorded_corner
from qlc.trim import ROOT
from qlc.wrdata import DataError, read_table
from qlc.runs import record_cpu

BELOW        = 2                  # half units under the detected setting
CHAIN_BAND   = (10e6, 8e9)        # every band that the divider chain passes
CHAIN_POINTS = 2000
TANK_BAND    = (2.1e9, 2.9e9)     # fine band about the tank's resonance
TANK_POINTS  = 4001
CLOCK        = "xdut.xdivider.ckp, xdut.xdivider.ckn"
TANK         = "xdut.tankp, xdut.tankn"


@dataclass
class Budget:
    """One setting's noise at the decision point and its decision amplitude."""
    offset_v:     float   # latch clock offset at the operating point
    gain:         float   # tank to latch clock at the tank's resonance
    f0_hz:        float
    clock_rms_v:  float   # at the latch clock, over the chain's whole passband
    tank_rms_v:   float   # on the tank, about its resonance

    @property
    def decision_v(self):
        return self.offset_v / self.gain

    @property
    def ratio(self):
        return self.offset_v / self.clock_rms_v


# ---------------------------------------------------------------- integrals

def band_rms(frequency, density, low, high):
    """RMS of a noise density (V/rtHz) from low to high, trapezoids on the sweep's points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise CalibrationError("a noise sweep needs at least three rising frequencies")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise CalibrationError(f"the noise sweep does not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def joined_rms(coarse, fine):
    """RMS over the coarse sweep with the fine sweep's span taken from the fine sweep.

    A tank near its threshold is a few megahertz wide, which the coarse points
    cannot resolve, so its band comes from the fine sweep alone.
    """
    low, high = fine[0][0], fine[0][-1]
    outside = band_rms(*coarse, coarse[0][0], coarse[0][-1]) ** 2 - band_rms(*coarse, low, high) ** 2
    return float(np.sqrt(max(outside, 0.0) + band_rms(*fine, low, high) ** 2))


def resonance_gain(frequency, tank, clock):
    """Frequency of the tank's largest response, and the gain from tank to clock there."""
    tank, clock = np.abs(np.asarray(tank)), np.abs(np.asarray(clock))
    peak = int(np.argmax(tank))
    if peak in (0, tank.size - 1):
        raise CalibrationError("the tank's resonance lies at an end of the sweep")
    return float(frequency[peak]), float(clock[peak] / tank[peak])


# ---------------------------------------------------------------- deck

def noise_deck(folder, fcode, setting):
    """Operating point, AC gain and noise of the filter in calibration mode with the divider on."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    name = f"noise_s{setting.half_units}"
    pins = "\n".join(f".param {key} = {value}" for key, value in setting.pins().items())
    chain = f"lin {CHAIN_POINTS} {CHAIN_BAND[0]:.6g} {CHAIN_BAND[1]:.6g}"
    tank = f"lin {TANK_POINTS} {TANK_BAND[0]:.6g} {TANK_BAND[1]:.6g}"
    text = (f"* {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
            f".include {header}\n.include {netlist}\n"
            f".param fcode_rec = {fcode}\n.param qcode_rec = 0\n.param qcode_high_rec = 0\n"
            f".include {ROOT / 'benches' / 'fixture.spice'}\n{pins}\n"
            ".param div_run = 1\n.param cal_run = 1\n"
            "v_src_p  src_p  0  dc 0  ac 0.5\nv_src_n  src_n  0  dc 0  ac -0.5\n"
            ".control\noption num_threads=1\n"
            "op\n"
            "let offset = v(xdut.xdivider.ckp) - v(xdut.xdivider.ckn)\n"
            "let latch = v(xdut.xdivider.mp) - v(xdut.xdivider.mn)\n"
            "echo \"offset_v = $&offset\"\necho \"latch_v = $&latch\"\n"
            f"ac {tank}\n"
            f"let tank = v({TANK.replace(', ', ') - v(')})\n"
            f"let clock = v({CLOCK.replace(', ', ') - v(')})\n"
            f"wrdata {name}_ac.dat tank clock\n"
            "destroy all\n"
            f"noise v({CLOCK}) v_src_p {chain}\nsetplot noise1\n"
            f"wrdata {name}_clock_wide.dat onoise_spectrum\ndestroy all\n"
            f"noise v({CLOCK}) v_src_p {tank}\nsetplot noise1\n"
            f"wrdata {name}_clock_fine.dat onoise_spectrum\ndestroy all\n"
            f"noise v({TANK}) v_src_p {tank}\nsetplot noise1\n"
            f"wrdata {name}_tank_fine.dat onoise_spectrum\n"
            ".endc\n.end\n")
    batch(folder, name, text)
    log = (folder / f"{name}.log").read_text()
    try:
        offset = float(log.split("offset_v = ")[1].split()[0])
        ac = read_table(folder / f"{name}_ac.dat", 6)
        wide = read_table(folder / f"{name}_clock_wide.dat", 2)
        fine = read_table(folder / f"{name}_clock_fine.dat", 2)
        tank_noise = read_table(folder / f"{name}_tank_fine.dat", 2)
    except (IndexError, ValueError, DataError) as error:
        raise CalibrationError(f"{name}: unreadable results ({error})") from None
    f0, gain = resonance_gain(ac[:, 0], ac[:, 1] + 1j * ac[:, 2], ac[:, 4] + 1j * ac[:, 5])
    clock_rms = joined_rms((wide[:, 0], wide[:, 1]), (fine[:, 0], fine[:, 1]))
    tank_rms = band_rms(tank_noise[:, 0], tank_noise[:, 1], *TANK_BAND)
    return Budget(abs(offset), gain, f0, clock_rms, tank_rms)


# ---------------------------------------------------------------- bench

def noise():
    """The decision amplitude and the noise ratio at the quiet setting and below the detected one."""
    folder, corner, _ = corner_context()
    record = recorded_corner(corner)
    budgets = {"quiet": noise_deck(folder, record["fcode"], Setting(0)),
               "below": noise_deck(folder, record["fcode"], Setting(record["detected"] - BELOW))}
    for label, budget in budgets.items():
        print(f"offset_{label}_v = {budget.offset_v:.5g}")
        print(f"gain_{label} = {budget.gain:.5g}")
        print(f"f0_{label}_ghz = {budget.f0_hz / 1e9:.5g}")
        print(f"decision_{label}_mv = {1e3 * budget.decision_v:.5g}")
        print(f"clock_rms_{label}_mv = {1e3 * budget.clock_rms_v:.5g}")
        print(f"tank_rms_{label}_mv = {1e3 * budget.tank_rms_v:.5g}")
        print(f"ratio_{label} = {budget.ratio:.5g}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.detect")
    parser.add_argument("action", choices=["noise"])
    args = parser.parse_args(argv)
    return {"noise": noise}[args.action]()


if __name__ == "__main__":
    record_cpu()
    try:
        sys.exit(main(sys.argv[1:]))
    except (CalibrationError, DataError, KeyError, OSError) as error:
        print(f"detect: {error}", file=sys.stderr)
        sys.exit(1)
