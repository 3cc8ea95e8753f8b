# dap_qlc_bandpass

A Q-enhanced LC bandpass filter for the 2.4 GHz ISM receiver of a low-power
SKY130 radio, placed between the LNA and the mixer. It is hard IP centred at
2.442 GHz. A centre-tapped 5 nH inductor with Q0 = 15 sets the tank loss, a
cross-coupled NMOS pair cancels part of it, and two static trim codes set
the enhanced Q to about 30 and f0 to within 1% at every corner. The whole
filter takes 5.4 mW at 1.8 V.

The sizes follow the parallel-form procedure of *A Q-Enhanced LC Bandpass
Filter Using CAIRO+* (Belfort, Beilleau, Aboushady, Louërat and Catunda,
IEEE, 2009), Section II. The inductor's pi-model is turned into its parallel
equivalent, the pair is sized for its net conductance Gm0 = Gm - Gds, and the
fixed capacitor is C_PC = 1/(w0² Lp) - Cpar. `qlc/sizing.py` carries out
these steps with the kit's device models and writes `cells/qlc_sizing.txt`.

## 1 Block diagram

```
                        vdd (centre tap)
                             |
                  +---- qlc_inductor ----+          5 nH, Q0 = 15, pi-model
                  |                      |
  inp --+      tankp                   tankn
        +-- qlc_gm --------------------->|           source-degenerated pair
  inn --+         |                      |
                  +---- qlc_negm --------+           cross-coupled pair
                  |        |             |
                  |   qlc_tail_dac <-- qcode[3:0]    4-bit tail current
                  +---- qlc_cap_bank ----+ <-- fcode[4:0]
                  |                      |           5-bit switched MIM
             qlc_buffer             qlc_buffer       source followers
                  |                      |
                outp (200 fF)          outn (200 fF)

  iref --> qlc_bias --> nbias, ncas, vcm             cascode mirror
```

## 2 Results

The table gives every row of the specification with the value of the last
`make check` run (`signoff run signoff/qlc_bandpass.toml`, verdict SIGNOFF
OPEN). Every figure comes from the schematic netlists of the six blocks in
ngspice at the trim codes recorded in `trim/codes.spice`. No figure yet comes
from an extracted layout, because the core is not drawn, and none comes from
the model, which is not built.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| f0 (GHz) | 2.4176 to 2.4664 | 2.4377 | 2.4346 | 2.4316 | 2.4424 | met, schematic |
| Q_enh | 25 to 40 | 33.2 | 31.0 | 31.8 | 28.4 | met, schematic |
| Gain at f0 (dB) | at least 6 | 10.76 | 10.13 | 9.14 | 11.04 | met, schematic |
| Ring-down at the recorded code (dB) | at least 1 | 20.2 | 21.5 | 21.2 | 23.5 | met, schematic |
| Ring-down at the next code (dB) | at least 1 | 18.3 | 16.3 | 20.7 | 17.7 | met, schematic |
| IIP3 (dBm) | at least -25 | -13.3 | -16.3 | -7.3 | -17.3 | met, schematic |
| Rejection at 2.142 GHz (dB), function | at least 14 | 18.5 | 17.7 | 17.7 | 17.4 | met, schematic |
| Q_enh sigma/mean, 20 mismatch samples | at most 0.05 | 0.0073 | | | | met, schematic |
| Power (mW) | at most 7.2 | 5.42 | | | | met, schematic |
| Model Q_enh error (%) | at most 15 | | | | | pending, no model yet |
| Noise figure (dB), stretch | at most 12 | 14.6 | 14.6 | 15.5 | 13.2 | missed, schematic |
| High Q_enh, stretch | 55 to 70 | 64.5 | | | | met, schematic |
| High-Q ring-down (dB), stretch | at least 1 | 10.5 | | | | met, schematic |

The project adds rows of its own. Two hold the trim bench, which repeats the
code search on the netlist being judged. The search gave the recorded codes
at all four corners, and the bank codes were 14, 5, 5 and 26, inside the
allowed 3 to 28. A third keeps the ring bench's kick at or below 20 mV on
the tank, so that the pair stays linear. It was 8.5, 8.5, 7.6 and 9.8 mV.

The rows still open, and every part of the specification not built yet,
are listed in `signoff/pending`, which the sign-off run prints.

## 3 Ports

The filter `qlc_filter` has the ports below. The trim pins are static.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, also the inductor centre tap |
| vss | ground | substrate and sources |
| inp, inn | input | RF input from a 100 ohm differential source, AC-coupled inside |
| outp, outn | output | buffered tank voltage, each side loaded by 200 fF |
| iref | input | 25 uA reference current sunk by the filter |
| fcode0 to fcode4 | input | bank code, fcode0 the LSB, 1 adds capacitance and lowers f0 |
| qcode0 to qcode3 | input | tail code, qcode0 the LSB, 1 adds tail current and raises Q |

## 4 Use

Two commands do everything on a fresh machine:

```
make sim      # the whole filter at typical: f0, Q_enh, gain and power
make check    # pytest, then the whole sign-off run
```

`make trim` searches the codes again at every corner and rewrites
`trim/codes.spice`, `make sizing` reruns the sizing script, and `make plots`
redraws the figures in `doc/` from the last sign-off run.

The project needs the sign-off command `signoff`, which is part of the
machine image and holds every figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. ngspice 45 with the
SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and
matplotlib for `make plots` are also needed. `.ci/run` installs the Python
packages and any missing Debian package, then calls `make check`.

## 5 Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, and the sizing script's output |
| `benches/` | ngspice decks and their shared fixture |
| `qlc/` | sizing, Q extractor, tone fitting, trim search and plots |
| `trim/` | the recorded codes, generated by `make trim` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite and the planted faults |
| `doc/` | design review, design notes and figures |

The two figures were drawn by `make plots` from the same run as the table:
`doc/response.png` (the trimmed response at each corner) and
`doc/q_tail_code.png` (Q against the tail code at each corner's bank code).
