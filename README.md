# dap_qlc_bandpass

A Q-enhanced LC bandpass filter for the 2.4 GHz ISM receiver of a low-power
SKY130 radio, placed between the LNA and the mixer. It is hard IP centred at
2.442 GHz. A centre-tapped 5 nH inductor with Q0 = 15 sets the tank loss, a
cross-coupled NMOS pair cancels part of it, and two trim codes set the
enhanced Q to about 30 and f0 to within 1% at every corner. The codes are
static pins, or the filter finds them itself from the radio's 32 MHz
reference in a calibration mode run by the controller `qlc_cal`. The whole
filter takes 5.1 mW at 1.8 V. The core (input transconductor, pair, tail DAC,
bank and C_PC) is drawn by a klayout.db script and every figure below comes
from its extracted netlist, with the other blocks as schematics.

The sizes follow the parallel-form procedure of *A Q-Enhanced LC Bandpass
Filter Using CAIRO+* (Belfort, Beilleau, Aboushady, Louërat and Catunda,
IEEE, 2009), Section II. The inductor's pi-model is turned into its parallel
equivalent, the pair is sized for its net conductance Gm0 = Gm - Gds, and the
fixed capacitor is C_PC = 1/(w0² Lp) - Cpar. `qlc/sizing.py` carries out
these steps with the kit's device models and writes `cells/qlc_sizing.txt`.
It sizes the pair for gm/Id = 18.5 at the typical code and the tail DAC from
the two ends of the corner ranges, and it sets C_PC from the f0 of the filter
with the extracted core, so that the drawn wiring is part of Cpar.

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
                  |   qlc_cal_tail <-- en_fine, en_ext, en_strong
                  +---- qlc_cap_bank ----+ <-- fcode[4:0]
                  |                      |           5-bit switched MIM
                  +---- qlc_kick --------+ <-- kick
                  |                      |
             qlc_buffer             qlc_buffer       source followers
                  |                      |
                outp (200 fF)          outn (200 fF)
                  |                      |
                  +---- qlc_divider -----+ <-- en_div, div_clear --> div_clk

  iref --> qlc_bias --> nbias, ncas, vcm             cascode mirror
  refclk, cal --> qlc_refdet --> ref_alive           reference-alive detector

  refclk, rst_n, cal, code_sel, div_clk, ref_alive
      --> qlc_cal --> fcode, qcode, cal-mode enables, cal_done, cal_fail
```

## 2 Results

The table gives every row of the specification with the figures of a
`make check` run of this revision on a clean clone (`signoff run
signoff/qlc_bandpass.toml`). Every figure comes from the extracted netlist of
the drawn core, with the bias block, the two buffers and the calibration
blocks as schematics, in ngspice at the trim codes recorded in
`trim/codes.spice` on the same extraction. The sign-off command labels such a
mixed run "on the schematic", and its log names `qlc_core` as extracted by
Magic. The model row compares the model with an AC run of the same netlist in
the model bench.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| f0 (GHz) | 2.4176 to 2.4664 | 2.4488 | 2.4398 | 2.4367 | 2.4448 | met, extracted |
| Q_enh | 25 to 40 | 29.9 | 33.3 | 30.6 | 29.6 | met, extracted |
| Gain at f0 (dB) | at least 6 | 9.73 | 10.64 | 8.74 | 11.21 | met, extracted |
| Ring-down at the recorded code (dB) | at least 1 | 22.6 | 20.1 | 21.8 | 22.9 | met, extracted |
| Ring-down at the next code (dB) | at least 1 | 19.9 | 16.6 | 19.8 | 19.2 | met, extracted |
| IIP3 at -35 dBm a tone (dBm) | at least -25 | -18.8 | -19.5 | -18.1 | -19.4 | met, extracted |
| Rejection at 2.142 GHz (dB), function | at least 14 | 17.8 | 18.5 | 17.7 | 17.6 | met, extracted |
| Q_enh sigma/mean, 20 mismatch samples | at most 0.05 | 0.0112 | | | | met, extracted |
| Power (mW) | at most 7.2 | 5.11 | | | | met, extracted |
| Model Q_enh error (%) | at most 15 | 2.88 | 2.97 | 2.47 | 3.24 | met, model against extracted |
| Noise figure (dB), stretch | at most 12 | 14.6 | 14.6 | 15.5 | 13.4 | missed, extracted |
| High Q_enh, stretch | 55 to 70 | 68.4 | | | | met, extracted |
| High-Q ring-down (dB), stretch | at least 1 | 10.1 | | | | met, extracted |

The noise figure misses its stretch row after three recorded attempts on the
input stage (`doc/design_notes.rst`, note 21). The attempts that meet it on
the schematic take the small-signal IIP3 at ff_cold below -25 dBm, so the
stage is unchanged.

The kick and the divider put about 9 fF on each tank node and each output,
which moved f0 down by 0.27% at tt, so the codes were recorded again with
`make trim` and `make crossings` (bank codes 13, 5, 5 and 25). The project's
own rows of the trim search, its range (1/Q at tail code 0 at least 0.0416,
at code 15 at most 0.0162), its step (21.1% at most), the ring bench's kick
(7.6 to 9.6 mV) and late swing, and the ring-down over 20 mismatch samples at
ff_cold are held in the same run. The calibration blocks have rows of their
own at every corner: the strong setting's swing at bank codes 0 and 31 (at
least 176 mV at ss_hot), the kick (16.1 to 20.4 mV, at most 11.2 fF a
node), the divider (division by 16 from a 50 mV tone at 2.1 and 2.9 GHz, no
edge with the tank quiet, at most 8.5 fF a node and 0.011 uA when off), the
detection's noise rows (section 3) and the reference-alive detector.

The model, `qlc/model.py`, evaluates the parallel form from block
simulations at each corner: operating points of the pair on its own DAC at
every tail code, AC runs of the bank unit on and off, the input stage, the
buffers with their loads and the C_PC plates, and the wiring capacitance of
the extracted core, and the static kick and the disabled divider on the tank
and the outputs. Its bench meets the model_q row at every corner in the same
run (2.47 to 3.24%), and its own f0 at the recorded codes lies in the 1%
window (row model_f0, 2.4285 to 2.4419 GHz). The model's tables
(`doc/tables/model_*.rst`, `make model`) were recorded before the calibration
blocks were added and were not run again. At the tt codes of that record
Q_enh drifts from 82.7 at -40 C to 22.4 at 85 C on the transistors, which is
why the filter calibrates itself.

The drawn core has its own configuration, `signoff/qlc_core.toml`, in which
it passes the kit's KLayout DRC deck and Magic's DRC with zero errors, LVS
against `cells/qlc_core.spice`, and the bank's reach (verdict SIGNOFF PASS).
At tail code 0, f0 at bank code 0 is 2.538 GHz or more and at code 31
2.386 GHz or less at every corner, outside the 2.4176 to 2.4664 GHz window at
both ends. The core measures about 59 by 254 um (14977 um2).

The crossings of the corner ranges (ss at 1.98 V and -40 C, ff at 1.62 V and
85 C, and ss devices with low passives at 1.62 V and ff devices with high
passives at 1.98 V, each at -40 C and 85 C) run in
`signoff/qlc_crossings.toml` at their own recorded codes, with the
calibration chain and the calibration blocks' rows at each
(`doc/tables/crossings.rst` holds the trim, ac, ring and power figures of
`make crossings`).

The sweeps too long for the sign-off run were recorded on the same extracted
core with `make records`, before the calibration blocks were added to the
tank, and were not run again for this revision. Over 100 mismatch samples at tt, Q_enh has a
sigma/mean of 1.6% (`doc/tables/mismatch_tt.rst`). The IIP3 with -45 dBm
tones is -22.2 dBm at tt and -22.3 dBm at ff_cold, 2.7 dB inside the row, and
it reads about 2 dB better at the row's -35 dBm, because the third-order
slope does not hold above about -40 dBm (`doc/tables/iip3_levels.rst`). At
tail code 0 the bank spans 2.54 to 2.11 GHz at ss_cold and 2.80 to 2.39 GHz
at ff_cold, 0.44 to 0.73% a code (`doc/tables/bank_sweep.rst`). Q against
every tail code at every corner and crossing is in
`doc/tables/q_tail_code_qlc_bandpass.rst` and
`doc/tables/q_tail_code_qlc_crossings.rst`.

The planted faults run in the same runs. The controller whose enables ignore
the reference-alive detector fails controller_failures. The controller that
searches the threshold at the middle bank code (review R21) fails the
controller's testbench with 130 failed checks in the clean-clone run, the shortest bench that
catches it; on the filter it picked tail code 4 at ss_cold, where Q_enh is
50.3, and failed cal_q in the clean-clone runs before this revision. C_PC drawn
and netlisted at
its schematic-only size fails f0, the DAC's bit-3 units marked as bit 0 in
both views fail ring_next, the bank plates drawn and netlisted at 3.15 um
instead of 3.315 um move the model's f0 out of its window (row model_f0), and
the via missing from the tail trunk fails the core's LVS, and the divider
given back its seven-stage limiter fails the noise ratio (0.045 at ss_cold)
and the seeded bench (4 to 6 edges with the tank quiet). The first filter's bank fault, which patches the bank's netlist
alone, can no longer move a figure of the extracted core and stays in as a
listed miss.

The rows still open, and every part of the specification not built yet,
are listed in `signoff/pending`, which the sign-off run prints.

The clean-clone run of `.ci/run` on this revision took 271 CPU-minutes and
42.4 minutes of wall time for the three configurations on 8 cores
(qlc_bandpass 142 on 4 cores, qlc_crossings 129 on 4, qlc_core 1 on 1), and
43 minutes and 274 CPU-minutes in all, against a budget of 200 CPU-minutes
and 35 minutes. That budget is listed in `signoff/pending`. The CPU minutes
by bench are in `doc/tables/cpu_minutes.rst` (`make cpu-table`), led by the
cal_confirm bench's whole-filter detection transients (111 minutes over the
ten corners).

## 3 Calibration

The filter can find its own codes from the radio's 32 MHz reference, because
a die does not know its corner and Q_enh at a fixed code drifts out of its
band with temperature (section 2). The controller `qlc_cal` runs the steps of
the datasheet, section 12: f0 is counted first at a strong tail setting far
above threshold, the oscillation threshold is then searched in half units at
the final bank code with a kick and the divider, and the working tail code
follows from the detected threshold by a fixed line. A reset, `cal` falling
or a stopped reference turns every cal-mode enable off at once and returns
the trim inputs to the pin codes. The radio must mute the LNA and keep the
reference running during a calibration, and calibrate again after the
temperature step given in the datasheet or a change of the supply.

The calibration blocks sit beside the drawn core as schematics: the tail's
half unit, 16-unit extension and 32-unit strong group (`qlc_cal_tail`), the
kick (`qlc_kick`), the divide-by-16 (`qlc_divider`) and the reference-alive
detector (`qlc_refdet`). A calibration lasts hundreds of microseconds, so it
is judged by a chain at every corner and crossing: AC runs of the filter on
the netlist judged give the strong oscillation's frequency at every bank
code and the AC threshold, `trim/calibration.txt` gives the transistor
transients too long for CI (the strong oscillation's offset and the
threshold as the divider detects it, `make calibration`), the controller's
RTL runs in Icarus against a tank model built from both, and the filter is
then simulated on transistors at the codes that it chose. The cal_confirm
bench repeats the recorded transients on the netlist judged, with the same
deck and seed.

### 3.1 Detection against noise

The tank counts as growing only when the divider gives at least four
divided edges in the late window, and the divider's toggle stages are held
in reset (`div_clear`) until that window opens. The divider decides at the
clock of its first latch, whose gates are biased apart by an offset, so its
decision amplitude T on the tank is that offset over the gain from the tank
to the latch clock. Its limiter has three stages, so T lies well above the
noise: the ratio of the offset to the rms noise at the latch clock, from
`.noise` of the filter in calibration mode over 10 MHz to 8 GHz, must be at
least 6 with the tank quiet and two half units below the detected setting
(bench `detect_noise`). A transient of the buffers and the divider on a tank
that carries its own noise as a seeded current, with the divider's input
noise beside it, both sized from `.noise` (bench `detect_seeded`), must give
no edge with the tank quiet (three seeds) and two half units below the
detected setting after a 25 mV kick, and at least four at the detected
setting after a 12 mV kick. Every transient of the detection in
`make calibration` and in cal_confirm carries the tank's noise as a seeded
sum of 501 sine currents over 2.2 to 2.7 GHz, sized from `.noise`, which
unlike a sampled source sets no breakpoint.

The table gives the detection's noise budget from the clean-clone run of
`.ci/run` on this revision (benches `detect_noise`, `kick` and
`detect_seeded`, extracted core with the other blocks as schematics). The
noise is rms, the tank's over 2.1 to 2.9 GHz and the latch clock's over
10 MHz to 8 GHz.

| Corner | T (mV) | Tank noise, below (mV) | Clock noise, quiet / below (mV) | Ratio, quiet / below | Kick (mV) | Kick / T | Seeded edges, quiet / below / detected |
|---|---|---|---|---|---|---|---|
| tt | 17.2 | 1.12 | 13.5 / 17.3 | 12.5 / 9.7 | 17.7 | 1.02 | 0 / 0 / 10 |
| ss_cold | 12.8 | 0.98 | 17.1 / 20.7 | 9.1 / 7.5 | 20.0 | 1.56 | 0 / 0 / 10 |
| ss_hot | 19.6 | 1.60 | 16.4 / 21.1 | 10.0 / 7.8 | 18.5 | 0.95 | 0 / 0 / 10 |
| ff_cold | 12.6 | 0.90 | 11.8 / 15.8 | 12.9 / 9.6 | 16.1 | 1.26 | 0 / 0 / 10 |
| ss_cold_hv | 11.6 | 0.84 | 20.4 / 24.0 | 8.9 / 7.6 | 24.4 | 2.10 | 0 / 0 / 10 |
| ff_hot_lv | 27.7 | 2.22 | 8.0 / 14.6 | 19.1 / 10.5 | 12.4 | 0.45 | 0 / 0 / 10 |
| ss_low_cold | 15.4 | 0.97 | 9.5 / 12.3 | 13.3 / 10.3 | 13.4 | 0.87 | 0 / 0 / 10 |
| ss_low_hot | 22.8 | 1.49 | 9.5 / 12.9 | 14.4 / 10.5 | 12.4 | 0.54 | 0 / 0 / 10 |
| ff_high_cold | 10.7 | 0.98 | 20.0 / 26.6 | 9.8 / 7.4 | 24.1 | 2.25 | 0 / 0 / 10 |
| ff_high_hot | 21.1 | 1.77 | 15.1 / 23.1 | 14.0 / 9.1 | 22.8 | 1.09 | 0 / 0 / 10 |

The ratio is at least 7.4 at every corner and crossing. The kick reaches
1.5 T only at ss_cold, ss_cold_hv and ff_high_cold, and this row of the
project's own stays in `signoff/pending` after three recorded attempts
(`doc/design_notes.rst`, note 32): at ff_hot_lv and ss_low_hot the tank's
own noise asks for more T than the weakest kick allows. Where T lies above
the kick, the tank must grow past T in the window, so the detected setting
is the first above the AC threshold, 0.3 to 1.0 half units above it.

### 3.2 Calibrated figures

The table gives the codes that the controller chose and the filter's figures
at those codes, from the calibrate bench of the same run, on the extracted
core with the other blocks as schematics.

| Corner | Bank code | Tail code | Threshold (half units) | f0 (GHz) | Q_enh | Gain (dB) | Ring-down, code / next (dB) | Time (cycles) |
|---|---|---|---|---|---|---|---|---|
| tt | 13 | 5 | 30 | 2.4488 | 29.92 | 9.73 | 22.6 / 19.9 | 1484 |
| ss_cold | 5 | 2 | 18 | 2.4398 | 33.26 | 10.64 | 20.1 / 16.6 | 1484 |
| ss_hot | 4 | 9 | 44 | 2.4533 | 31.94 | 9.17 | 21.2 / 19.2 | 1484 |
| ff_cold | 26 | 2 | 19 | 2.4332 | 29.17 | 11.06 | 22.9 / 19.2 | 1484 |
| ss_cold_hv | 5 | 2 | 17 | 2.4451 | 34.23 | 11.13 | 19.7 / 16.1 | 1484 |
| ff_hot_lv | 24 | 10 | 47 | 2.4493 | 30.56 | 9.70 | 22.2 / 20.1 | 1484 |
| ss_low_cold | 25 | 3 | 21 | 2.4363 | 32.89 | 11.61 | 20.3 / 17.0 | 1484 |
| ss_low_hot | 24 | 11 | 52 | 2.4441 | 30.30 | 9.53 | 22.3 / 20.4 | 1484 |
| ff_high_cold | 6 | 2 | 17 | 2.4396 | 33.60 | 11.17 | 19.9 / 16.2 | 1484 |
| ff_high_hot | 5 | 8 | 40 | 2.4526 | 30.74 | 9.01 | 22.1 / 19.8 | 1484 |

Every calibrated row is met at the four corners and the six crossings: f0
within 0.47% of 2.442 GHz, Q_enh from 29.2 to 34.2, ring-down at the chosen
and the next code, and 1484 reference cycles (46 us) against 9600. The map
`(17 s - 153) >> 6` was fitted on the four locked corners alone and picks
the same codes at the six crossings, which it was not fitted on
(`doc/tables/cal_map.rst`). The controller's testbench passes every case
with no failure, the lone-edge and three-edge cases included, its longest
calibration taking 1748 cycles, and the flow routes it on sky130hd with
setup and hold slack of at least 0.119 ns at the slow and fast corners and
no DRC or antenna violation (8810 um2). Two faults are planted in the
controller: a threshold searched at the middle bank code (review R21) and
enables that ignore the reference-alive detector, both of which the
testbench catches (section 2).

The records too long for CI were run again on this revision. Calibrated at
27 C and held, the codes keep Q_enh between 25 and 40 from -5 C to 54 C at
tt, 3 C to 64 C at ss and -17 C to 43 C at ff, and a calibration run again at
-40 C or 85 C gives Q_enh from 28.0 to 33.8 (`make cal-temperature`,
`doc/tables/cal_temperature.rst`), so the radio must calibrate again once
the temperature has moved by 15 C, or the supply has moved, since the last
calibration. The temperature lines of
`trim/calibration.txt` and their corner tables in `tests/cases/cal/` come
from that record. The controller's RTL was co-simulated with the filter on
transistors at tt (`make cosim`, `doc/tables/cosim.rst`, noise-free): its
first count read 37 divided edges against 37.6 expected, and its verify
test gave 10 divided edges in the late window at the detected setting 30
and none at 29, as the record predicts. The detection over five noise seeds
(`make detect-seeds`, `doc/tables/detect_seeds.rst`) detected 30 half units
at tt and 17 at ss_cold_hv with every seed, a spread of 0 against the one
half unit allowed.

## 4 Ports

The analog cell `qlc_filter` has the ports below. The trim inputs take the
pin codes, or the controller's outputs when the calibration is used.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, also the inductor centre tap |
| vss | ground | substrate and sources |
| inp, inn | input | RF input from a 100 ohm differential source, AC-coupled inside |
| outp, outn | output | buffered tank voltage, each side loaded by 200 fF |
| iref | input | 25 uA reference current sunk by the filter |
| fcode0 to fcode4 | input | bank code, fcode0 the LSB, 1 adds capacitance and lowers f0 |
| qcode0 to qcode3 | input | tail code, qcode0 the LSB, 1 adds tail current and raises Q |
| en_fine, en_ext, en_strong | input | calibration tail units (half a unit, 16 units, 32 units), 0 in filter mode |
| kick | input | each edge kicks the tank by 12 to 25 mV differential, static in filter mode |
| en_div | input | divider enable, 0 in filter mode |
| div_clear | input | holds the divider's toggle stages in reset while high, between the controller's tests |
| div_clk | output | tank divided by 16, rail to rail, into the controller |
| refclk | input | 32 MHz reference, for the reference-alive detector |
| cal | input | calibration in progress, enables the reference-alive detector |
| ref_alive | output | 0 within 500 ns of the reference stopping |

The controller `qlc_cal` (`rtl/qlc_cal.sv`) has the ports below. Its cal-mode
outputs drive the filter's ports of the same names.

| Port | Direction | Description |
|---|---|---|
| refclk | input | 32 MHz reference from the radio's crystal |
| rst_n | input | asynchronous reset, active low |
| cal | input | a rising edge starts a calibration, 0 holds the result |
| code_sel | input | 1 takes the calibrated codes while they are valid |
| ref_alive | input | from the filter's reference-alive detector |
| div_clk | input | from the filter's divider |
| fcode_pin[4:0], qcode_pin[3:0] | input | static pin codes |
| fcode[4:0], qcode[3:0] | output | to the filter's trim inputs |
| cal_done | output | calibrated codes valid |
| cal_fail | output | the calibration failed, the pin codes are in use |
| en_strong, en_ext, en_fine, en_div, kick | output | to the filter, each the AND of its state with cal, rst_n and ref_alive |
| div_clear | output | to the filter, high through the threshold search except while a late window is open |

## 5 Use

Two commands do everything on a fresh machine:

```
make sim      # the whole filter at typical: f0, Q_enh, gain and power
make check    # pytest, the layout, then every sign-off configuration
```

`make sim` draws the core first, because every bench simulates its
extraction. `make layout` draws the core into `build/gds/qlc_core.gds` and
`doc/qlc_core_layout.png`. `make trim` searches the codes again at the four
corners and rewrites `trim/codes.spice`, and `make crossings` does the same at
the six crossings and runs their benches. `make calibration` records the
calibration's transistor transients at every corner and crossing into
`trim/calibration.txt` and the corner tables of the controller's testbench
into `tests/cases/cal/`, with the tank's seeded noise in every detection
transient, and `python3 -m qlc.calibrate fit` fits the map on the four locked
corners into `doc/tables/cal_map.rst`. `make detect-seeds` repeats the
detection over five noise seeds at tt and ss_cold_hv. `make cal-temperature`
calibrates at 27 C, holds the codes at -40 C and 85 C and calibrates again
there. `make rtl` runs the
controller's testbench and `make flow` its place and route. `make sizing`
reruns the sizing script, which needs the extraction of the drawn core
(`signoff extract signoff/qlc_bandpass.toml qlc_core`). `make records` reruns
the sweeps that are too long for the sign-off run (the bank at the cold
corners, 100 mismatch samples, the IIP3 over input level and the crossings),
each into a generated table in `doc/tables/`. `make datasheet` reruns the
model over every corner and over temperature (`make model`), reruns the ac
and iip3 benches for the figures (`make plots`) and puts the last sign-off
run's results into the datasheet, so it needs a `make check` run first.
`make cpu-table` writes the CPU minutes of the last `make check` by
configuration and bench into `doc/tables/cpu_minutes.rst`. Each long target
prints one line a corner as it finishes.

`make check` runs the three sign-off configurations at once, each on its
share of the cores in proportion to its CPU time, with one ngspice process a
bench, so no more processes run than there are cores. It prints the wall and
CPU time of each when they end; `.ci/run` also prints those of the whole run.

The project needs the sign-off command `signoff`, which is part of the
machine image and holds every figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. ngspice 45 with the SKY130
kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys, OpenROAD and the OpenROAD
flow scripts at `$FLOW_HOME`, Python 3.11 with numpy, pytest, matplotlib and
the klayout module are also needed. `.ci/run` installs the Python packages and
any missing Debian package, checks that the image's tools are there, runs
`make sim` and then calls `make check`.

## 6 Layout

The core measures about 59 by 254 um. Its drawing script,
`layout/qlc_core.py`, draws every device from kit layers and places and wires
each block by explicit coordinates. The two tank nodes run as a symmetric
pair of lines, tankp left of the centre line and tankn right of it, from the
bottom edge (where the inductor and the buffers connect) on met4 over the
pair and DAC, and on met3 through the bank, which uses them as its plates'
bottom plates, up to the input transconductor at the top.

| Block | Matching |
|---|---|
| cross-coupled pair | common-centroid ABBA row, four 4.5 um fingers a device, a dummy gate at each end |
| tail DAC | one row of 17 identical units, bit 0 in the middle, the two base units beside it, bits 1 to 3 outwards, a dummy unit at each end |
| bank | one column of 31 unit cells, each symmetric about the centre line, bit 4 outermost at both ends and bit 0 in the middle |
| input pair | four rows of five two-finger islands (ABABA, BABAB, BABAB, ABABA) with a dummy at each row end |
| C_PC | two 10.71 um plates of opposite orientation, one on each tank line |

Every port is labelled on metal in the top cell, the bias and control ports
on the left edge, inp and inn at the top and the tank ports at the bottom.
The pair's tail leaves on met4 between the two tank lines to a port at the
bottom edge, where the calibration's tail units join it. Those units, the
kick, the divider and the reference-alive detector are not drawn yet and are
simulated as schematics with estimated wire loads.

## 7 Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, and the sizing script's output |
| `rtl/` | the calibration controller in SystemVerilog, one module a file |
| `flow/` | the controller's OpenROAD flow: configuration, constraints and script |
| `benches/` | ngspice decks and their shared fixture |
| `layout/` | the drawing script of the core |
| `qlc/` | sizing, model, Q extractor, ring-down and tone measures, trim search, calibration chain, controller runs, records and plots |
| `trim/` | the recorded codes (`make trim`, `make crossings`) and the calibration's transistor figures (`make calibration`) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest suite, the controller's testbench in `tests/rtl/`, its tables in `tests/cases/cal/` and the planted faults |
| `doc/` | datasheet, design review, design notes, generated tables and figures |

The datasheet, `doc/datasheet.rst`, carries the figures: the trimmed
response at each corner, Q and f0 against the codes with the model over the
transistors, the drift over temperature at the tt codes, the two-tone output
spectrum (all from `make datasheet`) and the layout (`make layout`).
