# ------------------------------------------------------------------------------
# trim.py      f0 and Q trim code search on transistors
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from qlc.qextract import ExtractionError, extract, read_wrdata

ROOT      = Path(__file__).resolve().parent.parent
CODES     = ROOT / "trim" / "codes.spice"
F_TARGET  = 2.442e9
Q_TARGET  = 31.6
Q_HIGH    = 62.5
BANK_MAX  = 31
TAIL_MAX  = 15
MARK      = "@@trim-step-done"


class TrimError(Exception):
    pass


# ---------------------------------------------------------------- simulator

class Spice:
    """One ngspice process in pipe mode, stepped by alterparam and reset."""

    def __init__(self, deck, folder):
        self.folder = folder
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = open(folder / "trim_ngspice.log", "w")
        self.command("option num_threads=1")

    def command(self, *lines):
        self.process.stdin.write("\n".join([*lines, f"echo {MARK}"]) + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                return
            if re.search(r"\berror\b|fatal", line, re.IGNORECASE):
                raise TrimError(f"ngspice: {line.strip()}")
        raise TrimError("ngspice ended during the search")

    def sweep(self, fcode, qcode):
        name = f"sweep_f{fcode}_q{qcode}.dat"
        self.command(f"alterparam fcode_run = {fcode}", f"alterparam qcode_run = {qcode}", "reset",
                     "ac lin 801 2.0g 2.8g",
                     "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))",
                     f"wrdata {name} response", "destroy all")
        return extract(*read_wrdata(self.folder / name))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait(timeout=60)
        self.log.close()


# ---------------------------------------------------------------- search

def search_bank(spice):
    """Bisection at tail code 0, where the tank is well damped at every corner."""
    low, high = 0, BANK_MAX
    for _ in range(5):
        middle = (low + high) // 2
        if spice.sweep(middle, 0).f0_hz > F_TARGET:
            low = middle + 1
        else:
            high = middle
    nearest = [code for code in (low - 1, low) if 0 <= code <= BANK_MAX]
    return min(nearest, key=lambda code: abs(spice.sweep(code, 0).f0_hz - F_TARGET))


def sweep_tail(spice, fcode):
    """One sweep per tail code; a sweep the extractor cannot read counts as unstable."""
    found = []
    for code in range(TAIL_MAX + 1):
        try:
            found.append(spice.sweep(fcode, code))
        except ExtractionError:
            found.append(None)
    return found


def q_of(resonance):
    return resonance.q if resonance else float("-inf")


def choose_tail(sweeps, target=Q_TARGET):
    """The code nearest target whose next higher code (the top code alone) still rings down."""
    q = [q_of(resonance) for resonance in sweeps]
    allowed = [code for code in range(TAIL_MAX + 1) if q[code] > 0 and q[min(code + 1, TAIL_MAX)] > 0]
    if not allowed:
        raise TrimError("no tail code has a stable next code")
    return min(allowed, key=lambda code: abs(q[code] - target))


# ---------------------------------------------------------------- record

def recorded(corner_id, path=CODES):
    text = path.read_text()
    codes = {}
    for name in ("fcode_rec", "qcode_rec", "qcode_high_rec"):
        match = re.search(rf"^\.param {name} *= (.*)$", text, re.MULTILINE)
        if not match:
            raise TrimError(f"{path}: no {name}")
        table = dict(re.findall(r"corner_id == (\d+) \? (\d+)", match[1]))
        codes[name] = int(table.get(str(corner_id), match[1].split(":")[-1].strip(" {}")))
    return codes


def deck(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = (f"* trim search at {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
            f".include {header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'fixture.spice'}\n"
            "v_src_p  src_p  0  dc 0  ac  0.5\n"
            "v_src_n  src_n  0  dc 0  ac -0.5\n"
            ".end\n")
    path = folder / "trim.sp"
    path.write_text(text)
    return path


def search():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_id = int(os.environ["SIGNOFF_CORNER_ID"])
    spice = Spice(deck(folder), folder)
    try:
        fcode = search_bank(spice)
        sweeps = sweep_tail(spice, fcode)
    finally:
        spice.close()
    qcode = choose_tail(sweeps)
    high = choose_tail(sweeps, Q_HIGH)
    q = [q_of(resonance) for resonance in sweeps]

    codes = recorded(corner_id)
    match = int(codes["fcode_rec"] == fcode and codes["qcode_rec"] == qcode)
    print(f"fcode = {fcode}")
    print(f"qcode = {qcode}")
    print(f"qcode_high = {high}")
    print(f"q_code = {q[qcode]:.4g}")
    print(f"q_next = {q[min(qcode + 1, TAIL_MAX)]:.4g}")
    print(f"f0_ghz = {sweeps[qcode].f0_hz / 1e9:.6g}")
    print(f"recorded_match = {match}")
    return 0


# ---------------------------------------------------------------- recording

def corners(config):
    limits = tomllib.loads((ROOT / config).read_text())["include"]
    return [(entry["name"], entry["params"]["corner_id"]) for entry in tomllib.loads((ROOT / limits).read_text())["corner"]]


def record(config, netlist):
    found = {}
    for name, corner_id in corners(config):
        run = subprocess.run(["signoff", "sim", config, "trim", "--corner", name],
                             cwd=ROOT, capture_output=True, text=True, timeout=1800)
        # A missed trim_match row makes the run exit 1, which is the point of recording anew.
        match = re.search(rf"^trim {name}: (.*)$", run.stdout, re.MULTILINE)
        if not match:
            raise TrimError(f"trim search failed at {name}:\n{run.stdout}{run.stderr}")
        figures = dict(re.findall(r"(\w+)=([-\d.e+]+)", match[1]))
        found[corner_id] = {key: int(float(figures[key])) for key in ("fcode", "qcode", "qcode_high")}
        print(f"{name}: {match[1]}")

    def table(key):
        choices = " : ".join(f"corner_id == {corner_id} ? {codes[key]}" for corner_id, codes in sorted(found.items()))
        return f"{{{choices} : {found[0][key]}}}"

    CODES.write_text(
        "* ------------------------------------------------------------------------------\n"
        "* codes.spice      recorded trim codes by corner\n"
        "* ------------------------------------------------------------------------------\n"
        f"* Generated by qlc/trim.py (make trim) from the {netlist} netlists. Do not edit.\n"
        f".param fcode_rec      = {table('fcode')}\n"
        f".param qcode_rec      = {table('qcode')}\n"
        f".param qcode_high_rec = {table('qcode_high')}\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.trim")
    parser.add_argument("action", nargs="?", default="search", choices=["search", "record"])
    parser.add_argument("--config", default="signoff/qlc_bandpass.toml")
    parser.add_argument("--netlist", default="schematic", choices=["schematic", "extracted core"])
    args = parser.parse_args(argv)
    if args.action == "record":
        record(args.config, args.netlist)
        return 0
    return search()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TrimError, ExtractionError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
