# ------------------------------------------------------------------------------
# model.py      parallel-form model of f0 and Q_enh over the trim codes
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from qlc import trim
from qlc.qextract import ExtractionError
from qlc.sizing import inductor_parallel, pair_gm0, q_enhanced
from qlc.wrdata import DataError, read_table
from qlc.runs import record_cpu

ROOT       = Path(__file__).resolve().parent.parent
F_TARGET   = trim.F_TARGET
BANK_MAX   = trim.BANK_MAX
TAIL_MAX   = trim.TAIL_MAX
BANK_UNITS = BANK_MAX       # binary, so code 31 turns every unit on
Q_BAND_TOP = 70.0           # top of the high-Q row
BOLTZMANN  = 1.380649e-23
GAMMA      = 1.0            # channel noise factor of the pair, short channel
BAND       = "9 2.2g 2.8g"  # block admittances, interpolated at f0
BLOCKS     = ("qlc_gm", "qlc_negm", "qlc_tail_dac", "qlc_cap_bank")
TANK       = ("tankp", "tankn")


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- block data

@dataclass(frozen=True)
class Admittance:
    """Differential conductance and capacitance of a block against frequency."""
    freq: np.ndarray
    g:    np.ndarray
    c:    np.ndarray

    def at(self, f):
        return float(np.interp(f, self.freq, self.g)), float(np.interp(f, self.freq, self.c))


NO_ADMITTANCE = Admittance(np.array([1e9, 1e10]), np.zeros(2), np.zeros(2))


@dataclass(frozen=True)
class Wiring:
    """Drawn capacitance of the tank, sorted by where its far end goes."""
    across:     float = 0.0     # tankp to tankn
    to_p:       float = 0.0     # tankp to nets held still
    to_n:       float = 0.0
    plate:      float = 0.0     # each bank plate, across the plate
    inner:      float = 0.0     # each bank unit, bottom plate to bottom plate
    plate_rest: float = 0.0     # each bottom plate to nets held still
    tail:       dict = field(default_factory=dict)   # tank node to the pair's tail
    stage:      dict = field(default_factory=dict)   # (tank node, input-stage net) to value

    @property
    def differential(self):
        shunt = self.to_p * self.to_n / (self.to_p + self.to_n) if self.to_p + self.to_n > 0 else 0.0
        return self.across + shunt


@dataclass(frozen=True)
class StageNoise:
    """Noise current densities that the input stage drives into a shorted tank, A^2/Hz."""
    freq:   np.ndarray
    source: np.ndarray      # the 100 ohm source through the stage
    stage:  np.ndarray      # the stage's own devices and bias

    def at(self, f):
        return float(np.interp(f, self.freq, self.source)), float(np.interp(f, self.freq, self.stage))


@dataclass(frozen=True)
class Blocks:
    """Everything the model takes from the block runs at one corner."""
    temp:      float
    tail:      np.ndarray       # tail current by tail code
    gm:        np.ndarray       # one pair device by tail code
    gds:       np.ndarray
    pair:      list             # Admittance of the pair by tail code
    unit_on:   Admittance       # one bank unit
    unit_off:  Admittance
    gm_stage:  Admittance
    buffers:   Admittance
    fixed:     Admittance       # the C_PC plates
    wiring:    Wiring
    noise:     StageNoise       # the input stage into a shorted tank
    kick:      Admittance = NO_ADMITTANCE     # the calibration kick, static


# ---------------------------------------------------------------- equations

def bank_admittance(blocks, fcode, f):
    """Units on and off of the binary bank, where bit k drives 2^k units."""
    on, off = fcode, BANK_UNITS - fcode
    g_on, c_on = blocks.unit_on.at(f)
    g_off, c_off = blocks.unit_off.at(f)
    return on * g_on + off * g_off, on * c_on + off * c_off


def losses(blocks, fcode, f):
    """Every named conductance across the tank at frequency f."""
    inductor = inductor_parallel(blocks.temp, f)
    g_bank, _ = bank_admittance(blocks, fcode, f)
    return {"inductor": 1 / inductor.rp, "bank": g_bank,
            "input stage": blocks.gm_stage.at(f)[0], "buffers": blocks.buffers.at(f)[0],
            "kick": blocks.kick.at(f)[0]}


def capacitances(blocks, fcode, qcode, f):
    """Every named capacitance across the tank at frequency f."""
    inductor = inductor_parallel(blocks.temp, f)
    _, c_bank = bank_admittance(blocks, fcode, f)
    return {"inductor": inductor.cp, "C_PC": blocks.fixed.at(f)[1], "bank": c_bank,
            "pair": blocks.pair[qcode].at(f)[1], "input stage": blocks.gm_stage.at(f)[1],
            "buffers": blocks.buffers.at(f)[1], "kick": blocks.kick.at(f)[1], "wiring": blocks.wiring.differential}


@dataclass(frozen=True)
class Prediction:
    f0_hz: float
    q:     float
    gp:    float
    gm0:   float
    lp:    float


def predict(blocks, fcode, qcode):
    """f0 from the tank's total capacitance, then Q_enh = 1/(w0 Lp (Gp - Gm0))."""
    f0 = F_TARGET
    for _ in range(8):
        lp = inductor_parallel(blocks.temp, f0).lp
        c_total = sum(capacitances(blocks, fcode, qcode, f0).values())
        f0 = 1 / (2 * math.pi * math.sqrt(lp * c_total))
    lp = inductor_parallel(blocks.temp, f0).lp
    gp = sum(losses(blocks, fcode, f0).values())
    gm0 = pair_gm0(blocks.gm[qcode], blocks.gds[qcode])
    return Prediction(f0, q_enhanced(lp, gp, gm0, f0), gp, gm0, lp)


def noise_contributions(blocks, fcode, qcode):
    """Differential noise current densities across the tank at f0. The losses make
    4kTG, the pair 4kT gamma gm/2 from its two devices, and the input stage its own
    figure from its block run. Its loading of the tank is left out of the losses,
    because the stage run already holds its noise. The buffers are left out."""
    result = predict(blocks, fcode, qcode)
    four_kt = 4 * BOLTZMANN * (blocks.temp + 273.15)
    found = losses(blocks, fcode, result.f0_hz)
    source, stage = blocks.noise.at(result.f0_hz)
    return {"source": source, "input stage": stage,
            "inductor": four_kt * found["inductor"], "bank": four_kt * max(found["bank"], 0.0),
            "pair": four_kt * GAMMA * blocks.gm[qcode] / 2}


def noise_figure(blocks, fcode, qcode):
    """Estimated noise figure at f0, every density referred to the source's own."""
    parts = noise_contributions(blocks, fcode, qcode)
    return 10 * math.log10(sum(parts.values()) / parts["source"])


# ---------------------------------------------------------------- netlists

@dataclass(frozen=True)
class Subcircuit:
    ports: list
    body:  list

    def text(self, name, extra=()):
        return "\n".join([f".subckt {name} {' '.join(self.ports)}", *self.body, *extra, f".ends {name}"])


def subcircuits(text):
    """Each .subckt of a netlist, continuation lines joined and comments dropped."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports, body = words[1], words[2:], []
        elif words[0].lower() == ".ends" and name:
            found[name] = Subcircuit(ports, body)
            name = None
        elif name:
            body.append(re.split(r"[;$]", line)[0].rstrip())
    return found


def devices(body, model):
    """Terminals and instance line of every instance of a kit model in a body."""
    for line in body:
        words = line.split()
        for index, word in enumerate(words[1:], start=1):
            if word.endswith(model):
                yield words[1:index], line
                break


def fixed_plates(core):
    """Sizes and orientation of the MIM plates placed straight across the tank."""
    plates = []
    for nets, line in devices(core.body, "cap_mim_m3_1"):
        if set(nets) == set(TANK):
            sizes = dict(re.findall(r"\b([wl])=([\d.eE+-]+)", line))
            plates.append((nets[0], nets[1], float(sizes["w"]), float(sizes["l"])))
    if not plates:
        raise ModelError("no C_PC plate across the tank in the core's netlist")
    return plates


def bank_plates(body):
    """Bottom-plate net of every bank plate, with its tank node, and the switch partner of each."""
    plates = {}
    for nets, _ in devices(body, "cap_mim_m3_1"):
        tank = [net for net in nets if net in TANK]
        if len(tank) == 1 and len(set(nets)) == 2:
            plates[next(net for net in nets if net not in TANK)] = tank[0]
    partner = {}
    for nets, _ in devices(body, "nfet_01v8"):
        if nets[0] in plates and nets[2] in plates and nets[0] != nets[2]:
            partner[nets[0]], partner[nets[2]] = nets[2], nets[0]
    return plates, partner


def wiring(core):
    """Wiring capacitors of an extracted core. A schematic core has none."""
    plates, partner = bank_plates(core.body)
    units = len(partner) // 2
    across = to_p = to_n = plate = inner = plate_rest = 0.0
    tail, stage = {}, {}
    for line in core.body:
        words = line.split()
        if not words[0].lower().startswith("cw"):
            continue
        first, second, value = words[1], words[2], float(words[3])
        ends = {first, second}
        tank = [net for net in (first, second) if net in TANK]
        far = [net for net in (first, second) if net not in TANK]
        if ends == set(TANK):
            across += value
        elif tank and far[0] in plates:
            # the tank line over its own plate, or the far tank node
            if plates[far[0]] == tank[0]:
                plate += value
            else:
                plate_rest += value
        elif tank and far[0] == "tail":
            tail[tank[0]] = tail.get(tank[0], 0.0) + value
        elif tank and far[0].startswith("xgm_"):
            # The extraction names the input stage's inner nets after its instance.
            key = (tank[0], far[0][len("xgm_"):])
            stage[key] = stage.get(key, 0.0) + value
        elif tank == ["tankp"]:
            to_p += value
        elif tank == ["tankn"]:
            to_n += value
        elif first in plates and partner.get(first) == second:
            inner += value
        elif first in plates or second in plates:
            plate_rest += value
    if not units:
        return Wiring(across, to_p, to_n, tail=tail, stage=stage)
    return Wiring(across, to_p, to_n, plate / (2 * units), inner / units, plate_rest / (2 * units), tail, stage)


def wired_unit(unit, drawn):
    """The bank unit with its share of the drawn wiring."""
    plates, partner = bank_plates(unit.body)
    if len(plates) != 2:
        raise ModelError("the bank unit must hold exactly two plates")
    (bottom_p, top_p), (bottom_n, top_n) = sorted(plates.items(), key=lambda item: TANK.index(item[1]))
    return unit.text("qlc_cap_unit_wired", [
        f"c_wire_plate_p  {top_p}  {bottom_p}  {drawn.plate:.4e}",
        f"c_wire_plate_n  {top_n}  {bottom_n}  {drawn.plate:.4e}",
        f"c_wire_inner    {bottom_p}  {bottom_n}  {drawn.inner:.4e}",
        f"c_wire_rest_p   {bottom_p}  vss  {drawn.plate_rest:.4e}",
        f"c_wire_rest_n   {bottom_n}  vss  {drawn.plate_rest:.4e}"])


def wired_stage(stage, drawn):
    """The input stage with the drawn capacitance from the tank to its inner nets."""
    nets = {net for line in stage.body for net in line.split()[1:]}
    extra = []
    for index, ((tank, net), value) in enumerate(sorted(drawn.stage.items())):
        if net not in nets:
            raise ModelError(f"wiring to xgm_{net}, which qlc_gm does not hold")
        extra.append(f"c_wire_{index}  {tank}  {net}  {value:.4e}")
    return stage.text("qlc_gm_wired", extra)


# ---------------------------------------------------------------- block runs

def tank_sources(name, p, n, level="vdd"):
    return (f"v_{name}_p  {p}  {level}  dc 0  ac  0.5\n"
            f"v_{name}_n  {n}  {level}  dc 0  ac -0.5")


def bias(name):
    return (f"i_{name}  vdd  iref_{name}  25u\n"
            f"x{name}  iref_{name}  nbias_{name}  ncas_{name}  vcm_{name}  vdd  0  qlc_bias")


def block_deck(header, netlist):
    """One deck with every block the model needs, each on its own tank sources."""
    supplied = subcircuits(Path(netlist).read_text())
    defined = dict(supplied)

    # An extracted core is flat, so its blocks come from their netlists in
    # cells/, which LVS holds to the drawing. Its wiring comes from the extraction.
    for name in BLOCKS:
        if name not in defined:
            defined.update(subcircuits((ROOT / "cells" / f"{name}.spice").read_text()))
    missing = [f".include {ROOT / 'cells' / name}.spice" for name in BLOCKS if name not in supplied]
    drawn = wiring(defined["qlc_core"])
    lines = [f"* model block runs at {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
             f".include {header}", f".include {netlist}", *missing, "",
             wired_unit(defined["qlc_cap_unit"], drawn), "", wired_stage(defined["qlc_gm"], drawn), "",
             "v_dd  vdd  0  {vdd}", bias("bias")]

    # pair at every tail code
    for code in range(TAIL_MAX + 1):
        pins = "  ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
        lines += [f"xdac_{code}  dac_{code}  {pins}  nbias_bias  ncas_bias  vdd  0  qlc_tail_dac",
                  f"v_tail_{code}  tail_{code}  dac_{code}  0",
                  f"xnegm_{code}  pair_p_{code}  pair_n_{code}  tail_{code}  0  qlc_negm",
                  f"c_tail_p_{code}  pair_p_{code}  tail_{code}  {drawn.tail.get('tankp', 0.0):.4e}",
                  f"c_tail_n_{code}  pair_n_{code}  tail_{code}  {drawn.tail.get('tankn', 0.0):.4e}",
                  tank_sources(f"pair_{code}", f"pair_p_{code}", f"pair_n_{code}")]

    # bank unit on and off
    lines += ["xunit_on   on_p   on_n   vdd  0    vdd  0  qlc_cap_unit_wired", tank_sources("on", "on_p", "on_n"),
              "xunit_off  off_p  off_n  0    vdd  vdd  0  qlc_cap_unit_wired", tank_sources("off", "off_p", "off_n")]

    # input stage loading, then its transconductance into a shorted tank
    lines += [bias("bias_gm"), "r_gm_p  gm_inp  0  50", "r_gm_n  gm_inn  0  50",
              "xgm  gm_inp  gm_inn  gm_p  gm_n  vcm_bias_gm  nbias_bias_gm  ncas_bias_gm  0  qlc_gm_wired",
              tank_sources("gm", "gm_p", "gm_n"),
              bias("bias_in"), "v_in  in_drive  0  dc 0  ac 1",
              "e_in_p  in_src_p  0  in_drive  0   0.5", "e_in_n  in_src_n  0  in_drive  0  -0.5",
              "r_in_p  in_src_p  in_p  50", "r_in_n  in_src_n  in_n  50",
              "xin  in_p  in_n  in_tp  in_tn  vcm_bias_in  nbias_bias_in  ncas_bias_in  0  qlc_gm_wired",
              "v_in_tp  in_tp  vdd  0", "v_in_tn  in_tn  vdd  0",
              "b_in_sense  in_sense  0  v = (i(v_in_tp) - i(v_in_tn)) / 2"]

    # buffers with the mixer loads
    lines += [bias("bias_buf"),
              "xbuf_p  buf_p  buf_out_p  nbias_bias_buf  ncas_bias_buf  vdd  0  qlc_buffer",
              "xbuf_n  buf_n  buf_out_n  nbias_bias_buf  ncas_bias_buf  vdd  0  qlc_buffer",
              "c_buf_p  buf_out_p  0  200f", "c_buf_n  buf_out_n  0  200f",
              "xdivider  buf_out_p  buf_out_n  div_clk  0  0  nbias_bias_buf  vdd  0  qlc_divider",
              "c_div_clk  div_clk  0  20f",
              tank_sources("buf", "buf_p", "buf_n")]

    # calibration kick, held still as in filter mode
    lines += ["xkick  0  kick_p  kick_n  vdd  0  qlc_kick", tank_sources("kick", "kick_p", "kick_n")]

    # C_PC plates as drawn
    ends = {"tankp": "pc_p", "tankn": "pc_n"}
    for index, (first, second, width, length) in enumerate(fixed_plates(defined["qlc_core"])):
        lines.append(f"xpc_{index}  {ends[first]}  {ends[second]}  sky130_fd_pr__cap_mim_m3_1  w={width}  l={length}")
    lines.append(tank_sources("pc", "pc_p", "pc_n"))

    # operating points
    device = "msky130_fd_pr__nfet_01v8"
    probes = [f"@m.xnegm_{code}.xm_p.{device}[{name}]" for code in range(TAIL_MAX + 1) for name in ("gm", "gds")]
    control = [".control", "option num_threads=1", "save all " + " ".join(probes), "op"]
    for code in range(TAIL_MAX + 1):
        control += [f"let tail_{code} = i(v_tail_{code})",
                    f"let gm_{code} = @m.xnegm_{code}.xm_p.{device}[gm]",
                    f"let gds_{code} = @m.xnegm_{code}.xm_p.{device}[gds]",
                    f'echo "tail_{code} = $&tail_{code}"', f'echo "gm_{code} = $&gm_{code}"',
                    f'echo "gds_{code} = $&gds_{code}"']

    # admittances; a tank source's current flows into its + node
    names = [f"pair_{code}" for code in range(TAIL_MAX + 1)] + ["on", "off", "gm", "buf", "pc", "kick"]
    control += [f"ac lin {BAND}"]
    control += [f"let y_{name} = -i(v_{name}_p)" for name in names]
    control += ["wrdata blocks.dat " + " ".join(f"y_{name}" for name in names)]

    # input stage noise, its tank current sensed as 1 V per A
    control += [f"noise v(in_sense) v_in lin {BAND}", "setplot noise1",
                "wrdata noise.dat onoise_spectrum inoise_spectrum",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n", names, defined["qlc_core"]


def run_blocks(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck, names, core = block_deck(header, netlist)
    path = Path(folder) / "model_blocks.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=900)
    (Path(folder) / "model_blocks.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"ngspice failed on the block deck (exit {run.returncode})")
    return read_blocks(folder, run.stdout, names, core, float(os.environ["SIGNOFF_TEMP"]))


def operating_points(text):
    """The pair's tail current, gm and gds at every tail code, each printed exactly once."""
    table = {}
    for name, code, value in re.findall(r"^(tail|gm|gds)_(\d+) = (\S+)$", text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"unreadable {name}_{code}: {value}") from None
        if not math.isfinite(number) or (name, int(code)) in table:
            raise ModelError(f"bad or repeated {name}_{code}")
        table[name, int(code)] = number
    for name in ("tail", "gm", "gds"):
        for code in range(TAIL_MAX + 1):
            if (name, code) not in table:
                raise ModelError(f"{name}_{code} missing from the block run")
    return [np.array([table[name, code] for code in range(TAIL_MAX + 1)]) for name in ("tail", "gm", "gds")]


def read_blocks(folder, text, names, core, temp):
    """The block runs' figures; any value missing, repeated or unreadable fails."""
    tail, gm, gds = operating_points(text)
    try:
        table = read_table(Path(folder) / "blocks.dat", 3 * len(names))
        noise = read_table(Path(folder) / "noise.dat", 4)
    except DataError as error:
        raise ModelError(str(error)) from None
    freq = table[:, 0]
    if not np.all(np.diff(freq) > 0) or np.any(table[:, 0::3] != freq[:, None]):
        raise ModelError("blocks.dat: the frequency columns disagree")
    if noise.shape[0] != freq.size or np.any(noise[:, 0] != freq) or np.any(noise[:, 1] <= 0) or np.any(noise[:, 3] <= 0):
        raise ModelError("noise.dat: wrong frequencies or a density that is not positive")

    def admittance(column):
        y = table[:, 3 * column + 1] + 1j * table[:, 3 * column + 2]
        return Admittance(freq, y.real, y.imag / (2 * math.pi * freq))

    found = {name: admittance(column) for column, name in enumerate(names)}

    # The source's share is 4kT R times the gain that .noise reports.
    gain_squared = (noise[:, 1] / noise[:, 3]) ** 2
    source = 4 * BOLTZMANN * (temp + 273.15) * 100 * gain_squared
    stage = noise[:, 1] ** 2 - source
    return Blocks(temp, tail, gm, gds, [found[f"pair_{code}"] for code in range(TAIL_MAX + 1)],
                  found["on"], found["off"], found["gm"], found["buf"], found["pc"], wiring(core),
                  StageNoise(freq, source, stage), found["kick"])


# ---------------------------------------------------------------- against the transistors

@dataclass(frozen=True)
class Comparison:
    fcode: int
    qcode: int
    model: Prediction
    found: object           # Resonance of the AC run, None where it gave none


def spread(fcode, qcode):
    """Code pairs compared with AC runs: both ends of each code and the recorded codes."""
    pairs = [(f, q) for f in (0, fcode, BANK_MAX) for q in (0, qcode, TAIL_MAX)]
    return list(dict.fromkeys(pairs))


def error_pct(model, measured):
    return 100 * abs(model / measured - 1)


def worst(rows):
    """Largest errors of f0 and Q, and of 1/Q, over the pairs that gave a resonance. The
    Q error is taken where the tank is stable with Q up to 70, the band the part is
    trimmed in, because near the edge of stability Q itself runs away and 1/Q is the
    figure that stays meaningful."""
    read = [row for row in rows if row.found]
    trimmed = [row for row in read if 0 < row.found.q <= Q_BAND_TOP]
    if not read or not trimmed:
        raise ModelError("no code pair of the spread gave a resonance to compare")
    return (max(error_pct(row.model.f0_hz, row.found.f0_hz) for row in read),
            max(error_pct(row.model.q, row.found.q) for row in trimmed),
            max(abs(1 / row.model.q - 1 / row.found.q) for row in read))


def compare(blocks, folder, pairs):
    spice = trim.Spice(trim.deck(folder, "model"), folder)
    rows = []
    try:
        for pair in pairs:
            try:
                found = spice.sweep(*pair, band=trim.BANK_BAND)
            except ExtractionError:
                found = None
            rows.append(Comparison(*pair, predict(blocks, *pair), found))
    finally:
        spice.close()
    return rows


def write_comparison(path, rows):
    with open(path, "w") as stream:
        stream.write("# fcode qcode f0_model_hz q_model f0_ac_hz q_ac\n")
        for row in rows:
            f0, q = (row.found.f0_hz, row.found.q) if row.found else (math.nan, math.nan)
            stream.write(f"{row.fcode} {row.qcode} {row.model.f0_hz:.6e} {row.model.q:.5g} {f0:.6e} {q:.5g}\n")


def write_codes(path, blocks):
    """The model over all 512 code pairs."""
    with open(path, "w") as stream:
        stream.write("# fcode qcode f0_hz q_enh gp_s gm0_s\n")
        for fcode in range(BANK_MAX + 1):
            for qcode in range(TAIL_MAX + 1):
                result = predict(blocks, fcode, qcode)
                stream.write(f"{fcode} {qcode} {result.f0_hz:.6e} {result.q:.5g} {result.gp:.5e} {result.gm0:.5e}\n")


def bench(sweep):
    folder = Path(os.environ["SIGNOFF_DIR"])
    codes = trim.recorded(int(os.environ["SIGNOFF_CORNER_ID"]))
    fcode, qcode = codes["fcode"], codes["qcode"]
    if fcode < 0 or qcode < 0:
        raise ModelError("this corner has no recorded trim codes")
    blocks = run_blocks(folder)

    compared = spread(fcode, qcode)
    pairs = list(compared)
    if sweep:
        pairs += [(fcode, code) for code in range(TAIL_MAX + 1)] + [(code, qcode) for code in range(BANK_MAX + 1)]
    rows = compare(blocks, folder, list(dict.fromkeys(pairs)))
    write_comparison(folder / "model_compare.txt", rows)
    write_codes(folder / "model_codes.txt", blocks)
    with open(folder / "model_noise.txt", "w") as stream:
        stream.write("# part density_a2_per_hz\n")
        for name, density in noise_contributions(blocks, fcode, qcode).items():
            stream.write(f"{name.replace(' ', '_')} {density:.5e}\n")

    recorded = next(row for row in rows if (row.fcode, row.qcode) == (fcode, qcode))
    if not recorded.found:
        raise ModelError("the AC run at the recorded codes gave no resonance")
    worst_f0, worst_q, worst_inverse = worst(rows[:len(compared)])
    model, found = recorded.model, recorded.found
    print(f"q_model = {model.q:.4g}")
    print(f"q_ac = {found.q:.4g}")
    print(f"q_error_pct = {error_pct(model.q, found.q):.3g}")
    print(f"f0_model_ghz = {model.f0_hz / 1e9:.6g}")
    print(f"f0_ac_ghz = {found.f0_hz / 1e9:.6g}")
    print(f"f0_error_pct = {100 * (model.f0_hz / found.f0_hz - 1):.3g}")
    print(f"worst_f0_error_pct = {worst_f0:.3g}")
    print(f"worst_q_error_pct = {worst_q:.3g}")
    print(f"worst_inv_q_error = {worst_inverse:.3g}")
    print(f"pairs_read = {sum(1 for row in rows[:len(compared)] if row.found)}")
    print(f"nf_model_db = {noise_figure(blocks, fcode, qcode):.3g}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m qlc.model")
    parser.add_argument("action", nargs="?", default="bench", choices=["bench", "sweep"])
    args = parser.parse_args(argv)
    return bench(args.action == "sweep")


if __name__ == "__main__":
    record_cpu()
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, trim.TrimError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
