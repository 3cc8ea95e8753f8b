# ------------------------------------------------------------------------------
# logic.py      calibration controller bench and flow figures
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
RTL        = ROOT / "rtl"
BENCH      = ROOT / "tests" / "rtl"
TABLES     = ROOT / "tests" / "cases" / "cal"
FLOW       = ROOT / "flow"
TOP        = "qlc_cal_tb"
DESIGN     = "qlc_cal"
CORNERS    = ("slow", "fast")
BENCH_KEYS = ("failures", "cal_cycles")
CHAIN_KEYS = ("cal_fail", "cal_cycles", "failures", "grow_edges")
CODE_KEYS  = ("fcode_cal", "qcode_cal", "threshold")


class LogicError(Exception):
    pass


# ---------------------------------------------------------------- parsing

def read_figures(text, names):
    """The last integer printed as 'name = N' for each name."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
        if not found:
            raise LogicError(f"no line '{name} = N' in the bench's output")
        figures[name] = int(found[-1])
    return figures


def read_slack(text, kind):
    found = re.findall(rf"^worst slack {kind} (-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
    if not found:
        raise LogicError(f"no worst {kind} slack in the timing log")
    return float(found[-1])


def read_area(text):
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2", text, re.MULTILINE)
    if not found:
        raise LogicError("no design area in the timing log")
    return float(found[-1])


def read_antennas(text):
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise LogicError("no antenna check in the timing log")
    return int(nets[-1]) + int(pins[-1])


def count_drc(path):
    """Violations in the detailed router's report, which is empty when clean."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicError(f"{path}: cannot read ({error.strerror})") from None
    entries = re.findall(r"^\s*violation type:", text, re.MULTILINE)
    if text.strip() and not entries:
        raise LogicError(f"{path}: not a router DRC report")
    return len(entries)


# ---------------------------------------------------------------- bench

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log, cwd=ROOT):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        stream.write(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout


def compile_bench(folder):
    sources = sorted(RTL.glob("*.sv")) + sorted(BENCH.glob("*.sv"))
    image = folder / f"{TOP}.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources)], folder / "iverilog.log")
    return image


def bench(folder):
    tables = sorted(TABLES.glob("*.txt"))
    if not tables:
        raise LogicError(f"no table in {TABLES}")
    listing = folder / "tables.list"
    listing.write_text("".join(f"{path}\n" for path in tables))
    image = compile_bench(folder)
    output = run(["vvp", "-n", str(image), f"+tables={listing}"], folder / "bench.log", cwd=folder)
    return read_figures(output, BENCH_KEYS)


def chain(folder, table):
    table = Path(table).resolve()
    if not table.is_file():
        raise LogicError(f"{table}: no such table")
    image = compile_bench(folder)
    output = run(["vvp", "-n", str(image), f"+table={table}"], folder / f"chain_{table.stem}.log", cwd=folder)
    figures = read_figures(output, CHAIN_KEYS)
    if not figures["cal_fail"]:
        figures.update(read_figures(output, CODE_KEYS))
    return figures


# ---------------------------------------------------------------- flow

CORNER_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
read_sdc {sdc}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area
check_antennas
"""


def flow_variable(work, name):
    output = run([str(FLOW / "run.sh"), str(work), f"print-{name}"], work / f"print_{name}.log")
    found = re.findall(rf"^{name}: (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"the flow does not give one file for {name}")
    return found[0]


def flow(folder):
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    start = time.monotonic()
    run([str(FLOW / "run.sh"), str(work)], folder / "flow.log")
    minutes = (time.monotonic() - start) / 60.0

    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise LogicError(f"the flow wrote no {name}")

    figures = {}
    for corner in CORNERS:
        liberty = flow_variable(work, f"{corner.upper()}_LIB_FILES")
        script = folder / f"timing_{corner}.tcl"
        script.write_text(CORNER_SCRIPT.format(liberty=liberty, results=results, sdc=FLOW / f"{DESIGN}.sdc"))
        log = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder / f"timing_{corner}.log")
        figures[f"setup_slack_{corner}_ns"] = read_slack(log, "max")
        figures[f"hold_slack_{corner}_ns"] = read_slack(log, "min")
        if corner == CORNERS[0]:
            antennas = read_antennas(log)
            area = read_area(log)
    figures["drc_violations"] = count_drc(reports / "5_route_drc.rpt")
    figures["antenna_violations"] = antennas
    figures["area_um2"] = area
    return figures, minutes


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.logic")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("bench", help="the controller's bench on every table")
    chain_parser = actions.add_parser("chain", help="one calibration against one table, clean and with noise edges")
    chain_parser.add_argument("table")
    actions.add_parser("flow", help="the OpenROAD flow and its figures at each corner")
    args = parser.parse_args(argv)

    try:
        folder = run_folder()
        if args.action == "bench":
            figures = bench(folder)
        elif args.action == "chain":
            figures = chain(folder, args.table)
        else:
            figures, minutes = flow(folder)
            print(f"flow run time: {minutes:.1f} min")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
