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
from qlc.runs import record_cpu

ROOT      = Path(__file__).resolve().parent.parent
CODES     = ROOT / "trim" / "codes.spice"
TABLES    = ROOT / "doc" / "tables"
F_TARGET  = 2.442e9
Q_TARGET  = 31.6
Q_HIGH    = 62.5
BANK_MAX  = 31
TAIL_MAX  = 15
NO_RECORD = -1
BANK_BAND = "1401 1.8g 3.2g"   # the whole bank's reach at every corner
MARK      = "@@trim-step-done"
NAMES     = ("fcode", "qcode", "qcode_high")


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

    def sweep(self, fcode, qcode, band="801 2.0g 2.8g"):
        name = f"sweep_f{fcode}_q{qcode}.dat"
        self.command(f"alterparam fcode_run = {fcode}", f"alterparam qcode_run = {qcode}", "reset",
                     f"ac lin {band}",
                     "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))",
                     f"wrdata {name} response", "destroy all")
        return extract(*read_wrdata(self.folder / name))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait(timeout=60)
        self.log.close()


# ---------------------------------------------------------------- search

def search_bank(spice, qcode=0):
    """Bisection on f0 at one tail code, then the nearer of the two codes about the target."""
    low, high = 0, BANK_MAX
    for _ in range(5):
        middle = (low + high) // 2
        if spice.sweep(middle, qcode).f0_hz > F_TARGET:
            low = middle + 1
        else:
            high = middle
    nearest = [code for code in (low - 1, low) if 0 <= code <= BANK_MAX]
    return min(nearest, key=lambda code: abs(spice.sweep(code, qcode).f0_hz - F_TARGET))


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


def largest_step(sweeps, code):
    """Largest relative change of Q from the chosen code to either neighbour."""
    q = [q_of(resonance) for resonance in sweeps]
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other <= TAIL_MAX]
    return max(abs(q[other] - q[code]) / q[code] for other in neighbours)


def inverse_q(resonance, code):
    if resonance is None:
        raise TrimError(f"tail code {code} gave no readable resonance")
    return 1.0 / resonance.q


def search():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_id = int(os.environ["SIGNOFF_CORNER_ID"])
    spice = Spice(deck(folder), folder)
    try:
        # The pair's capacitance and the enhancement move f0 with the tail code,
        # so the bank is searched again at the chosen tail code.
        first_bank = search_bank(spice, 0)
        first_tail = choose_tail(sweep_tail(spice, first_bank))
        fcode = search_bank(spice, first_tail)
        sweeps = sweep_tail(spice, fcode)
    finally:
        spice.close()
    qcode = choose_tail(sweeps)
    high = choose_tail(sweeps, Q_HIGH)
    q = [q_of(resonance) for resonance in sweeps]

    codes = recorded(corner_id)
    match = int((codes["fcode"], codes["qcode"], codes["qcode_high"]) == (fcode, qcode, high))
    print(f"fcode = {fcode}")
    print(f"qcode = {qcode}")
    print(f"qcode_high = {high}")
    print(f"q_code = {q[qcode]:.4g}")
    print(f"q_next = {q[min(qcode + 1, TAIL_MAX)]:.4g}")
    print(f"f0_ghz = {sweeps[qcode].f0_hz / 1e9:.6g}")
    print(f"f0_error_pct = {100 * (sweeps[qcode].f0_hz / F_TARGET - 1):.4g}")
    print(f"inv_q_code0 = {inverse_q(sweeps[0], 0):.5g}")
    print(f"inv_q_code15 = {inverse_q(sweeps[TAIL_MAX], TAIL_MAX):.5g}")
    print(f"step_pct = {100 * largest_step(sweeps, qcode):.4g}")
    print(f"recorded_match = {match}")
    return 0


def bank_sweep():
    """f0 and Q at every bank code at tail code 0, for the bank's range and step."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    spice = Spice(deck(folder), folder)
    try:
        found = [spice.sweep(code, 0, BANK_BAND) for code in range(BANK_MAX + 1)]
    finally:
        spice.close()
    with open(folder / "bank_sweep.txt", "w") as stream:
        stream.writelines(f"{code} {resonance.f0_hz:.6e} {resonance.q:.5g}\n" for code, resonance in enumerate(found))
    steps = [100 * (1 - found[code + 1].f0_hz / found[code].f0_hz) for code in range(BANK_MAX)]
    print(f"f0_code0_ghz = {found[0].f0_hz / 1e9:.6g}")
    print(f"f0_code31_ghz = {found[BANK_MAX].f0_hz / 1e9:.6g}")
    print(f"step_min_pct = {min(steps):.4g}")
    print(f"step_max_pct = {max(steps):.4g}")
    return 0


def deck(folder, name="trim"):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = (f"* {name} runs of the filter at {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
            f".include {header}\n.include {netlist}\n"
            ".param fcode_rec = 0\n.param qcode_rec = 0\n.param qcode_high_rec = 0\n"
            f".include {ROOT / 'benches' / 'fixture.spice'}\n"
            "v_src_p  src_p  0  dc 0  ac  0.5\n"
            "v_src_n  src_n  0  dc 0  ac -0.5\n"
            ".end\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- record

def read_record(path=CODES):
    """Codes by corner_id, and the corner names and netlists noted beside them."""
    text = path.read_text()
    table = {}
    for name in NAMES:
        match = re.search(rf"^\.param {name}_rec *= (.*)$", text, re.MULTILINE)
        if not match:
            raise TrimError(f"{path}: no {name}_rec")
        for corner_id, code in re.findall(r"corner_id == (\d+) \? (-?\d+)", match[1]):
            table.setdefault(int(corner_id), {})[name] = int(code)
    notes = {int(corner_id): (corner, netlist) for corner_id, corner, netlist in
             re.findall(r"^\*\s+(\d+)\s+(\w+)\s+(\S.*\S)\s*$", text, re.MULTILINE)}
    return table, notes


def recorded(corner_id, path=CODES):
    table, _ = read_record(path)
    return table.get(corner_id, dict.fromkeys(NAMES, NO_RECORD))


def write_record(table, notes, path=CODES):
    def choice(name):
        arms = " : ".join(f"corner_id == {corner_id} ? {table[corner_id][name]}" for corner_id in sorted(table))
        return f"{{{arms} : {NO_RECORD}}}"

    lines = ["* ------------------------------------------------------------------------------",
             "* codes.spice      recorded trim codes by corner",
             "* ------------------------------------------------------------------------------",
             "* Generated by qlc/trim.py (make trim, make crossings). Do not edit.",
             "* corner_id, corner and the netlist searched:"]
    lines += [f"*   {corner_id:<3} {notes[corner_id][0]:<14} {notes[corner_id][1]}" for corner_id in sorted(table)]
    lines += ["",
              f".param fcode_rec      = {choice('fcode')}",
              f".param qcode_rec      = {choice('qcode')}",
              f".param qcode_high_rec = {choice('qcode_high')}",
              "",
              "* A corner with no record stops its run instead of taking another corner's codes.",
              "v_record  record  0  {1 / (fcode_rec >= 0)}"]
    path.write_text("\n".join(lines) + "\n")


def config_corners(config):
    text = tomllib.loads((ROOT / config).read_text())
    found = list(text.get("corner", []))
    if "include" in text:
        found += tomllib.loads((ROOT / text["include"]).read_text()).get("corner", [])
    return [(entry["name"], entry["params"]["corner_id"]) for entry in found]


def netlist_kind(config):
    """Whether a configuration simulates the drawn core or the schematic netlists."""
    text = (ROOT / config).read_text()
    return "extracted core" if re.search(r"^layout\s*=", text, re.MULTILINE) else "schematic"


def signoff_sim(config, benches, out, *options):
    """signoff sim, with each corner's line shown as it comes as the make target's progress."""
    command = ["signoff", "sim", config, *benches, "--out", str(out), *options]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        lines.append(line)
        if re.match(r"^(\w+) [\w.=-]+: ", line) and not line.startswith("row "):
            print(line.rstrip(), flush=True)
    process.wait()
    return "".join(lines), " ".join(command).replace(str(ROOT) + "/", "")


def record(config, jobs):
    netlist = netlist_kind(config)
    table, notes = read_record()
    out = ROOT / "build" / "work" / f"trim_{Path(config).stem}"
    stdout, _ = signoff_sim(config, ["trim"], out, "--samples", "0", "-j", str(jobs))
    sweeps = {}
    for name, corner_id in config_corners(config):
        # A missed trim_match row makes the run exit 1, which is the point of recording anew.
        match = re.search(rf"^trim {name}: (.*)$", stdout, re.MULTILINE)
        if not match:
            raise TrimError(f"trim search failed at {name}:\n{stdout}")
        figures = dict(re.findall(r"(\w+)=([-\d.e+]+)", match[1]))
        table[corner_id] = {key: int(float(figures[key])) for key in NAMES}
        notes[corner_id] = (name, netlist)
        sweeps[name] = tail_q(out / "spec" / "trim" / name, table[corner_id]["fcode"])
    write_record(table, notes)
    write_sweeps(sweeps, config, netlist)


# ---------------------------------------------------------------- Q against tail code

def tail_q(folder, fcode):
    q = []
    for code in range(TAIL_MAX + 1):
        try:
            q.append(extract(*read_wrdata(folder / f"sweep_f{fcode}_q{code}.dat")).q)
        except ExtractionError:
            q.append(None)
    return q


def write_sweeps(sweeps, config, netlist, folder=TABLES):
    """Q at every tail code at the recorded bank code, one column a corner."""
    corners = list(sweeps)
    heading = f"Q against tail code, {Path(config).stem}"
    cells = [["tail code", *corners]]
    for code in range(TAIL_MAX + 1):
        cells.append([str(code), *(f"{sweeps[corner][code]:.4g}" if sweeps[corner][code] is not None else "-"
                                   for corner in corners)])
    lines = [".. Generated by qlc/trim.py (make trim, make crossings) from the trim bench. Do not edit.", "",
             heading, "=" * len(heading), "",
             f"Q_enh on the {netlist} netlists at each corner's recorded bank code, from the",
             "trim bench's final tail sweep. A negative Q is a right-half-plane pair, an",
             "unstable tank, and a dash is a sweep that gave no resonance.", "",
             *simple_table(cells)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"q_tail_code_{Path(config).stem}.rst").write_text("\n".join(lines) + "\n")


def simple_table(rows):
    """An RST simple table, the first row its heading."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, body[0], rule, *body[1:], rule]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.trim")
    parser.add_argument("action", nargs="?", default="search", choices=["search", "bank", "record"])
    parser.add_argument("--config", default="signoff/qlc_bandpass.toml")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.action == "record":
        record(args.config, args.jobs)
        return 0
    return bank_sweep() if args.action == "bank" else search()


if __name__ == "__main__":
    record_cpu()
    try:
        sys.exit(main(sys.argv[1:]))
    except (TrimError, ExtractionError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
