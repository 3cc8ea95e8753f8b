# ------------------------------------------------------------------------------
# runs.py      sign-off runs side by side, and their CPU time
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BUILD   = ROOT / "build"
TIMES   = BUILD / "ci" / "times.txt"
TABLE   = ROOT / "doc" / "tables" / "cpu_minutes.rst"
CPU_LOG = "cpu_seconds.txt"

# The cores are shared out among the configurations that run at once in
# proportion to their CPU minutes, from the single-bench runs at tt of the
# design notes (note 38), so that no more ngspice processes run than there
# are cores. More of them than cores made the same benches take up to half
# as much CPU time again.
WEIGHTS   = {"qlc_bandpass": 118, "qlc_crossings": 106, "qlc_core": 1}
PROCESSES = "QLC_PROCESSES"    # ngspice processes one bench may run at once


class RunError(Exception):
    pass


# ---------------------------------------------------------------- command benches

def record_cpu():
    """Write the CPU time of this bench's ngspice runs into its folder on exit.

    A command bench runs several ngspice processes at once, so its folder's file
    times give its wall time, not its CPU time.
    """
    import atexit
    import resource

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return

    def write():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        Path(folder, CPU_LOG).write_text(f"{seconds:.1f}\n")

    atexit.register(write)


def processes(default):
    """ngspice processes that one bench runs at once: one where a sign-off run
    shares the cores out (PROCESSES), else the bench's own default."""
    value = os.environ.get(PROCESSES)
    if value is None:
        return default
    if not value.isdigit() or int(value) < 1:
        raise RunError(f"{PROCESSES}={value!r} is not a count of processes")
    return int(value)


# ---------------------------------------------------------------- configurations

def shares(names, cores):
    """Cores for each configuration, in proportion to its weight, one at least."""
    missing = [name for name in names if name not in WEIGHTS]
    if missing:
        raise RunError(f"no weight for {', '.join(missing)} in qlc/runs.py")
    total = sum(WEIGHTS[name] for name in names)
    return {name: max(1, round(cores * WEIGHTS[name] / total)) for name in names}


def run_all(configs, cores):
    """Every configuration at once, on its share of the cores, with its wall and CPU time.

    Each sign-off run is allowed its share of jobs and each bench one ngspice
    process, so the runs together keep every core busy without crowding them.
    Each output is printed whole once its run has ended.
    """
    BUILD.joinpath("ci").mkdir(parents=True, exist_ok=True)
    jobs = shares([Path(config).stem for config in configs], cores)
    environment = dict(os.environ, **{PROCESSES: "1"})
    started = time.monotonic()
    running = {}
    for config in configs:
        log = open(BUILD / "ci" / f"{Path(config).stem}.log", "w")
        process = subprocess.Popen(["signoff", "run", "-j", str(jobs[Path(config).stem]), config], cwd=ROOT,
                                   stdout=log, stderr=subprocess.STDOUT, env=environment)
        running[process.pid] = (config, log, time.monotonic())

    results = {}
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        config, log, start = running.pop(pid)
        log.close()
        code = os.waitstatus_to_exitcode(status)
        results[config] = (code, time.monotonic() - start, usage.ru_utime + usage.ru_stime)

    lines = []
    for config in configs:
        code, wall, cpu = results[config]
        print((BUILD / "ci" / f"{Path(config).stem}.log").read_text(), end="", flush=True)
        lines.append(f"{Path(config).stem:<16} exit {code}  wall {wall / 60:6.1f} min  cpu {cpu / 60:6.1f} min"
                     f"  on {jobs[Path(config).stem]} cores")
    wall = time.monotonic() - started
    cpu = sum(value[2] for value in results.values())
    lines.append(f"{'all':<16} {'':>6}  wall {wall / 60:6.1f} min  cpu {cpu / 60:6.1f} min  on {cores} cores")
    TIMES.write_text("\n".join(lines) + "\n")
    print("\nSign-off time by configuration:")
    print("\n".join(lines), flush=True)
    return max(value[0] != 0 for value in results.values())


# ---------------------------------------------------------------- CPU by bench

def folder_seconds(folder):
    """CPU seconds of one run folder: its own record, else the span of its files' times."""
    record = folder / CPU_LOG
    if record.exists():
        try:
            return float(record.read_text().split()[0])
        except (IndexError, ValueError):
            raise RunError(f"{record}: unreadable") from None
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise RunError(f"{folder}: too few files to time")
    return max(times) - min(times)


def run_folders(report):
    """Every simulation run folder of one sign-off report, as (rows or fault name, bench, folder).

    A fault is a whole sign-off run of its own under faults/NAME/run, so only
    the bench runs inside it are counted, not its span.
    """
    for marker in sorted(report.rglob("*.cmd")):
        if marker.name not in ("run.log.cmd", "command.log.cmd"):
            continue
        parts = marker.parent.relative_to(report).parts
        if len(parts) >= 3 and parts[0] == "spec":
            yield "rows", parts[1], marker.parent
        elif len(parts) >= 6 and parts[0] == "faults" and parts[2:4] == ("run", "spec"):
            yield "faults", parts[4], marker.parent


def cpu_table(reports):
    minutes = defaultdict(float)
    runs = defaultdict(int)
    for report in reports:
        if not (report / "report.json").exists():
            raise RunError(f"{report}: no report.json, so no whole sign-off run is there")
        for kind, bench, folder in run_folders(report):
            key = (report.name, kind, bench)
            minutes[key] += folder_seconds(folder) / 60
            runs[key] += 1
    if not minutes:
        raise RunError("no run folder found")

    rows = sorted(minutes, key=lambda key: -minutes[key])
    width = max(len(f"{key[0]} {key[1]}") for key in rows)
    rule = f"{'=' * width}  {'=' * 12}  {'=' * 5}  {'=' * 11}"
    lines = [".. Generated by qlc/runs.py (make cpu-table) from the last sign-off run. Do not edit.", "",
             rule, f"{'Configuration':<{width}}  {'Bench':<12}  {'Runs':>5}  {'CPU minutes':>11}", rule]
    for key in rows:
        lines.append(f"{key[0] + ' ' + key[1]:<{width}}  {key[2]:<12}  {runs[key]:>5}  {minutes[key]:>11.1f}")
    lines.append(rule)
    total = sum(minutes.values())
    lines += ["", f"Total: {total:.1f} minutes in {sum(runs.values())} runs. A command bench records its own CPU",
              "time. A deck is timed by the span of its run folder's file times, which is its wall",
              "time and exceeds its CPU time when more processes run than there are cores, so the",
              "table ranks the benches and the configurations' CPU time below is the measure."]
    if TIMES.exists():
        lines += ["", "Wall and CPU time by configuration, as the run printed them:", "", "::", ""]
        lines += [f"    {line}" for line in TIMES.read_text().splitlines()]
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.runs")
    parser.add_argument("action", choices=["all", "cpu-table"])
    parser.add_argument("configs", nargs="*")
    args = parser.parse_args(argv)
    if args.action == "all":
        return run_all(args.configs, os.cpu_count() or 1)
    reports = [BUILD / "signoff" / Path(config).stem for config in args.configs]
    cpu_table(reports)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunError, OSError) as error:
        print(f"runs: {error}", file=sys.stderr)
        sys.exit(1)
