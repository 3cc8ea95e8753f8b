# ------------------------------------------------------------------------------
# cosim.py      controller RTL joined to the filter in d_cosim
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from qlc.calibrate import (REFERENCE_HZ, CalibrationError, late_window, oscillation_frequency, recorded_corner,
                           rising_edges, rtl_parameter)
from qlc.trim import ROOT, TABLES, netlist_kind, signoff_sim, simple_table
from qlc.wrdata import DataError, read_table

DECK      = ROOT / "benches" / "cosim.sp"
HARNESS   = ROOT / "tests" / "cosim" / "qlc_cal_cosim.sv"
SOURCES   = (HARNESS, ROOT / "rtl" / "qlc_cal.sv", ROOT / "rtl" / "qlc_sync.sv")
TOP       = "qlc_cal_cosim"
DIVISION  = 16
CONFIG    = "signoff/records/qlc_cosim.toml"
RECORD    = "record_cosim"
BENCHES   = ("cosim", "cosim_at", "cosim_below")
COUNT_TOLERANCE = 1          # counts, one divided edge at either end of the window
COLUMNS         = 10         # time and value of tank, div_clk, ref_alive, en_strong and div_clear
THRESHOLD_STOP  = "850n"     # the preloaded test ends in IDLE near 760 ns


class CosimError(Exception):
    pass


# ---------------------------------------------------------------- running

def compile_harness(folder, overrides=None):
    image = folder / f"{TOP}.vvp"
    options = [f"-P{TOP}.{name}={value}" for name, value in (overrides or {}).items()]
    run = subprocess.run(["iverilog", "-g2012", "-s", TOP, *options, "-o", str(image), *map(str, SOURCES)],
                         capture_output=True, text=True)
    (folder / "iverilog.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CosimError("iverilog failed, see iverilog.log")
    return image


def write_deck(folder, stop=None):
    """The bench's deck with the corner's models and netlist, in the run folder."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = DECK.read_text()
    first = ".include ../cells/qlc_inductor.spice"
    if first not in text or not re.search(r"^tran 4p \S+ ", text, re.MULTILINE):
        raise CosimError(f"{DECK.name} no longer has its include or tran line")
    text = text.replace(first, f".include {header}\n.include {netlist}\n{first}")
    text = text.replace(".include ../cells/", f".include {ROOT / 'cells'}/")
    if stop:
        text = re.sub(r"^tran 4p \S+ ", f"tran 4p {stop} ", text, flags=re.MULTILINE)
    (folder / "cosim.sp").write_text(text)


def simulate(folder):
    started = time.monotonic()
    run = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - started
    output = run.stdout + run.stderr
    (folder / "cosim.log").write_text(output)
    if run.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise CosimError("ngspice failed, see cosim.log")
    return output, wall


# ---------------------------------------------------------------- reading

def trace(output):
    """The controller's state changes as the harness printed them."""
    pattern = (r"^cosim: (\d+) ps state (\w+) fcode (\d+) setting (\d+) count (\d+) grew (\d+)"
               r" done (\d+) fail (\d+) qcode (\d+)")
    return [{"time": int(t) * 1e-12, "state": state, "fcode": int(fcode), "setting": int(setting),
             "count": int(count), "grew": int(grew), "done": int(done), "fail": int(fail), "qcode": int(qcode)}
            for t, state, fcode, setting, count, grew, done, fail, qcode
            in re.findall(pattern, output, re.MULTILINE)]


def entered(steps, state):
    found = [step for step in steps if step["state"] == state]
    if not found:
        raise CosimError(f"the controller never entered {state}; states seen: "
                         f"{' '.join(step['state'] for step in steps) or 'none'}")
    return found[0]


def first_count(steps):
    """The window of the first count and the count the controller read after it."""
    opened = entered(steps, "COUNTING")
    closed = next((step for step in steps if step["time"] > opened["time"]), None)
    if closed is None or closed["state"] != "ACKNOWLEDGING":
        raise CosimError("the first window did not close into ACKNOWLEDGING "
                         f"({closed['state'] if closed else 'end of run'})")
    reading = next((step for step in steps if step["time"] > closed["time"] and step["state"] == "READING"), None)
    if reading is None:
        raise CosimError("the first count was never read")
    return opened, closed, reading


def release(time_s, clear, after, level):
    """The first fall of the toggle reset through level after a time."""
    time_s, high = np.asarray(time_s, float), np.asarray(clear, float) >= level
    falls = np.flatnonzero(high[:-1] & ~high[1:] & (time_s[1:] > after))
    if not falls.size:
        raise CosimError("div_clear never fell after the kick")
    return time_s[falls[0] + 1]


def threshold_test(steps, trial):
    """The kick of the preloaded verify test and the controller's verdict after it."""
    listening = next((step for step in steps if step["state"] == "LISTENING" and step["setting"] == trial), None)
    if listening is None:
        raise CosimError(f"the controller never listened at setting {trial}")
    ended = next((step for step in steps if step["time"] > listening["time"] and step["state"] == "IDLE"), None)
    if ended is None:
        raise CosimError("the threshold test did not end in IDLE")
    if ended["done"] == ended["fail"]:
        raise CosimError(f"the threshold test ended with done {ended['done']} and fail {ended['fail']}")
    return listening, ended


# ---------------------------------------------------------------- bench

def bench(stop=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    window = rtl_parameter("COUNT_WINDOW", HARNESS)

    compile_harness(folder)
    write_deck(folder, stop)
    output, wall = simulate(folder)
    print(f"ngspice wall time {wall:.0f} s", flush=True)

    steps = trace(output)
    opened, closed, reading = first_count(steps)
    try:
        table = read_table(folder / "cosim.dat", COLUMNS)
    except DataError as error:
        raise CosimError(str(error)) from None
    time_s, tank, div_clk, alive, clear = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 9]

    span = (opened["time"], closed["time"])
    f_osc = oscillation_frequency(time_s, tank, span)
    expected = f_osc / DIVISION * window / REFERENCE_HZ
    error = reading["count"] - expected
    alive_high = np.flatnonzero(alive >= vdd / 2)
    if not alive_high.size:
        raise CosimError("ref_alive never rose")
    alive_at = time_s[alive_high[0]]
    inside = (time_s >= entered(steps, "SETTLING")["time"]) & (time_s <= reading["time"])
    clear_low = int(np.all(clear[inside] < vdd / 2))

    print(f"cosim_fcode = {opened['fcode']}")
    print(f"cosim_window_ns = {1e9 * (span[1] - span[0]):.4g}")
    print(f"cosim_f_osc_ghz = {f_osc / 1e9:.6g}")
    print(f"cosim_div_edges = {rising_edges(time_s, div_clk, span, vdd / 2)}")
    print(f"cosim_count = {reading['count']}")
    print(f"cosim_count_expected = {expected:.4g}")
    print(f"cosim_count_error = {error:.3g}")
    print(f"cosim_count_match = {int(abs(error) <= COUNT_TOLERANCE)}")
    print(f"cosim_clear_low = {clear_low}")
    print(f"cosim_alive_ns = {1e9 * alive_at:.4g}")
    print(f"cosim_settling_ns = {1e9 * entered(steps, 'SETTLING')['time']:.4g}")
    print(f"cosim_read_ns = {1e9 * reading['time']:.4g}")
    print(f"cosim_wall_s = {wall:.0f}")
    return 0


def threshold(below=False, stop=THRESHOLD_STOP):
    """One verify test at the tt record's bank code and detected setting, or the one below it."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = recorded_corner("tt")
    trial = record["detected"] - int(below)

    compile_harness(folder, {"PRELOAD_FCODE": record["fcode"], "PRELOAD_TRIAL": trial})
    write_deck(folder, stop)
    output, wall = simulate(folder)
    print(f"ngspice wall time {wall:.0f} s", flush=True)

    listening, ended = threshold_test(trace(output), trial)
    try:
        table = read_table(folder / "cosim.dat", COLUMNS)
    except DataError as error:
        raise CosimError(str(error)) from None
    time_s, div_clk, clear = table[:, 0], table[:, 3], table[:, 9]

    # The kick leaves the controller on the rising edge that enters LISTENING.
    start, end = late_window()
    late_edges = rising_edges(time_s, div_clk, (listening["time"] + start, listening["time"] + end), vdd / 2)
    released = release(time_s, clear, listening["time"], vdd / 2) - listening["time"]
    grows = late_edges >= rtl_parameter("GROW_EDGES")

    print(f"cosim_fcode = {listening['fcode']}")
    print(f"cosim_setting = {trial}")
    print(f"cosim_late_edges = {late_edges}")
    print(f"cosim_grows = {int(ended['done'])}")
    print(f"cosim_fail = {ended['fail']}")
    print(f"cosim_qcode = {ended['qcode'] if ended['done'] else -1}")
    print(f"cosim_edges_agree = {int(grows == bool(ended['done']))}")
    print(f"cosim_kick_ns = {1e9 * listening['time']:.4g}")
    print(f"cosim_release_ns = {1e9 * released:.4g}")
    print(f"cosim_end_ns = {1e9 * ended['time']:.4g}")
    print(f"cosim_wall_s = {wall:.0f}")
    return 0


# ---------------------------------------------------------------- record

def bench_figures(log):
    """The figures that the bench printed in its run folder's log."""
    if not log.exists():
        raise CosimError(f"{log} is missing")
    pairs = re.findall(r"^(cosim_\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", log.read_text(), re.MULTILINE)
    return {name: float(value) for name, value in pairs}


def record(collect=False):
    """One run of the three benches at tt and their table. With collect, the last run is read again."""
    out = ROOT / "build" / "work" / RECORD
    options = ["--corner", "tt", "--samples", "0", "-j", "3"]
    if collect:
        command = " ".join(["signoff", "sim", CONFIG, *BENCHES, "--out", str(out.relative_to(ROOT)), *options])
    else:
        _, command = signoff_sim(CONFIG, list(BENCHES), out, *options)
    found = {name: bench_figures(out / "spec" / name / "tt" / "command.log") for name in BENCHES}
    count, at, below = (found[name] for name in BENCHES)
    if "cosim_count_match" not in count:
        raise CosimError("the co-simulation printed no count, see its command.log")
    for name, figures in (("cosim_at", at), ("cosim_below", below)):
        if "cosim_grows" not in figures:
            raise CosimError(f"{name} printed no verdict, see its command.log")

    window = rtl_parameter("COUNT_WINDOW", HARNESS)
    target = rtl_parameter("COUNT_TARGET", HARNESS)
    settle = rtl_parameter("SETTLE", HARNESS)
    grow_edges = rtl_parameter("GROW_EDGES")
    count_rows = [["figure", "value"],
                  ["bank code of the first count", f"{count['cosim_fcode']:.0f}"],
                  ["window (ns)", f"{count['cosim_window_ns']:.4g}"],
                  ["strong oscillation in the window (GHz)", f"{count['cosim_f_osc_ghz']:.6g}"],
                  ["divided edges in the window, from the waveform", f"{count['cosim_div_edges']:.0f}"],
                  ["count read by the controller", f"{count['cosim_count']:.0f}"],
                  ["count expected, f_osc / 16 x window / 32 MHz", f"{count['cosim_count_expected']:.4g}"],
                  ["difference (counts)", f"{count['cosim_count_error']:.3g}"],
                  ["div_clear low from SETTLING to the first reading", f"{count['cosim_clear_low']:.0f}"],
                  ["ref_alive high (ns)", f"{count['cosim_alive_ns']:.4g}"],
                  ["strong setting on, SETTLING entered (ns)", f"{count['cosim_settling_ns']:.4g}"],
                  ["first count read (ns)", f"{count['cosim_read_ns']:.4g}"],
                  ["ngspice wall time (s)", f"{count['cosim_wall_s']:.0f}"]]
    test_rows = [["figure", "detected setting", "setting below"],
                 ["bank code", f"{at['cosim_fcode']:.0f}", f"{below['cosim_fcode']:.0f}"],
                 ["setting (half units)", f"{at['cosim_setting']:.0f}", f"{below['cosim_setting']:.0f}"],
                 ["kick, LISTENING entered (ns)", f"{at['cosim_kick_ns']:.4g}", f"{below['cosim_kick_ns']:.4g}"],
                 ["div_clear released after the kick (ns)", f"{at['cosim_release_ns']:.4g}",
                  f"{below['cosim_release_ns']:.4g}"],
                 ["divided edges in the late window", f"{at['cosim_late_edges']:.0f}", f"{below['cosim_late_edges']:.0f}"],
                 ["ended in cal_done", f"{at['cosim_grows']:.0f}", f"{below['cosim_grows']:.0f}"],
                 ["ended in cal_fail", f"{at['cosim_fail']:.0f}", f"{below['cosim_fail']:.0f}"],
                 ["mapped tail code", f"{at['cosim_qcode']:.0f}", "none"],
                 ["verdict agrees with the edges", f"{at['cosim_edges_agree']:.0f}", f"{below['cosim_edges_agree']:.0f}"],
                 ["ngspice wall time (s)", f"{at['cosim_wall_s']:.0f}", f"{below['cosim_wall_s']:.0f}"]]
    met = (count["cosim_count_match"] and count["cosim_clear_low"] and at["cosim_grows"]
           and not below["cosim_grows"] and at["cosim_edges_agree"] and below["cosim_edges_agree"])
    heading = "Co-simulation of the controller and the filter at tt"
    text = [".. Generated by qlc/cosim.py (make cosim). Do not edit.", f".. Run: {command}", "",
            heading, "=" * len(heading), "",
            "The controller's RTL runs in Icarus inside ngspice (d_cosim) and drives the filter on the",
            f"{netlist_kind(CONFIG)} netlists at tt through DAC bridges, and the transistor divider's div_clk",
            "returns through an ADC bridge. ref_alive comes from the transistor detector and the input",
            f"is muted. The harness cuts COUNT_WINDOW from 256 to {window} reference cycles, with",
            f"COUNT_TARGET scaled to {target}, and SETTLE from 32 to {settle} cycles.", "",
            "The first count runs from reset, at the first bank code of the search. The tank is not",
            "kicked before it, and starts from the step of the bank and tail switching on. Its figures",
            "are given in the following table.", "",
            *simple_table(count_rows), "",
            f"The count is {'within' if count['cosim_count_match'] else 'outside'} {COUNT_TOLERANCE} count "
            "of the expected value, which is the tolerance",
            "of a window whose ends are each taken on a divided edge.", "",
            "The threshold test comes only after the five counts of the bank search, so the harness",
            "preloads the controller into its verify test at the tt record's bank code, at the detected",
            "setting and at the one below it, at the first falling reference edge of SETTLING. The",
            "quench, the kick, the late window and the map then run as in a calibration. The divider's",
            "toggles are held in reset by div_clear until the late window opens, and the test reads",
            f"growth from {grow_edges} divided edges in it. The two runs are given in the following table.", "",
            *simple_table(test_rows), "",
            f"Every figure is {'as' if met else 'not as'} the record predicts: the detected setting grows "
            "and the one below it does not."]
    TABLES.mkdir(parents=True, exist_ok=True)
    (TABLES / "cosim.rst").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    if not met:
        raise CosimError("the co-simulation does not agree with the record")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.cosim")
    parser.add_argument("action", nargs="?", default="bench", choices=["bench", "threshold", "record"])
    parser.add_argument("--below", action="store_true", help="with threshold: the setting below the detected one")
    parser.add_argument("--stop", help="shorter transient, for trying the pieces")
    parser.add_argument("--collect", action="store_true", help="with record: read the last run again")
    args = parser.parse_args(argv)
    if args.action == "record":
        record(args.collect)
        return 0
    if args.action == "threshold":
        return threshold(args.below, args.stop or THRESHOLD_STOP)
    return bench(args.stop)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CosimError, CalibrationError, KeyError, OSError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        sys.exit(1)
