# ------------------------------------------------------------------------------
# seeded.py      growth detection on the divider with seeded noise
# ------------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from qlc.calibrate import (CalibrationError, NOISE_HOLD, Setting, Tank, batch, corner_context, hold_sigma,
                           late_window, recorded_corner, rising_edges)
from qlc.detect import BELOW, CHAIN_BAND, band_rms
from qlc.qextract import ExtractionError
from qlc.runs import RunError, processes, record_cpu
from qlc.trim import TrimError
from qlc.wrdata import DataError, read_table

# ---------------------------------------------------------------- bench constants
SEEDS          = {"quiet_1": 1103, "quiet_2": 2207, "quiet_3": 3301, "below": 4409, "detected": 5503}
INDUCTANCE     = 5e-9         # qlc_inductor, differential
KICK_LARGEST   = 25e-3        # kick rows, differential peak
KICK_SMALLEST  = 12e-3
SETTLE         = 2            # correlation times ahead of the window, 99% of the rms
SETTLE_MIN     = 10e-9        # the divider's 50 MHz couplings
START          = 1e-9         # kick, in bench time
PULSE          = 10e-12       # kick current, rise and fall
TANK_BAND      = (2.1e9, 2.9e9)
TANK_POINTS    = 2001
CHAIN_POINTS   = 2000
WIDE_BAND      = "801 1.9g 3.0g"
NEAR_BANDS     = ((0.90, 1.06), (0.975, 1.005))
CLOCK          = ("xdut.ckp", "xdut.ckn")
WORKERS        = 2

# Every trrandom sample is a breakpoint, after which ngspice takes a
# backward-Euler step that damps the tank like a conductance, in proportion to
# the step squared over the sample step. At 80 ps samples it moves a growing
# tank's 1/Q by about 5e-5 at 5 ps steps and 1.3e-4 at 8 ps, the detection's own
# step. Against 5 ps, 8 ps changed no edge count at tt and ss_low_hot (design
# notes, CI time).
HOLD           = NOISE_HOLD
MAX_STEP       = "8p"

# The followers' input conductance is negative far above f0, so with the
# centre tap straight on vdd the tank's common mode rings near 18 GHz with
# volts of swing. The tap's resistor damps it and carries no differential current.
TAP_RESISTANCE = 200.0


# ---------------------------------------------------------------- sizing

def tank_fraction(f0, q, low, high, points=200001):
    """Share of a parallel tank's noise power that falls between low and high."""
    frequency = np.linspace(low, high, points)
    shape = 1.0 / (1.0 + q * q * (frequency / f0 - f0 / frequency) ** 2)
    return float(np.trapezoid(shape, frequency) / (np.pi * f0 / (2 * abs(q))))


def tank_capacitance(f0):
    return 1.0 / ((2 * np.pi * f0) ** 2 * INDUCTANCE)


def current_density(rms_v, f0, q, band=None):
    """One-sided density (A²/Hz) of the white current that gives a tank rms_v.

    The variance over all frequencies is S / (4 C G). Where rms_v was read over
    a band, the share of the tank's noise inside that band is divided out.
    """
    if q <= 0:
        raise CalibrationError(f"a tank of Q {q:.4g} has no steady noise to size a current from")
    capacitance = tank_capacitance(f0)
    conductance = 2 * np.pi * f0 * capacitance / q
    fraction = tank_fraction(f0, q, *band) if band else 1.0
    return 4 * capacitance * conductance * rms_v ** 2 / fraction


def white_input_density(frequency, gain, clock_rms_v, step=HOLD):
    """White density at the divider's input that gives clock_rms_v at the latch clock through gain."""
    frequency, gain = np.asarray(frequency, float), np.abs(np.asarray(gain))
    held = np.trapezoid(gain ** 2 * np.sinc(frequency * step) ** 2, frequency)
    if not held > 0:
        raise CalibrationError("the divider has no gain to its latch clock")
    return clock_rms_v ** 2 / held


@dataclass
class BenchTank:
    """Parallel L, C and G across the tank nodes, sized so that the buffers' load completes it."""
    f0_hz:       float
    q:           float
    capacitance: float     # bench element, without the buffers' load
    conductance: float

    @property
    def total_capacitance(self):
        return tank_capacitance(self.f0_hz)

    @property
    def correlation_time(self):
        return 2 * abs(self.q) / (2 * np.pi * self.f0_hz)


def bench_tank(f0, q, load):
    """The bench's own C and G for a tank of f0 and Q, given the load's differential admittance at f0."""
    omega = 2 * np.pi * f0
    capacitance = tank_capacitance(f0)
    bench = BenchTank(f0, q, capacitance - load.imag / omega, omega * capacitance / q - load.real)
    if bench.capacitance <= 0:
        raise CalibrationError(f"the buffers' load exceeds the tank's {1e12 * capacitance:.3g} pF")
    return bench


# ---------------------------------------------------------------- edges

@dataclass
class Window:
    edges:       int
    tank_rms_v:  float
    tank_peak_v: float
    clock_rms_v: float     # about its mean, the clock offset
    common_v:    float     # the tank's common mode, peak about its mean


def rms(time, values):
    return float(np.sqrt(np.trapezoid(values ** 2, time) / (time[-1] - time[0])))


def read_window(path, span, level):
    """Rising divided edges inside span, and the swings of the tank and the latch clock there.

    The table is the run's wrdata of div_clk, the tank, the latch clock and
    the tank's common mode.
    """
    try:
        table = read_table(path, 8)
    except DataError as error:
        raise CalibrationError(str(error)) from None
    time, tank, clock, common = table[:, 0], table[:, 3], table[:, 5], table[:, 7]
    edges = rising_edges(time, table[:, 1], span, level)
    inside = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < 3:
        raise CalibrationError(f"{path}: fewer than three points in the late window")
    time, tank, clock, common = time[inside], tank[inside], clock[inside], common[inside]
    return Window(edges, rms(time, tank), float(np.max(np.abs(tank))), rms(time, clock - np.mean(clock)),
                  float(np.max(np.abs(common - np.mean(common)))))


# ---------------------------------------------------------------- filter runs

def resonance(tank, fcode, setting, centre=None):
    bands = [WIDE_BAND] + [f"801 {low * centre:.6g} {high * centre:.6g}" for low, high in NEAR_BANDS if centre]
    for band in bands:
        try:
            return tank.sweep(fcode, setting, band)
        except ExtractionError:
            continue
    raise CalibrationError(f"no resonance read at setting {setting.half_units}")


def tank_noise(tank, fcode, setting):
    """RMS of the tank's differential noise over TANK_BAND."""
    name = f"tank_noise_s{setting.half_units}.dat"
    pins = [f"alterparam {key} = {value}" for key, value in setting.pins().items()]
    band = f"lin {TANK_POINTS} {TANK_BAND[0]:.6g} {TANK_BAND[1]:.6g}"
    tank.spice.command(f"alterparam fcode_run = {fcode}", *pins, "reset",
                       f"noise v(xdut.tankp, xdut.tankn) v_src_p {band}",
                       "setplot noise1", f"wrdata {name} onoise_spectrum", "destroy all")
    try:
        table = read_table(tank.folder / name, 2)
    except DataError as error:
        raise CalibrationError(str(error)) from None
    return band_rms(table[:, 0], table[:, 1], *TANK_BAND)


def filter_figures(folder, fcode, settings):
    """f0 and Q at every setting, and the tank's noise where it rings down, in calibration mode."""
    tank = Tank(folder, "seeded_filter")
    try:
        tank.spice.command("alterparam div_run = 1", "alterparam cal_run = 1")
        quiet = resonance(tank, fcode, settings["quiet"])
        found = {}
        for label, setting in settings.items():
            result = quiet if label == "quiet" else resonance(tank, fcode, setting, quiet.f0_hz)
            noise = tank_noise(tank, fcode, setting) if label != "detected" else None
            found[label] = (result.f0_hz, result.q, noise)
    finally:
        tank.close()
    return found


# ---------------------------------------------------------------- bench circuit

def circuit(name):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return (f"* {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
            f".include {header}\n.include {netlist}\n\n"
            "* supply and bias\n"
            "v_vdd  vdd   0     {vdd}\n"
            "i_ref  vdd   iref  25u\n"
            "xbias  iref  nbias  ncas  vcm  vdd  0  qlc_bias\n\n"
            "* buffers and mixer loads\n"
            "xbufp    tankp  outp  nbias  ncas  vdd  0  qlc_buffer\n"
            "xbufn    tankn  outn  nbias  ncas  vdd  0  qlc_buffer\n"
            "c_mix_p  outp   0     200f\n"
            "c_mix_n  outn   0     200f\n\n"
            "* divider, with the input noise in antiphase on its two inputs\n"
            "e_input_p  inp     outp  input  0   0.5\n"
            "e_input_n  inn     outn  input  0  -0.5\n"
            "v_enable   enable  0     {vdd}\n"
            "xdut       inp  inn  div_clk  enable  clear  nbias  vdd  0  qlc_divider\n"
            "c_load     div_clk  0  20f\n\n")


@dataclass
class DividerFigures:
    frequency:    np.ndarray     # over TANK_BAND
    load:         np.ndarray     # differential admittance of the buffers at the tank nodes
    density:      float          # white, at the divider's input, V²/Hz
    band_density: float          # input-referred over TANK_BAND, V/rtHz
    clock_rms_v:  float
    offset_v:     float

    def load_at(self, f0):
        return complex(np.interp(f0, self.frequency, self.load.real), np.interp(f0, self.frequency, self.load.imag))


def divider_figures(folder):
    """Load of the buffers on the tank, and the buffers' and divider's own noise, with the tank nodes held."""
    clock = f"v({CLOCK[0]}) - v({CLOCK[1]})"
    name = "seeded_divider"
    text = (circuit(name) +
            "* tank nodes held at the supply\n"
            ".param tank_ac = 1  input_ac = 0\n"
            "v_tank_p  tankp  0  dc {vdd}  ac {0.5 * tank_ac}\n"
            "v_tank_n  tankn  0  dc {vdd}  ac {-0.5 * tank_ac}\n"
            "v_input   input  0  dc 0      ac {input_ac}\n"
            "v_clear   clear  0  0\n\n"
            ".control\noption num_threads=1\n"
            "op\n"
            f"let offset = {clock}\n"
            "echo \"offset_v = $&offset\"\n"
            f"ac lin {TANK_POINTS} {TANK_BAND[0]:.6g} {TANK_BAND[1]:.6g}\n"
            "let load = (i(v_tank_n) - i(v_tank_p)) / 2\n"
            f"wrdata {name}_load.dat load\n"
            "destroy all\n"
            "alterparam tank_ac = 0\nalterparam input_ac = 1\nreset\n"
            f"ac lin {CHAIN_POINTS} {CHAIN_BAND[0]:.6g} {CHAIN_BAND[1]:.6g}\n"
            f"let clock = {clock}\n"
            f"wrdata {name}_gain.dat clock\n"
            "destroy all\n"
            f"noise v({CLOCK[0]}, {CLOCK[1]}) v_input lin {CHAIN_POINTS} {CHAIN_BAND[0]:.6g} {CHAIN_BAND[1]:.6g}\n"
            "setplot noise1\n"
            f"wrdata {name}_noise.dat onoise_spectrum inoise_spectrum\n"
            ".endc\n.end\n")
    batch(folder, name, text)
    try:
        offset = float((folder / f"{name}.log").read_text().split("offset_v = ")[1].split()[0])
        load = read_table(folder / f"{name}_load.dat", 3)
        gain = read_table(folder / f"{name}_gain.dat", 3)
        noise = read_table(folder / f"{name}_noise.dat", 4)
    except (IndexError, ValueError, DataError) as error:
        raise CalibrationError(f"{name}: unreadable results ({error})") from None
    clock_rms = band_rms(noise[:, 0], noise[:, 1], *CHAIN_BAND)
    width = TANK_BAND[1] - TANK_BAND[0]
    return DividerFigures(load[:, 0], load[:, 1] + 1j * load[:, 2],
                          white_input_density(gain[:, 0], gain[:, 1] + 1j * gain[:, 2], clock_rms),
                          band_rms(noise[:, 0], noise[:, 3], *TANK_BAND) / np.sqrt(width), clock_rms, offset)


# ---------------------------------------------------------------- transients

def off_grid(time):
    """A time between two noise samples, so that no edge of the bench meets a sample's step."""
    return (np.floor(time / HOLD) + 0.37) * HOLD


@dataclass
class Run:
    name:         str
    tank:         BenchTank
    tank_sigma:   float
    input_sigma:  float
    amplitude:    float          # tank's differential peak after the kick
    settle:       float          # from the kick to the clear's release
    seed:         int

    @property
    def kick_at(self):
        return off_grid(START)

    @property
    def window(self):
        start, end = late_window()
        opened = off_grid(self.kick_at + self.settle)
        return opened, opened + end - start


def transient(folder, run, vdd):
    """The late window of one seeded run."""
    tank = run.tank
    edge, peak = run.kick_at, tank.total_capacitance * run.amplitude / PULSE
    kick = f"pwl(0 0  {edge:.6g} 0  {edge + PULSE:.6g} {peak:.6g}  {edge + 2 * PULSE:.6g} 0)"
    opened, closed = run.window
    text = (circuit(run.name) +
            "* bench tank, noise and kick\n"
            f"l_p      tankp       tap   {INDUCTANCE / 2:.6g}\n"
            f"l_n      tankn       tap   {INDUCTANCE / 2:.6g}\n"
            f"r_tap    tap         vdd   {TAP_RESISTANCE:.6g}\n"
            f"c_tank   tankp       tankn  {tank.capacitance:.6g}\n"
            f"g_loss   tankp       tankn  tankp  tankn  {tank.conductance:.6g}\n"
            f"v_noise  tank_noise  0     trrandom(2 {HOLD:.6g} 0 {run.tank_sigma:.6g} 0)\n"
            "g_noise  tankn       tankp  tank_noise  0  1\n"
            f"v_kick   kick        0     {kick}\n"
            "g_kick   tankn       tankp  kick  0  1\n"
            f"v_input  input       0     trrandom(2 {HOLD:.6g} 0 {run.input_sigma:.6g} 0)\n"
            f"v_clear  clear       0     pwl(0 {vdd}  {opened:.6g} {vdd}  {opened + 50e-12:.6g} 0)\n\n"
            "* A current source's trrandom stays near zero beside a voltage source's\n"
            "* trrandom in ngspice 45, so both noises come from voltage sources.\n"
            ".options method=trap\n"
            ".control\noption num_threads=1\n"
            f"save tankp tankn div_clk {CLOCK[0]} {CLOCK[1]}\n"
            f"setseed {run.seed}\n"
            f"tran {MAX_STEP} {closed + 0.2e-9:.6g} 0 {MAX_STEP}\n"
            "let tank = v(tankp) - v(tankn)\n"
            f"let clock = v({CLOCK[0]}) - v({CLOCK[1]})\n"
            "let common = (v(tankp) + v(tankn)) / 2\n"
            f"wrdata {run.name}.dat v(div_clk) tank clock common\n"
            ".endc\n.end\n")
    batch(folder, run.name, text)
    return read_window(folder / f"{run.name}.dat", (opened, closed), vdd / 2)


# ---------------------------------------------------------------- bench

def settle(tank, start):
    """Time from the kick to the window's opening, in bench time.

    A decaying tank starts a few correlation times ahead of the window, from its
    kick's decayed amplitude, with its noise settling meanwhile. A growing tank
    starts at its kick, because the noise that it gathers early grows with it.
    """
    if tank.q < 0:
        return start
    return min(max(SETTLE * tank.correlation_time, SETTLE_MIN), start)


def start_amplitude(kick, tank, start):
    skipped = start - settle(tank, start)
    return kick * np.exp(-skipped / tank.correlation_time)


def plan(filters, divider):
    """The five runs of a corner: three seeds with the tank quiet, a decaying tank and a growing one."""
    start, _ = late_window()
    tanks = {label: bench_tank(f0, q, divider.load_at(f0)) for label, (f0, q, _) in filters.items()}
    densities = {label: current_density(noise, f0, q, TANK_BAND)
                 for label, (f0, q, noise) in filters.items() if noise is not None}
    # The growing tank has no steady noise, so it takes the current of the
    # setting below it, whose tail current is nearest.
    densities["detected"] = densities["below"]
    input_sigma = hold_sigma(divider.density)

    def sigma(label):
        return hold_sigma(densities[label], tanks[label].f0_hz)

    quiet = tanks["quiet"]
    quiet_settle = max(SETTLE * quiet.correlation_time, SETTLE_MIN)
    runs = [Run(f"seeded_{label}", tank, sigma(label), input_sigma, start_amplitude(kick, tank, start),
                settle(tank, start), SEEDS[label])
            for label, tank, kick in (("detected", tanks["detected"], KICK_SMALLEST),
                                      ("below", tanks["below"], KICK_LARGEST))]
    runs += [Run(f"seeded_{label}", quiet, sigma("quiet"), input_sigma, 0.0, quiet_settle, SEEDS[label])
             for label in ("quiet_1", "quiet_2", "quiet_3")]
    return runs, densities


def bench():
    folder, corner, vdd = corner_context()
    record = recorded_corner(corner)
    detected = record["detected"]
    settings = {"quiet": Setting(0), "below": Setting(detected - BELOW), "detected": Setting(detected)}

    # The filter and the divider alone share no process, so they run side by side.
    with ThreadPoolExecutor(processes(WORKERS)) as pool:
        filters = pool.submit(filter_figures, folder, record["fcode"], settings)
        divider = pool.submit(divider_figures, folder)
        filters, divider = filters.result(), divider.result()
    runs, densities = plan(filters, divider)
    with ThreadPoolExecutor(processes(WORKERS)) as pool:
        results = dict(zip((run.name for run in runs), pool.map(lambda run: transient(folder, run, vdd), runs)))

    quiet = [results[f"seeded_quiet_{index}"] for index in (1, 2, 3)]
    below, grown = results["seeded_below"], results["seeded_detected"]
    print(f"seeded_quiet_edges = {max(window.edges for window in quiet)}")
    for index, window in enumerate(quiet, start=1):
        print(f"seeded_quiet_edges_seed{index} = {window.edges}")
    print(f"seeded_below_edges = {below.edges}")
    print(f"seeded_detected_edges = {grown.edges}")
    print(f"seeded_below_setting = {settings['below'].half_units}")
    print(f"seeded_detected_setting = {detected}")
    for label, (f0, q, tank_rms) in filters.items():
        print(f"seeded_q_{label} = {q:.5g}")
        print(f"seeded_f0_{label}_ghz = {f0 / 1e9:.5g}")
        if tank_rms is not None:
            print(f"seeded_tank_rms_{label}_mv = {1e3 * tank_rms:.5g}")
            print(f"seeded_tank_current_{label}_pa = {1e12 * np.sqrt(densities[label]):.5g}")
    print(f"seeded_quiet_tank_rms_tran_mv = {1e3 * np.mean([window.tank_rms_v for window in quiet]):.5g}")
    print(f"seeded_quiet_clock_rms_tran_mv = {1e3 * np.mean([window.clock_rms_v for window in quiet]):.5g}")
    print(f"seeded_below_tank_rms_tran_mv = {1e3 * below.tank_rms_v:.5g}")
    print(f"seeded_below_clock_rms_tran_mv = {1e3 * below.clock_rms_v:.5g}")
    print(f"seeded_detected_tank_peak_mv = {1e3 * grown.tank_peak_v:.5g}")
    print(f"seeded_common_mode_mv = {1e3 * max(window.common_v for window in results.values()):.5g}")
    print(f"seeded_divider_density_nv = {1e9 * np.sqrt(divider.density):.5g}")
    print(f"seeded_divider_band_density_nv = {1e9 * divider.band_density:.5g}")
    print(f"seeded_divider_clock_rms_mv = {1e3 * divider.clock_rms_v:.5g}")
    print(f"seeded_divider_offset_mv = {1e3 * divider.offset_v:.5g}")
    return 0


if __name__ == "__main__":
    record_cpu()
    try:
        sys.exit(bench())
    except (CalibrationError, TrimError, ExtractionError, DataError, RunError, KeyError, OSError) as error:
        print(f"seeded: {error}", file=sys.stderr)
        sys.exit(1)
