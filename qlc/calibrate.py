# ------------------------------------------------------------------------------
# calibrate.py      self-calibration chain: transistors, controller, transistors
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from qlc import logic, ringdown
from qlc.qextract import ExtractionError, extract, read_wrdata
from qlc.runs import RunError, processes, record_cpu
from qlc.trim import BANK_MAX, F_TARGET, Q_TARGET, ROOT, TAIL_MAX, Spice, TrimError, config_corners, deck, recorded, signoff_sim
from qlc.wrdata import DataError, read_table

RECORD       = ROOT / "trim" / "calibration.txt"
SETTING_MAX  = 63            # threshold search, half DAC units
ANCHORS      = (0, 8, 16, 24, 31)
RTL          = ROOT / "rtl" / "qlc_cal.sv"
CASES        = ROOT / "tests" / "cases" / "cal"
REFERENCE_HZ = 32e6
KICK_AT      = 5e-9
STRONG_SPAN  = (25e-9, 45e-9)
GRID_OFFSET  = 3e-12         # transients end off their step grid, see strong_offset
OFFSET_MATCH = 0.05          # % between the recorded and the repeated strong-oscillation offset
NEAR_BANDS   = ((0.90, 1.06), (0.975, 1.005))
WORKERS      = 3             # ngspice processes a corner runs at once for its transients
DETECTION_BELOW = 1          # first detection setting below the AC threshold, half units
STRONG_STEP  = "4p"
DETECT_STEP  = "8p"          # checked against 4 and 16 ps, design notes 35 and 38
NOISE_HOLD   = 80e-12        # sample time of the seeded bench's held noise sources
NOISE_SEED   = 11            # the detection's own seed, the same in the record and its repeat
SEEDS        = (11, 12, 13, 14, 15)
NOISE_BAND   = (2.2e9, 2.7e9)
TONE_SPACING = 1e6           # a quarter of 1 / (255 ns), so the noise does not repeat within a test;
                             # a tank half a unit from threshold spans about three tones
ABOVE_RANGE  = SETTING_MAX + 1.0    # threshold of a bank code whose tank never grows


class CalibrationError(Exception):
    pass


class AboveRange(CalibrationError):
    pass


# ---------------------------------------------------------------- controller constants

def rtl_parameter(name, path=RTL):
    """A parameter's default in the controller's RTL, so the chain and the silicon agree."""
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(-?\d+)", path.read_text())
    if not found:
        raise CalibrationError(f"{path.name} has no parameter {name}")
    return int(found[1])


def late_window():
    """Where the controller sees divider edges, in seconds after the kick.

    The kick and the edge flag's clear are registered, the clear is released
    LATE_START cycles after the kick, and the flag is read at TEST_END through a
    two-flop synchroniser, so the edges that count are those from LATE_START to
    TEST_END - 1 reference cycles after the kick.
    """
    return rtl_parameter("LATE_START") / REFERENCE_HZ, (rtl_parameter("TEST_END") - 1) / REFERENCE_HZ


# ---------------------------------------------------------------- settings

@dataclass(frozen=True)
class Setting:
    """A tail setting in half DAC units, as the controller drives it."""
    half_units: int
    strong:     bool = False

    def pins(self):
        s = self.half_units
        return {"qcode_run": (s >> 1) & TAIL_MAX, "fine_run": s & 1, "ext_run": (s >> 5) & 1,
                "strong_run": int(self.strong)}


def strong_setting():
    return Setting(rtl_parameter("STRONG_SETTING"), strong=True)


# ---------------------------------------------------------------- AC runs

class Tank:
    """The filter in one ngspice process, stepped through bank codes and tail settings."""

    def __init__(self, folder, name="calibrate"):
        self.folder = folder
        self.spice = Spice(deck(folder, name), folder)

    def sweep(self, fcode, setting, band="801 1.9g 3.0g"):
        name = f"ac_f{fcode}_s{setting.half_units}{'_strong' if setting.strong else ''}.dat"
        changes = [f"alterparam {key} = {value}" for key, value in setting.pins().items()]
        self.spice.command(f"alterparam fcode_run = {fcode}", *changes, "reset", f"ac lin {band}",
                           "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))",
                           f"wrdata {name} response", "destroy all")
        return extract(*read_wrdata(self.folder / name))

    def inverse_q(self, fcode, half_units, centre):
        # A tank near its threshold is too narrow for the wide band, so a
        # narrower one about the pole is tried next.
        for low, high in NEAR_BANDS:
            try:
                return 1.0 / self.sweep(fcode, Setting(half_units), f"801 {low * centre:.6g} {high * centre:.6g}").q
            except ExtractionError:
                continue
        return None

    def close(self):
        self.spice.close()


def threshold(inverse_q, low=0, high=SETTING_MAX):
    """Lowest setting with a right-half-plane pair, interpolated on 1/Q.

    inverse_q(setting) gives 1/Q, negative once the tank is unstable. The result
    is fractional: the setting at which 1/Q crosses zero between the last stable
    and the first unstable setting.
    """
    values = {}

    def at(setting):
        if setting not in values:
            value = inverse_q(setting)
            if value is None:
                raise CalibrationError(f"no resonance read at setting {setting}")
            values[setting] = value
        return values[setting]

    if at(low) <= 0:
        raise CalibrationError(f"the tank is unstable at setting {low}")
    if at(high) > 0:
        raise AboveRange(f"the tank is still stable at setting {high}")
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) > 0:
            low = middle
        else:
            high = middle
    return low + at(low) / (at(low) - at(high))


def ac_tables(tank, final=None):
    """Strong-setting resonance at every bank code, and the AC threshold at the anchors.

    At the hot corners the threshold passes the top setting at the upper bank
    codes. There it is held as ABOVE_RANGE, a tank that never grows, except at
    the final bank code, where the controller must find it.
    """
    strong = [tank.sweep(fcode, strong_setting()).f0_hz for fcode in range(BANK_MAX + 1)]
    codes = sorted(set(ANCHORS) | ({final} if final is not None else set()))
    thresholds = {}
    for fcode in codes:
        centre = tank.sweep(fcode, Setting(0)).f0_hz
        try:
            thresholds[fcode] = threshold(lambda s: tank.inverse_q(fcode, s, centre))
        except AboveRange:
            if fcode == final:
                raise
            thresholds[fcode] = ABOVE_RANGE
    return strong, thresholds


def spread(thresholds):
    """Threshold at every bank code, linear between the codes that were searched."""
    codes = sorted(thresholds)
    return list(np.interp(range(BANK_MAX + 1), codes, [thresholds[code] for code in codes]))


# ---------------------------------------------------------------- transients

def oscillation_frequency(time, tank, span):
    """Mean frequency from the rising zero crossings inside span."""
    time, tank = np.asarray(time, float), np.asarray(tank, float)
    inside = (time >= span[0]) & (time <= span[1])
    if time[0] > span[0] or time[-1] < span[1] or np.count_nonzero(inside) < 10:
        raise CalibrationError(f"the transient does not cover {span[0]:.3g} to {span[1]:.3g} s")
    time, tank = time[inside], tank[inside] - np.mean(tank[inside])
    rising = np.flatnonzero((tank[:-1] < 0) & (tank[1:] >= 0))
    if rising.size < 3:
        raise CalibrationError("fewer than three cycles in the window, the tank is not oscillating")
    crossings = time[rising] - tank[rising] * (time[rising + 1] - time[rising]) / (tank[rising + 1] - tank[rising])
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def rising_edges(time, clock, span, level):
    """Rising crossings of level by a logic waveform inside span."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if time[0] > span[0] or time[-1] < span[1]:
        raise CalibrationError(f"the transient does not cover {span[0]:.3g} to {span[1]:.3g} s")
    above = clock >= level
    rising = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return int(np.count_nonzero((time[rising] >= span[0]) & (time[rising] <= span[1])))


def batch(folder, name, text):
    """One ngspice run of a deck written into the run folder, with its log beside it."""
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"\berror\b", run.stdout + run.stderr, re.IGNORECASE):
        raise CalibrationError(f"{name}: ngspice failed, see {name}.log")


def transient_deck(folder, name, fcode, setting, stop, step, kick=True, divider=False, extra="", control=""):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    pins = "\n".join(f".param {key} = {value}" for key, value in setting.pins().items())
    kick_line = f".param kick_at = {KICK_AT}" if kick else ""
    text = (f"* {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
            f".include {header}\n.include {netlist}\n"
            f".param fcode_rec = {fcode}\n.param qcode_rec = 0\n.param qcode_high_rec = 0\n"
            f".include {ROOT / 'benches' / 'fixture.spice'}\n{pins}\n{kick_line}\n"
            f".param div_run = {int(divider)}\n{extra}"
            "v_src_p  src_p  0  0\nv_src_n  src_n  0  0\n"
            ".options method=trap\n"
            ".control\noption num_threads=1\n"
            "save xdut.tankp xdut.tankn div_clk\n"
            f"{control}tran {step} {stop} 0 {step}\n"
            "let tank = v(xdut.tankp) - v(xdut.tankn)\n"
            f"wrdata {name}.dat tank v(div_clk)\n.endc\n.end\n")
    batch(folder, name, text)
    try:
        table = read_table(folder / f"{name}.dat", 4)
    except DataError as error:
        raise CalibrationError(str(error)) from None
    return table[:, 0], table[:, 1], table[:, 3]


def strong_offset(folder, fcode, f_ac):
    """Strong oscillation on transistors against the AC resonance at the same setting, in %."""
    # On its step grid ngspice 45 can stop at the last point with a collapsed step.
    time, tank, _ = transient_deck(folder, f"strong_f{fcode}", fcode, strong_setting(),
                                   f"{STRONG_SPAN[1] + GRID_OFFSET:.6g}", STRONG_STEP)
    return 100.0 * (oscillation_frequency(time, tank, STRONG_SPAN) / f_ac - 1.0)


# ---------------------------------------------------------------- noise of the detection

def tank_noise_density(folder, fcode, setting):
    """Noise current across the tank in calibration mode, A/rtHz, from .noise.

    A probe current across the tank is the noise run's input, so the
    input-referred density is the one current that stands for every noise
    source of the filter at the tank. It is read where the tank's own noise
    peaks.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    name = f"tank_noise_f{fcode}_s{setting.half_units}"
    pins = "\n".join(f".param {key} = {value}" for key, value in setting.pins().items())
    text = (f"* {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
            f".include {header}\n.include {netlist}\n"
            f".param fcode_rec = {fcode}\n.param qcode_rec = 0\n.param qcode_high_rec = 0\n"
            f".include {ROOT / 'benches' / 'fixture.spice'}\n{pins}\n"
            ".param div_run = 1\n.param cal_run = 1\n"
            "v_src_p  src_p  0  0\nv_src_n  src_n  0  0\n"
            "i_probe  xdut.tankp  xdut.tankn  dc 0  ac 1\n"
            ".control\noption num_threads=1\n"
            f"noise v(xdut.tankp, xdut.tankn) i_probe lin 501 {NOISE_BAND[0]:.6g} {NOISE_BAND[1]:.6g}\n"
            "setplot noise1\n"
            f"wrdata {name}.dat onoise_spectrum inoise_spectrum\n.endc\n.end\n")
    batch(folder, name, text)
    try:
        table = read_table(folder / f"{name}.dat", 4)
    except DataError as error:
        raise CalibrationError(str(error)) from None
    return peak_density(table[:, 0], table[:, 1], table[:, 3])


def peak_density(frequency, output, equivalent):
    """The equivalent input density where the output density peaks, the mean over the
    points within 0.2% of the peak's frequency."""
    frequency, output, equivalent = (np.asarray(values, float) for values in (frequency, output, equivalent))
    peak = int(np.argmax(output))
    if peak in (0, output.size - 1):
        raise CalibrationError("the tank's noise peaks at an end of the noise sweep")
    near = np.abs(frequency / frequency[peak] - 1.0) <= 0.002
    return float(np.mean(equivalent[near]))


def hold_sigma(density, frequency=0.0, hold=NOISE_HOLD):
    """Standard deviation of a held random source whose one-sided density (per Hz) at
    frequency is density.

    Held samples have a density of 2 sigma² hold sinc²(f hold), so the sinc at
    the frequency that matters is divided out.
    """
    return float(np.sqrt(density / (2.0 * hold)) / np.sinc(frequency * hold))


def noise_tones(density, seed, band=NOISE_BAND, spacing=TONE_SPACING):
    """The tank's noise current as a seeded sum of sines, one current source a tone.

    A Gaussian noise of one-sided density S (A²/Hz) is the sum over tones f_k
    spaced by df of a_k cos(2 pi f_k t) + b_k sin(2 pi f_k t), with a_k and b_k
    drawn from N(0, S df), so that each tone carries S df on average. A sine
    source sets no breakpoint, so the transient keeps its trapezoidal steps.
    """
    rng = np.random.default_rng(seed)
    first, last = int(np.ceil(band[0] / spacing)), int(np.floor(band[1] / spacing))
    frequency = np.arange(first, last + 1) * spacing
    a, b = rng.normal(0.0, np.sqrt(density * spacing), (2, frequency.size))
    amplitude, phase = np.hypot(a, b), np.degrees(np.arctan2(a, b))
    return "".join(f"i_noise{k}  xdut.tankp  xdut.tankn  sin(0 {amplitude[k]:.6g} {frequency[k]:.10g} 0 0 {phase[k]:.5f})\n"
                   for k in range(frequency.size))


def growth_edges(folder, fcode, half_units, vdd, seed=NOISE_SEED):
    """The controller's test on transistors with the tank's noise: a kick, the toggle
    stages released as the late window opens, and the divided edges counted in it."""
    start, end = late_window()
    setting = Setting(half_units)
    noise = (f".param clear_run = 1  clear_until = {KICK_AT + start:.6g}\n"
             + noise_tones(tank_noise_density(folder, fcode, setting) ** 2, seed))
    time, _, clock = transient_deck(folder, f"detect_f{fcode}_s{half_units}_seed{seed}", fcode, setting,
                                    f"{KICK_AT + end + GRID_OFFSET:.6g}", DETECT_STEP, divider=True, extra=noise)
    return rising_edges(time, clock, (KICK_AT + start, KICK_AT + end), vdd / 2)


def grows(folder, fcode, half_units, vdd, seed=NOISE_SEED):
    return growth_edges(folder, fcode, half_units, vdd, seed) >= rtl_parameter("GROW_EDGES")


# ---------------------------------------------------------------- controller

def tank_table(path, strong, offset_pct, thresholds, detection):
    """The behavioural tank's table: oscillation frequency and detected threshold by bank code."""
    lines = ["# fcode  f_osc_hz  s_threshold"]
    for fcode in range(BANK_MAX + 1):
        shifted = thresholds[fcode] + detection if thresholds[fcode] < ABOVE_RANGE else thresholds[fcode]
        lines.append(f"{fcode}  {strong[fcode] * (1 + offset_pct / 100):.6e}  {shifted:.3f}")
    path.write_text("\n".join(lines) + "\n")


def controller(folder, table):
    """One calibration of the RTL against a table, in Icarus."""
    try:
        return logic.chain(folder, table)
    except logic.LogicError as error:
        raise CalibrationError(f"controller run: {error}") from None


# ---------------------------------------------------------------- filter at the chosen codes

def ring_deck(folder, fcode, qcode):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = (Path(ROOT / "benches" / "ring.sp").read_text()
            .replace(".include ../trim/codes.spice",
                     f".include {header}\n.include {netlist}\n"
                     f".param fcode_rec = {fcode}\n.param qcode_rec = {qcode}\n.param qcode_high_rec = 0")
            .replace(".include fixture.spice", f".include {ROOT / 'benches' / 'fixture.spice'}"))
    batch(folder, "ring_cal", text)
    figures = {}
    for label, name in (("code", "ring_code.dat"), ("next", "ring_next.dat")):
        table = read_table(folder / name, 2)
        kick, decay, late = ringdown.ring(table[:, 0], table[:, 1])
        figures[label] = (decay, 1e3 * late)
    return figures


# ---------------------------------------------------------------- record

def read_record(path=RECORD):
    """Recorded transistor figures by corner: offset, final bank, detected setting and its tests."""
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = dict(field.split("=", 1) for field in line.split())
        try:
            found[fields["corner"]] = {"fcode": int(fields["fcode"]), "offset_pct": float(fields["offset_pct"]),
                                       "detected": int(fields["detected"]), "ac": float(fields["ac"])}
        except (KeyError, ValueError) as error:
            raise CalibrationError(f"{path}: unreadable line '{line}' ({error})") from None
    return found


def recorded_corner(corner):
    records = read_record()
    if corner not in records:
        raise CalibrationError(f"no recorded calibration figures for {corner} in {RECORD.name}")
    return records[corner]


def record_line(corner, figures):
    return " ".join([f"corner={corner}"] + [f"{key}={value}" for key, value in figures.items()])


# ---------------------------------------------------------------- benches

def corner_context():
    folder = Path(os.environ["SIGNOFF_DIR"])
    return folder, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])


def filter_at(tank, fcode, qcode):
    resonance = tank.sweep(fcode, Setting(2 * qcode), "1601 2.0g 2.8g")
    return resonance


def chain():
    """The calibration at one corner: AC tables on the netlist judged with the recorded
    transistor figures, the controller in Icarus, then the filter on transistors at
    the codes it chose, or at its pin codes where the controller ends in cal_fail."""
    folder, corner, vdd = corner_context()
    record = recorded_corner(corner)
    final = record["fcode"]

    tank = Tank(folder)
    try:
        strong, thresholds = ac_tables(tank, final)
        detection = record["detected"] - thresholds[final]
        table = folder / "tank_table.txt"
        tank_table(table, strong, record["offset_pct"], spread(thresholds), detection)
        result = controller(folder, table)
        if result["cal_fail"]:
            # No valid bit, so code_sel keeps the pins: the filter stays at the
            # corner's pin (recorded trim) codes, and is judged there.
            pins = recorded(int(os.environ["SIGNOFF_CORNER_ID"]))
            result.update(fcode_cal=pins["fcode"], qcode_cal=pins["qcode"], threshold=-1)
        chosen = filter_at(tank, result["fcode_cal"], result["qcode_cal"])
    finally:
        tank.close()
    rings = ring_deck(folder, result["fcode_cal"], result["qcode_cal"])

    print(f"cal_fail = {int(result['cal_fail'])}")
    print(f"cal_fcode = {result['fcode_cal']}")
    print(f"cal_qcode = {result['qcode_cal']}")
    print(f"cal_threshold = {result['threshold']}")
    print(f"cal_f0_ghz = {chosen.f0_hz / 1e9:.6g}")
    print(f"cal_q_enh = {chosen.q:.4g}")
    print(f"cal_gain_db = {chosen.gain_db:.4g}")
    print(f"cal_ring_code_db = {rings['code'][0]:.4g}")
    print(f"cal_ring_next_db = {rings['next'][0]:.4g}")
    print(f"cal_late_next_mv = {rings['next'][1]:.4g}")
    print(f"cal_cycles = {result['cal_cycles']}")
    print(f"cal_controller_failures = {result['failures']}")
    print(f"cal_bank_match = {int(not result['cal_fail'] and result['fcode_cal'] == final)}")
    return 0


def confirm():
    """The recorded transistor figures that the chain uses, repeated on the netlist judged:
    the strong oscillation's offset and the detected threshold at the final bank code."""
    folder, corner, vdd = corner_context()
    record = recorded_corner(corner)
    final = record["fcode"]
    tank = Tank(folder)
    try:
        f_ac = tank.sweep(final, strong_setting()).f0_hz
    finally:
        tank.close()
    with ThreadPoolExecutor(processes(WORKERS)) as pool:
        offset = pool.submit(strong_offset, folder, final, f_ac)
        at_detected = pool.submit(growth_edges, folder, final, record["detected"], vdd)
        below = pool.submit(growth_edges, folder, final, record["detected"] - 1, vdd)
        offset, at_detected, below = offset.result(), at_detected.result(), below.result()
    needed = rtl_parameter("GROW_EDGES")
    print(f"confirm_offset_pct = {offset:.4g}")
    print(f"confirm_edges_at = {at_detected}")
    print(f"confirm_edges_below = {below}")
    print(f"confirm_match = {int(abs(offset - record['offset_pct']) <= OFFSET_MATCH and at_detected >= needed and below < needed)}")
    return 0


def boundary(tests):
    """Lowest setting that grows where the setting below it was run and did not."""
    return min((s for s, grew in tests.items() if grew and tests.get(s - 1) is False), default=None)


def detection(folder, fcode, ac, vdd, workers=WORKERS, batches=4, seed=NOISE_SEED, first=None):
    """The detected threshold at one bank code, from settings run in parallel batches.

    The kick must grow past the decision amplitude, so the detected threshold
    lies up to about a unit and a half above the AC one, and the first batch
    starts just below the AC one unless first is given.
    """
    tests = {}
    start = int(np.floor(ac)) - DETECTION_BELOW if first is None else first
    batch = [s for s in range(start, start + workers) if 0 < s <= SETTING_MAX]
    for _ in range(batches):
        with ThreadPoolExecutor(workers) as pool:
            tests.update(zip(batch, pool.map(lambda s: grows(folder, fcode, s, vdd, seed), batch)))
        found = boundary(tests)
        if found is not None:
            return found, tests
        edge = min(tests) if all(tests.values()) else max(tests) + 1
        batch = [s for s in (range(edge - workers, edge) if all(tests.values()) else range(edge, edge + workers))
                 if 0 < s <= SETTING_MAX]
        if not batch:
            break
    raise CalibrationError(f"no detected threshold near the AC one ({ac:.2f}) at bank code {fcode}")


def transients():
    """Transistor figures too long for CI: the strong oscillation's offset at the final bank
    code, the detected threshold there, and Q against the tail code for the map."""
    folder, corner, vdd = corner_context()
    codes = recorded(int(os.environ["SIGNOFF_CORNER_ID"]))
    guess = codes["fcode"] if codes["fcode"] >= 0 else BANK_MAX // 2
    tank = Tank(folder)
    try:
        strong, thresholds = ac_tables(tank, guess)
        offset = strong_offset(folder, guess, strong[guess])
        table = folder / "tank_table.txt"
        tank_table(table, strong, offset, spread(thresholds), 0.0)
        result = controller(folder, table)
        if result["cal_fail"]:
            raise CalibrationError(f"the controller ended in cal_fail at {corner}")
        final = result["fcode_cal"]
        if final != guess:
            centre = tank.sweep(final, Setting(0)).f0_hz
            thresholds[final] = threshold(lambda s: tank.inverse_q(final, s, centre))
            offset = strong_offset(folder, final, strong[final])
        tail_q = []
        for code in range(TAIL_MAX + 1):
            try:
                tail_q.append(tank.sweep(final, Setting(2 * code), "801 2.0g 2.8g").q)
            except ExtractionError:
                tail_q.append(float("-inf"))
        # The filter's f0 at the code nearest Q = 31.6, against which the count's offset is set.
        working = min(range(TAIL_MAX + 1), key=lambda code: abs(tail_q[code] - Q_TARGET))
        f_filter = tank.sweep(final, Setting(2 * working), "1601 2.0g 2.8g").f0_hz
    finally:
        tank.close()

    ac = thresholds[final]
    detected, tests = detection(folder, final, ac, vdd)
    tank_table(table, strong, offset, spread(thresholds), 0.0)
    osc_hz = strong[final] * (1 + offset / 100)
    figures = {"fcode": final, "offset_pct": f"{offset:.4f}", "detected": detected, "ac": f"{ac:.3f}",
               "filter_offset_pct": f"{100 * (osc_hz / f_filter - 1):.4f}",
               "tests": ",".join(f"{s}:{int(grew)}" for s, grew in sorted(tests.items())),
               "tail_q": ",".join(f"{q:.4g}" for q in tail_q)}
    print(f"record: {record_line(corner, figures)}")
    print(f"detected = {detected}")
    return 0


def seeds():
    """The detection repeated with other seeds of the tank's noise, at the recorded final bank code."""
    folder, corner, vdd = corner_context()
    record = recorded_corner(corner)
    found = {}
    for seed in SEEDS:
        detected, _ = detection(folder, record["fcode"], record["ac"], vdd, seed=seed,
                                    first=record["detected"] - 1)
        found[seed] = detected
        print(f"detected_seed{seed} = {detected}", flush=True)
    print(f"detected_spread = {max(found.values()) - min(found.values())}")
    return 0


def corner_table(folder, corner, line):
    """The corner's tank table with its detected thresholds, for the controller's testbench."""
    fields = dict(field.split("=", 1) for field in line.split())
    shift = int(fields["detected"]) - float(fields["ac"])
    rows = []
    for text in (folder / "tank_table.txt").read_text().splitlines():
        if text.startswith("#"):
            continue
        fcode, f_osc, s_threshold = text.split()
        value = float(s_threshold)
        rows.append(f"{int(fcode):>2}  {float(f_osc):.6e}  {value + shift if value < ABOVE_RANGE else value:.3f}")
    if len(rows) != BANK_MAX + 1:
        raise CalibrationError(f"{folder / 'tank_table.txt'}: {len(rows)} bank codes")
    CASES.mkdir(parents=True, exist_ok=True)
    (CASES / f"corner_{corner}.txt").write_text("\n".join([
        f"# Generated by qlc/calibrate.py (make calibration) from the {corner} record. Do not edit.",
        "# fcode  f_osc_hz  s_threshold (half units, as detected)", *rows]) + "\n")


def record(configs, jobs, corners=None, collect=False):
    """Run the transient bench at the corners of the configurations and write the record.

    Corners recorded before and not run now keep their lines. With collect, the
    last runs' folders are read again without simulating.
    """
    lines = {}
    if RECORD.exists():
        lines = {line.split()[0][len("corner="):]: line for line in RECORD.read_text().splitlines()
                 if line.startswith("corner=")}
    suffix = "_" + "_".join(corners) if corners else ""

    def run(config):
        out = ROOT / "build" / "work" / f"calibration_{Path(config).stem}{suffix}"
        chosen = [name for name, _ in config_corners(config) if not corners or name in corners]
        if collect or not chosen:
            return out, ""
        options = ["--corner", ",".join(chosen)] if corners else []
        return out, signoff_sim(config, ["cal_record"], out, "--samples", "0", "-j", str(jobs), *options)[0]

    # The configurations run side by side, since each corner's detection is long.
    with ThreadPoolExecutor(len(configs)) as pool:
        finished = list(pool.map(run, configs))
    missing = []
    for config, (out, stdout) in zip(configs, finished):
        for name, _ in config_corners(config):
            if corners and name not in corners:
                continue
            log = out / "spec" / "cal_record" / name / "command.log"
            found = re.search(r"^record: (.*)$", log.read_text() if log.exists() else "", re.MULTILINE)
            if found:
                lines[name] = found[1]
                corner_table(out / "spec" / "cal_record" / name, name, found[1])
            elif not (collect and name in lines):
                missing.append(name)
    RECORD.write_text("\n".join([
        "# ------------------------------------------------------------------------------",
        "# calibration.txt      recorded transistor figures of the calibration",
        "# ------------------------------------------------------------------------------",
        "# Generated by qlc/calibrate.py (make calibration) on the extracted core. Do not edit.",
        "# offset_pct: strong oscillation against the AC resonance at the strong setting, %",
        "# detected: lowest setting, in half units, at which the divider still toggles late",
        "# ac: AC threshold at the same bank code; filter_offset_pct: strong oscillation",
        "# against the filter's f0 at the tail code nearest Q = 31.6; tests: settings run",
        "# and whether the tank grew; tail_q: Q_enh at each tail code",
        *lines.values()]) + "\n")
    if missing:
        raise CalibrationError(f"no record from {', '.join(missing)}; see their command.log")


def resume(folder):
    """Complete a cal_record run that stopped before its record line, from its own folder.

    The AC sweeps, the strong transients and the detection runs that finished
    are read back, and only the missing detection settings are simulated.
    """
    folder = Path(folder).resolve()
    header = (folder / "header.spice").read_text()
    vdd = float(re.search(r"^\.param vdd=([\d.]+)", header, re.MULTILINE)[1])
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_CORNER=folder.name, SIGNOFF_DIR=str(folder))
    final = int(re.search(r"^fcode_cal = (\d+)", (folder / "chain_tank_table.log").read_text(), re.MULTILINE)[1])

    def resonance(name):
        return extract(*read_wrdata(folder / name))

    strong_hz = resonance(f"ac_f{final}_s{rtl_parameter('STRONG_SETTING')}_strong.dat").f0_hz
    time, tank, _ = (lambda table: (table[:, 0], table[:, 1], table[:, 3]))(read_table(folder / f"strong_f{final}.dat", 4))
    offset = 100.0 * (oscillation_frequency(time, tank, STRONG_SPAN) / strong_hz - 1.0)
    tail_q = []
    for code in range(TAIL_MAX + 1):
        try:
            tail_q.append(resonance(f"ac_f{final}_s{2 * code}.dat").q)
        except ExtractionError:
            tail_q.append(float("-inf"))
    working = min(range(TAIL_MAX + 1), key=lambda code: abs(tail_q[code] - Q_TARGET))
    f_filter = resonance(f"ac_f{final}_s{2 * working}.dat").f0_hz

    tank = Tank(folder, "resume")
    try:
        centre = tank.sweep(final, Setting(0)).f0_hz
        ac = threshold(lambda s: tank.inverse_q(final, s, centre))
    finally:
        tank.close()

    start, end = late_window()
    tests = {}
    for path in sorted(folder.glob(f"detect_f{final}_s*_seed{NOISE_SEED}.dat")):
        setting = int(re.search(r"_s(\d+)_seed", path.name)[1])
        table = read_table(path, 4)
        edges = rising_edges(table[:, 0], table[:, 3], (KICK_AT + start, KICK_AT + end), vdd / 2)
        tests[setting] = edges >= rtl_parameter("GROW_EDGES")
    # One setting at a time from the edge of what was run, since the boundary is near.
    while boundary(tests) is None:
        setting = min(tests) - 1 if all(tests.values()) else max(tests) + 1
        if not 0 < setting <= SETTING_MAX or len(tests) > 4 * WORKERS:
            raise CalibrationError(f"no detected threshold near the AC one ({ac:.2f}) in {folder}")
        tests[setting] = grows(folder, final, setting, vdd)
    detected = boundary(tests)
    osc_hz = strong_hz * (1 + offset / 100)
    figures = {"fcode": final, "offset_pct": f"{offset:.4f}", "detected": detected, "ac": f"{ac:.3f}",
               "filter_offset_pct": f"{100 * (osc_hz / f_filter - 1):.4f}",
               "tests": ",".join(f"{s}:{int(grew)}" for s, grew in sorted(tests.items())),
               "tail_q": ",".join(f"{q:.4g}" for q in tail_q)}
    line = record_line(folder.name, figures)
    with open(folder / "command.log", "a") as stream:
        stream.write(f"record: {line}\n")
    print(f"record: {line}", flush=True)


# ---------------------------------------------------------------- map and count target

MAP_SHIFT = 6


def read_tail_q(line):
    fields = dict(field.split("=", 1) for field in line.split())
    return int(fields["detected"]), [float(q) for q in fields["tail_q"].split(",")], float(fields["filter_offset_pct"])


def ideal_code(tail_q, target=Q_TARGET):
    """Fractional tail code at which Q reaches the target, linear between codes."""
    for code in range(TAIL_MAX):
        low, high = tail_q[code], tail_q[code + 1]
        if 0 < low <= target <= high or (0 < low <= target and high <= 0):
            return code + (target - low) / (high - low) if high > 0 else float(code)
    raise CalibrationError("Q never reaches the target over the tail codes")


FIT_ON = ("tt", "ss_cold", "ss_hot", "ff_cold")    # the locked corners; the crossings and temperatures are held out
MAP_TABLE = ROOT / "doc" / "tables" / "cal_map.rst"


def fit(path=RECORD, fit_on=FIT_ON):
    """The map from detected threshold to working tail code, fitted on the named records alone,
    the count target from their strong oscillation's mean offset, and the codes that the map
    picks at every record, the ones it was not fitted on included."""
    corners = {line.split()[0][len("corner="):]: read_tail_q(line)
               for line in path.read_text().splitlines() if line.startswith("corner=")}
    missing = [name for name in fit_on if name not in corners]
    if missing:
        raise CalibrationError(f"no record to fit the map on at {', '.join(missing)}")
    detected = np.array([corners[name][0] for name in fit_on], float)
    ideal = np.array([ideal_code(corners[name][1]) for name in fit_on])
    gain, offset = np.polyfit(detected, ideal, 1)
    map_gain, map_offset = round(gain * 2 ** MAP_SHIFT), round(offset * 2 ** MAP_SHIFT + 2 ** (MAP_SHIFT - 1))
    mean_offset = float(np.mean([corners[name][2] for name in fit_on]))
    window = rtl_parameter("COUNT_WINDOW")
    target = round(F_TARGET / 16 * window / REFERENCE_HZ * (1 + mean_offset / 100))
    print(f"map: code = {gain:.4f} s_th {offset:+.3f}, MAP_GAIN = {map_gain}, MAP_OFFSET = {map_offset}")
    print(f"count: mean offset {mean_offset:+.3f}%, COUNT_TARGET = {target}")

    rule = "============  ======  ===  =====  ====  ======  ======"
    lines = [".. Generated by qlc/calibrate.py (python3 -m qlc.calibrate fit) from trim/calibration.txt. Do not edit.",
             "", f"The map is code = ({map_gain} s {map_offset:+d}) >> {MAP_SHIFT}, fitted by least squares on",
             f"{len(fit_on)} records; the count target is {target}.", "", rule,
             "Record        fitted  s    ideal  code  Q       next", rule]
    for name, (s_th, tail_q, _) in corners.items():
        code = min(max((map_gain * s_th + map_offset) >> MAP_SHIFT, 0), TAIL_MAX)
        want = ideal_code(tail_q)
        lines.append(f"{name:<12}  {'yes' if name in fit_on else 'no':<6}  {s_th:>3}  {want:5.2f}  {code:>4}  "
                     f"{tail_q[code]:6.4g}  {tail_q[min(code + 1, TAIL_MAX)]:6.4g}")
    lines.append(rule)
    MAP_TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[2:]))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.calibrate")
    parser.add_argument("action", nargs="?", default="chain", choices=["chain", "confirm", "transients", "seeds", "record", "fit", "resume"])
    parser.add_argument("--config", action="append")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner", action="append", help="record these corners alone")
    parser.add_argument("--collect", action="store_true", help="read the last runs again without simulating")
    parser.add_argument("--folder", action="append", help="with resume: cal_record run folders to complete")
    args = parser.parse_args(argv)
    if args.action == "record":
        record(args.config or ["signoff/qlc_bandpass.toml", "signoff/qlc_crossings.toml"], args.jobs,
               args.corner, args.collect)
        return 0
    if args.action == "fit":
        fit()
        return 0
    if args.action == "resume":
        for folder in args.folder:
            resume(folder)
        return 0
    return {"chain": chain, "confirm": confirm, "transients": transients, "seeds": seeds}[args.action]()


if __name__ == "__main__":
    record_cpu()
    try:
        sys.exit(main(sys.argv[1:]))
    except (CalibrationError, TrimError, ExtractionError, ringdown.RingError, DataError, RunError, KeyError,
            OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
