============
Design notes
============

Each design failure met while building the filter is kept here with its cause
and fix. Figures come from ngspice on the schematic netlists at the typical
corner unless a corner is named.

1 Input pair loaded the tank
============================

The first input pair (nfet_01v8, W = 60 um, L = 0.15 um) put 151 uS of
differential conductance on the tank, about 17% of the inductor's own loss.
Most of it was the drain conductance of the short device, and the rest came
back through Cgd into the gate, which the coupling capacitor does not hold at
AC ground. The length was raised to 0.25 um (W = 100 um), which brought the
loading to about 110 uS. The remaining loss is named in the sizing script and
cancelled by the pair.

2 Cross-coupled pair too strong
===============================

The first pair (W = 12 um, L = 0.15 um) ran at gm/Id near 15 at the tail's
base current. Q rose from 27 at tail code 0 to 73 at code 2 and the tank
oscillated from code 4 at typical. The pair was cut to W = 5 um, L = 0.25 um,
which holds gm/Id near 8 at the typical code and gives about 3 units of Q a
code at typical.

3 Mirror ratio and headroom
===========================

A sink of 48 um copied from a 2 um reference carried 12% more than its ratio,
because the narrow reference has a different threshold, and at that density
the sink needed 0.26 V of Vdsat, which the tail DAC cannot spare at ss_cold.
The reference unit became W = 8 um, L = 1 um (Vdsat 0.15 V at 25 uA) with a
W = 4 um, L = 0.5 um cascode, and every sink in the filter is a whole number
of these units.

4 Gain short at f0
==================

With the degeneration sized for gm_eff = 3.5 mS at DC, gm_eff at 2.442 GHz
was 2.97 mS, 82% of the DC value, because the coupling capacitor forms a
divider with the gate and the source node carries capacitance. The coupling
MIM was raised from 0.5 to 1 pF and Rs was cut to the floor gm Rs = 1.3. The
sizing script now applies the measured ratio and the floor.

5 Bank loss at the top code
===========================

The bank's loss at code 31 is 240 uS at ss, 85 C and cap high, while the
bank was first aimed at 40 uS. The switch sets the limit, because a wider
switch lowers its on-resistance but adds off capacitance that shrinks the
step below 10 fF. The bank was kept at a 6.75 um switch. A cap-high die
records a low bank code (5), where the bank loss is about 25 uS, and the
ff_cold die, which records code 26, loses 56 uS at code 31.

6 Tail DAC out of headroom at ss_hot
====================================

At ss_hot the first pair (W = 5 um, L = 0.25 um) needed 1.22 V of Vgs at the
top code, so the tail node fell to 0.40 V and the DAC cascode left
saturation. Q rose only from 31.8 at code 13 to 33.6 at code 15. The pair was
moved into moderate inversion (note 9) and the top current cut to 0.25 mA.
At ss_hot and code 15 its Vgs is now 0.90 V and the tail sits at 0.72 V,
where the DAC's cascode and sink keep 0.16 V and 0.12 V above their
saturation voltages (operating point of the schematic, ac bench deck).

7 Coarse Q steps at the cold corners
====================================

With the first pair, tail code 0 gave Q of 31.0 at ss_cold and 28.4 at
ff_cold, and each code added about 30%, so a shift from extraction or a
stronger die could not be trimmed out. The re-centred trim of note 9 gives at
most Q = 24.4 at code 0 and a largest step of 23% at every corner and
crossing.

8 Simulator hazards
===================

ngspice selects the model bin of a multi-finger device by its total width
unless ``ngbehavior=hsa`` is set, and at ff, -40 C a bank switch drawn with
nf = 2 then took a bin that fails its parameter check. The sign-off command
sets ``hsa``, and the sizing script writes the same ``.spiceinit`` for its own
runs. The bank switches are separate single-finger lines.

A ``.param`` is not visible to the ngspice control language, so the ring and
high-Q benches carry the code they switch to on a dummy voltage source and
read it back before ``alterparam``.

A ternary ``.param`` expression is evaluated in every branch, so a name that
is undefined in a branch not taken still stops the run. A corner with no
recorded trim code therefore gets the code -1, and a guard source in
``trim/codes.spice`` divides by zero on it, which stops that corner's run and
no other.

9 Trim range too narrow for the crossings
=========================================

The plan sized the pair for gm/Id of about 14.6 (W = 9.25 um, L = 0.25 um).
Swept with an ideal tail current on the schematic, that pair needs 41 uA for
Q = 26 at ss, 1.98 V, -40 C with high passives, and 380 uA for Q = 38 at ss,
85 C with low passives, a ratio of 9.3. A 4-bit DAC then needs a base of
about 1.6 units, and the step near the target reaches 28 to 30% at the cold
crossings. A wider pair raises gm/Id at the cold end less than at the hot
end, because gm/Id cannot pass its weak-inversion value, and the ratio falls.
The pair became W = 18 um (gm/Id 18.5 at the typical code), the DAC 17 units
of 15.6 uA with two always on, and the range at every corner and crossing is
now Q of 24.4 or less at code 0, 45 or more (or unstable) at code 15, and
23% at most a step. Width beyond 18 um gave less than 2% more range. The
IIP3 at Q = 31.6 moved by less than 1.5 dB between the two widths.

10 DAC units below their ratio
==============================

At tt the DAC gives 117 uA at code 6 against 125 uA nominal, 6% low. The
unit sink (W = 5 um) falls in another model bin than the 8 um reference of
``qlc_bias``. The units match each other, which is what the trim needs, and
the range above was measured with the real DAC, so the ratio was left as it
is.

11 Pair capacitance taken from cgg
==================================

The sizing script first counted the cross-coupled pair as cgg/2 of one
device, 11 fF. The floating Cgd sits across the whole tank swing and the
drain junctions add to it, and an AC run of the pair gives 28.5 fF. C_PC came
out 17 fF large, which put the typical bank code at 12 instead of 14. The
script now takes the pair's capacitance and conductance from an AC run of the
``qlc_negm`` cell, and its conductance agrees with (gm - gds)/2 to 0.5%.

12 Ring-down read from peaks
============================

Half the peak-to-peak swing in a window depends on where the crests fall,
and between the two windows that phase changes by 0.42 of a period, which
moves the decay by up to 0.8 dB at Q = 33. The ring post script takes the
RMS about the mean over each 4 ns window instead, which leaves about 1/(2Q)
of the power, 0.07 dB at Q = 33. The late swing is still read as half the
peak-to-peak, so that a clipped limit cycle shows its full size.

13 Primitive faults found in the block layouts
==============================================

Two of the layout script's own device primitives passed DRC in their first
test cell and failed in the blocks. ``tap()`` left only 0.06 um of tap past
its end licons, which Magic's licon.7 rule rejects on a narrow strip, where it
asks 0.12 um in one direction. ``mim()`` placed its via3 array 0.14 um inside
the capm while met4 stops 0.10 um inside it, so the outer vias had 0.06 um of
met4 where 0.065 um is the minimum. The 5 um test plate had passed only
because its vias happened to fit. Both primitives were corrected at the
source. Neighbouring devices also left their implants closer than the
0.38 um nsdm and psdm spacing, which only KLayout's deck reports, so every
block draws one implant over each row of devices.

14 MIM corners and the tank lines
=================================

Magic rejects met3 within 1.34 um of a capm (capm.11) unless it is part of the
plate's own surround. The bank passes because its tank lines are exactly as
wide as the plates' surround. The C_PC plates first overlapped the tank line
by 0.27 um, which left a notch in the line's edge above the capm, and a
narrow tank stub to the input stage came within 1.0 um of a plate corner. Each
C_PC plate now meets its tank line edge to edge, and the input stage sits
4 um above the plates.

15 Tank wiring of the drawn core
================================

With the core drawn, f0 at the typical codes fell from 2.446 GHz on the
schematic to 2.354 GHz, 3.6% low, which is about 67 fF of differential
capacitance. The extraction puts 32 fF directly between the tank nodes
(mostly the C_PC plates' fringe, which Magic extracts beside the MIM device),
30 fF from each tank node to the substrate, 17 fF to the input pair's sources
and 1.3 fF from each bank plate to its own far plate. The schematic wire
loads had allowed 10 to 14 fF a side. The sizing script now sets C_PC from
the f0 of the filter with the extracted core at bank code 14 and the typical
tail code, and C_PC came down from 551 fF (11.59 um plates) to 472 fF
(10.71 um plates). The recorded bank codes are then 14 at tt, 5 at the ss
corners and 26 at ff_cold, as on the schematic.

16 Planted faults on a drawn core
=================================

Once the core is simulated from its extraction, a patch to a core block's
netlist alone changes only what LVS compares. The first filter's two circuit
faults were caught no more: the DAC fault no longer moved ring_next, and the
bank fault (bit 4's driver fed from fcode3) could only have failed the
extraction's match. Each circuit fault is now one slip made in the netlist
and the layout script alike, so LVS still matches and only the benches can
catch it. The DAC's bit-3 units are marked as bit 0 in both views. The bank
fault could not be carried into the drawing as one slip, because the code
track of bit 3 does not reach bit 4's driver. It stays in, and is listed in
``signoff/pending`` as a miss, and a second f0 fault was added: C_PC drawn
and netlisted at the plate side that the sizing output lists for the
schematic alone (11.65 um), which moves f0 by about 5%.

17 IIP3 moves with the test level
=================================

With the pair in moderate inversion the third-order slope no longer holds
over the whole range of levels. On the extracted core the IIP3 is -22.2 dBm
at tt and -22.3 dBm at ff_cold with -45 dBm tones, -20.0 and -19.6 dBm at the
specification's -35 dBm, and -13.2 and -11.9 dBm at -25 dBm
(``doc/tables/iip3_levels.rst``). The IM3 products grow more slowly than the
cube of the input above about -40 dBm, so the figure at -35 dBm reads about
2 dB better than the small-signal one. Both meet the -25 dBm row, the
small-signal one by 2.7 dB, which is less than the plan's aim of -20 dBm.

18 Model wiring read as shunt capacitance
=========================================

The first model read every wiring capacitor of the extracted core that
touches the tank as shunt capacitance to a still net. Its f0 was then 0.9%
high at bank code 0 and 0.5% low at code 31 against AC runs of the filter
(model bench, extracted core, all four corners). Most of those capacitors end
inside a bank unit, on its bottom plates, where they act in series with the
unit's off switch and not across the tank. Those that end inside a bank unit
or the input stage are now added to that block's own run in the model bench,
and the tank-to-tail ones to the pair's. Over the bench's spread f0 is then
within 0.5% and Q_enh within 7.6%, and at the recorded codes Q_enh is within
3.2% at every corner (``doc/tables/model_compare.rst``, ``make model``).

19 A model fault that broke the drawing
=======================================

The first slip planted for the model drew each bank plate at 2.30 um, the
size of a 12 fF plate, as if the unit's two plates were not in series. The
smaller plates moved the top of the bank's tank lines, and the drawn core
then failed KLayout's m3.3cd and Magic's met3.2, met3.3d and capm.11 rules
and LVS, so the checks of the drawing would have caught it before any
figure. A fault must be a slip that the drawing's checks pass, so the plates
are drawn and netlisted at 3.15 um instead, a slip of the digits of
3.315 um. That patch passes DRC and LVS of the core, and the model's f0 at
the recorded codes moves to 2.4728 GHz at ff_cold, outside the window, while
the model still tracks the transistors to 0.3% in f0.

20 Q drifts with temperature at a fixed code
============================================

The recorded codes hold Q_enh in its band only near their own corner's
temperature. At the tt codes, at tt and 1.8 V, the AC runs give Q_enh = 82.7
at -40 C and 22.4 at 85 C, while f0 moves by less than 0.01% (model bench
over temperature, extracted core, ``doc/tables/model_temperature.rst``). The
inductor's series resistance rises by 3e-3 per kelvin and the pair's gm per
unit of current falls, and at Q_enh/Q0 near 3 both are magnified. No row is
missed, because every corner carries its own recorded codes. A receiver that
sees the whole range must trim Q again as temperature changes, which is left
to the later tuning loop, and the datasheet gives the drift plainly.

21 Noise figure against linearity
=================================

The noise figure misses the 12 dB stretch row by 1.4 to 3.5 dB on the
extracted core. Three attempts on the input transconductor were recorded,
each on a schematic copy of the filter with C_PC at its schematic-only size
(11.65 um) and the codes searched again on that schematic. The figures below
come from the noise, iip3 and ac benches of those runs. The small-signal
IIP3 is the iip3 bench at -45 dBm a tone, where the third-order slope holds
(note 17). The baseline is the landed stage on the same schematic setup.

1. One shared tail. The two split sinks and cascodes become one of 48 units
   (1.2 mA) feeding the middle of two 140 ohm source resistors, so the sink
   noise reaches the tank as common mode. Gain and IIP3 barely move.
2. The shared tail with Rs cut to 59 ohm a side (two res_high_po of
   w = 5.73 um, l = 0.8 um in parallel). The gain rises by 2.8 to 4.0 dB,
   so the resistors, the pair, the inductor and the buffers matter less.
3. The shared tail with Rs of about 90 ohm a side (l = 1.9 um), between the
   two.

The table gives the noise figure in dB and the IIP3 in dBm at each corner.

==============================  ======  =======  ======  =======
Figure                          tt      ss_cold  ss_hot  ff_cold
==============================  ======  =======  ======  =======
NF, baseline                    14.57   14.58    15.55   13.22
NF, attempt 1                   12.78   12.08    13.96   11.30
NF, attempt 2                   10.74   9.89     11.72   9.57
NF, attempt 3                   11.58   10.79    12.67   10.28
IIP3 at -35 dBm, baseline       -20.14  -19.45   -18.95  -19.83
IIP3 at -35 dBm, attempt 1      -20.12  -19.39   -17.91  -19.96
IIP3 at -35 dBm, attempt 2      -21.27  -20.45   -20.50  -22.03
IIP3 at -35 dBm, attempt 3      -20.84  -20.08   -19.79  -21.64
IIP3 at -45 dBm, attempt 2      -24.58           -22.78  -26.86
IIP3 at -45 dBm, attempt 3      -23.67  -23.46   -21.67  -26.07
==============================  ======  =======  ======  =======

Attempt 2 meets the stretch row at every corner, by 0.28 dB at ss_hot, and
its gain (12.4 to 15.2 dB), Q_enh (29.9 to 31.0), f0, power (5.14 mW),
ring-down (18.3 dB or more) and rejection (17.4 dB or more) all hold. Its
IIP3 at the row's -35 dBm test level holds too, but its small-signal IIP3 at
ff_cold is -26.9 dBm, below the -25 dBm limit. The row passes only because
the IM3 products grow more slowly than the cube of the input at -35 dBm.
Attempt 3 keeps the same fault (-26.1 dBm at ff_cold) and misses the noise
row at ss_hot. The extracted core reads -22.3 dBm there at -45 dBm
(``doc/tables/iip3_levels.rst``).

The noise at ss_hot and the linearity at ff_cold pull the gain of the input
stage in opposite directions, and every gain that brings ss_hot below 12 dB
takes the small-signal IIP3 at ff_cold below -25 dBm. The stage is therefore
not changed, and the stretch row stays missed with its best figure on the
landed design (15.5 dB at ss_hot). Attempt 1 costs no linearity and gains
1.6 to 2.5 dB. It is the step to take when the input stage is next drawn,
because it needs the stage's sinks rewired to one tail node in the layout
and the trim recorded again on the extraction.

22 Strong setting too weak at the hot corners
=============================================

The first strong setting was the whole DAC, the 16-unit extension and 16
more units, 51.5 units above nothing. At ss_hot the AC runs of the extracted
core gave Q = -54.6 at bank code 16 and +947 at code 31, so the tank did not
oscillate at the top of the bank, where a count would have read an empty
window. The strong group became 32 units, which gives Q = -87.6 at bank
code 31 at ss_hot and a growing tank at both ends of the bank at every
corner (rows ``strong_swing_code0`` to ``strong_growth_code31``). The larger
current widens the tank swing at the cold corners (0.97 V differential at
ss_cold and 0.88 V at ff_cold), where the oscillation ran 0.14% and 0.42%
above the filter's f0 at its recorded codes, while ss_hot ran 0.36% below it
(transients at the recorded bank code on the extracted core, before the kick
and the divider were added). With 16 units the spread was 0.67% instead of
0.78%, which does not pay for a dead count at ss_hot. The count's target
takes the mean offset, and the spread adds to the bank step in the
calibrated f0.

23 Late window shorter than its synchroniser
============================================

With the late window shortened to LATE_START = 7 and TEST_END = 8 to save
transient time, every calibration of the controller's testbench failed,
because the edge flag's clear is released LATE_START cycles after the kick
and the flag reaches the controller through two flops, so edges are seen only
from LATE_START to TEST_END - 1. The window is now LATE_START = 6 and
TEST_END = 9 (edges from 188 to 250 ns after the kick, about 460 to 610 tank
cycles), and the chain's transients read the divider over exactly that
span.

24 Kick against the supply and the MIM corner
=============================================

The kick was first budgeted at 15 to 25 mV differential with at most 10 fF
on each tank node. Two 2 by 2 um MIMs driven from the rails give 12.3 mV at
the three 1.62 V corners with low passives and load each node by 11.2 fF at
the five corners with high passives, because the supply spans 1.22 times and
the plate's capacitance 1.50 times (edge growth included) against the 1.67
of the window. Nothing depends on the kick's exact size, since the
threshold is detected against the divider's own sensitivity and fitted as
detected, so the budget became 12 to 25 mV and 12 fF (rows ``kick_rise``,
``kick_fall`` and ``kick_load``). With the kick and the divider on the tank
f0 fell by 0.27% at tt, which moved the recorded codes at tt, ff_cold and
every crossing, so ``make trim`` and ``make crossings`` were run again.

25 Divider far more sensitive than the kick
===========================================

The divider toggles from well below a millivolt on the tank, so a decaying
tank keeps it running long after the kick. At tt a setting 1.2 half units
below the AC threshold (Q near 380) still gave divider edges 200 ns after a
19 mV kick, with 0.38 mV left on the tank. The detected threshold therefore
lies two to three half units below the AC one. This is the detection's
offset that the review expected, and the map is fitted on the detected
thresholds (``trim/calibration.txt``), not on the AC ones.

26 Calibration record stopped by its time-out
=============================================

The first ``make calibration`` ran all ten corners at once, each with three
detection transients in parallel, so about thirty ngspice runs shared eight
cores and each 255 ns transient with the divider took about 35 minutes
instead of 7.5. Signoff stopped the cal_record bench at its 90-minute limit
at eight corners, after their AC sweeps, strong transients and first
detection batch, and the two hot corners had failed earlier because their
threshold passes the top setting at the upper bank codes (now held above
the range, section 12 of the datasheet). The bench's limit was raised to
240 minutes, and the eight stopped runs were completed by ``python3 -m
qlc.calibrate resume``, which reads the sweeps and transients that finished
from each run's folder and simulates only the missing detection settings,
one at a time, with the same functions. The detection transients of that
record ran on the divider before its estimated plate capacitances (2 and
3 fF) were added. The cal_confirm bench repeats the detected setting and the
one below it on the final netlist in every sign-off run.

27 The map from threshold to tail code
======================================

The map is fitted on the thresholds as detected at the ten recorded corners
and crossings (``trim/calibration.txt``, ``python3 -m qlc.calibrate fit``).
For each corner the ideal tail code is where Q_enh reaches 31.6, linear
between the two codes about it in the recorded tail sweep at the final bank
code. A least-squares line gives code = 0.2881 s - 2.748, with s the
detected threshold in half units, which the controller holds as
``(18 s - 144) >> 6`` (the offset carries half a step for rounding). The
table gives the codes it picks and Q_enh there and at the next code, from
the recorded AC sweeps on the extracted core. The rows of ss_cold_hv and
ss_low_cold are from their second record (note 29); the line was fitted on
the first, and a fit on the second gives code = 0.2918 s - 2.914, or
``(19 s - 154) >> 6``. The landed map was kept, because it picks the code
nearest the ideal one at nine of the ten corners (all but ff_high_cold,
1 for 1.64), as the refitted one does (all but ss_low_hot, 12 for 11.46),
and every code it picks keeps Q_enh between 28.1 and 34.2.

============  ===  =====  ====  =====  =====
Corner        s    ideal  code  Q      next
============  ===  =====  ====  =====  =====
tt            28   5.40   5     29.91  34.09
ss_cold       16   1.68   2     33.24  40.25
ss_hot        41   8.88   9     31.94  35.39
ff_cold       18   2.43   2     29.16  34.79
ss_cold_hv    16   1.52   2     34.23  41.82
ff_hot_lv     45   10.32  10    30.55  33.79
ss_low_cold   20   2.73   3     32.89  39.30
ss_low_hot    50   11.46  11    30.29  33.11
ff_high_cold  15   1.64   1     28.05  33.59
ff_high_hot   37   8.23   8     30.75  34.38
============  ===  =====  ====  =====  =====

The count's target stays at 1221 counts (2.442 GHz over 256 reference
cycles), because the strong oscillation runs only 0.04% above the filter's
f0 on average over the ten corners, from -0.37% at ss_hot to +0.42% at
ff_cold. The detected threshold lies 0.3 to 2.3 half units below the AC
one.

28 A failed calibration read as an error
========================================

The planted controller that searches the threshold at the middle bank code
picks tail code 4 at ss_cold, where Q_enh leaves its band, but at ss_hot the
threshold at bank code 16 lies above the search range and the controller
ends in ``cal_fail``. The calibrate bench stopped there without a figure,
which signoff counts as an error of the cal_q row rather than an item going
from pass to fail, so the fault check did not count the fault as caught, and
it was listed as a miss. The bench now reports ``cal_fail`` as a figure of
its own (row ``cal_fail``, at most 0, at every corner and crossing), and
where the controller fails it judges the filter at the pin codes that it
falls back to, since ``code_sel`` takes the controller's codes only with
their valid bit. The fault still names the cal_q row, which goes from pass
to fail at ss_cold.

29 A stale detection record and a tied trim choice at the crossings
===================================================================

The clean-clone run of the crossings failed two rows. cal_confirm found that
at ss_cold_hv and ss_low_cold the recorded detected setting (15 and 19 half
units) no longer grew with the final divider in the run, because those
detection transients had run on the divider before its plate capacitances
were added (note 26). Both were recorded again (``python3 -m qlc.calibrate
record --config signoff/qlc_crossings.toml --corner ss_cold_hv --corner
ss_low_cold``), which gave 16 and 20, with the setting below not growing;
the strong offsets moved by less than 0.001%. The controller's corner tables
were written again by the same run, and its testbench passes them (``make
rtl``: 0 failures, 1748 cycles at most).

The trim bench at ff_high_cold chose qcode_high 4 where 5 was recorded. Its
rule takes the tail code whose Q_enh is nearest 62.5, and the two codes lie
9.65 and 9.53 from it (52.85 and 72.03), so a change of 0.1 in Q flips the
choice. The crossings' codes were recorded again on the landed netlist
(``python3 -m qlc.trim record --config signoff/qlc_crossings.toml``); only
that code changed. No crossing row uses qcode_high.

30 Double clocking through the logic bridge
==========================================

The first co-simulation deck read div_clk through an ``adc_bridge`` with
its low and high thresholds apart, which passes an unknown state between
them. Icarus counts both 0 to x and x to 1 as rising edges, so a flop of
the controller toggled twice on one divided edge in a short trial run. The
bridge now has a single threshold at half the supply. The d_cosim model's
own delay, 1 ns unless set, is set to 350 ps as the clock-to-output of the
controller's flops.

31 A divider that toggled on noise
==================================

The calibration's detection was first judged on noise-free transients, with
the divider made as sensitive as possible: a seven-stage limiter with a gain
of 470 from the tank to the latch clock, against a clock offset of 0.168 V,
so the decision amplitude was 0.36 mV on the tank at tt. A ``.noise`` run of
the filter in calibration mode (bench ``detect_noise``) put 1.39 V rms on
the latch clock at tt over 10 MHz to 8 GHz, most of it below 1 GHz, where the
65 MHz input coupling, the 50 MHz clock coupling and the offset loop left the
stages their full gain. The ratio of the clock offset to that noise was 0.04
to 0.48 over the four corners and six crossings, so the latch would toggle
on noise alone and the calibration would end in ``cal_fail`` on silicon.

The limiter was cut to three stages with 2.5 kohm loads, the offset loop now
closes around those three, and the clock coupling's corner moved from 50 to
250 MHz. The decision amplitude rose to 10.7 to 27.7 mV and the divider's own
supply current fell from 4.15 to 2.57 mA at tt. The figures at every corner
are in section 12 of the datasheet. The planted fault
``divider_seven_stages`` restores the landed limiter and must fail the noise
rows and the seeded bench.

32 The decision amplitude against the kick
==========================================

The decision amplitude T must stand at least six times the rms noise at the
latch clock, and the kick must be at least 1.5 T. Two half units below the
detected setting, the tank's own noise alone is 0.76 to 1.88 mV over the ten
corners, highest at ss_hot. At ff_hot_lv and ss_low_hot, where the kick is
weakest (12.35 and 12.38 mV), that noise (1.36 and 1.30 mV) already asks for
T of 8.2 and 7.8 mV, against the 8.2 mV that the kick allows, before the
divider's own noise is added. The kick cannot grow there, because it follows
vdd and the MIM corner and is bound by 12 fF on each tank node. T must
therefore follow the tank's noise over the corners within a factor of about
1.5. Three attempts were recorded, each evaluated at all ten corners with a
bench of the buffers and the divider from an ideal tank, the tank's noise
two half units below the AC threshold taken from ``.noise`` of the filter.

1. Four resistor-loaded stages with one 400 MHz coupling between the second
   and the third: T 5.4 to 23.2 mV, noise ratio 4.6 to 13.4, K/T 0.53 to
   4.5. The noise row is missed at the four cold corners with high passives.
2. A resistor-loaded input stage and three stages whose gain is a device
   ratio (an NMOS pair loaded by a PMOS diode beside a PMOS current source
   that carries most of the current), with two couplings: T 13 to 37 mV,
   ratio 10.1 to 18.7, K/T 0.34 to 1.86. The ratio-set stages spread less,
   but their couplings and the hot corners still spread T by 2.8 times, and
   with the input stage of the same kind the chain's own noise rose to 1.5
   to 3.3 mV on the tank.
3. Three resistor-loaded stages inside the offset loop, the landed design:
   T 10.7 to 27.7 mV, ratio at least 6.8, K/T 0.45 to 2.25.

A resistor-loaded stage's gain moves by a factor of 1.6 over the corners
(gm by 1.5, the load by 1.4), so three stages spread T by 2.6 times, with
its top at the hot corners with low passives, where the kick is lowest.
The landed design keeps the noise row, the gate, at every corner, and the
kick margin stays unmet where ``signoff/pending`` lists it. A decision
amplitude above the kick still finds the threshold, because a tank half a
unit above it grows by about three times within the window.

33 A divided edge at the release of the toggles
===============================================

The seeded bench found one divided edge in the late window with the tank
quiet at tt and ss_low_hot, about 0.7 ns after the toggle stages left reset.
The reset pulled the master's output low, so a clock resting high let the
open slave set the first stage as soon as the reset fell, and the edge
rippled through the other two. The master's output stage became a NAND with
the inverted reset, so a toggle leaves reset with its slave holding a high
and its output low at either clock level. The quiet runs have shown no edge
since, and every test now starts the controller's count of four from zero.

34 Seeded noise in ngspice
==========================

Four traps of ngspice 45 were met while sizing the seeded sources.

- ``.options seed`` after the sign-off header's own seed is ignored, so two
  seeds gave the same sequence. The decks set ``setseed`` in ``.control``
  before the transient.
- A current source's ``trrandom`` beside a voltage source's ``trrandom``
  came out about a hundred times too small. Every seeded noise is a voltage
  ``trrandom`` driving a transconductor, except the detection's own tank
  noise, which became a sum of sine currents (note 38).
- Each sample of a ``trrandom`` source is a breakpoint, after which ngspice
  takes a backward-Euler step that damps the tank in proportion to the step
  squared over the sample time. The samples are held for 80 ps, which at
  8 ps steps moves a growing tank's 1/Q by about 1.3e-4, a tenth of a half
  unit.
- The seeded bench's own tank, with its centre tap on vdd, rang in common
  mode near 18 GHz with volts of swing, because the followers' input
  conductance is negative far above f0. A 200 ohm resistor from the tap to
  vdd, which carries no differential current, damps it.

35 The calibration recorded again on the new detection
======================================================

With the three-stage divider the decision amplitude lies at or above the
kick, so a decaying tank never reaches it in the late window and the tank
must grow from the kick to it. ``make calibration`` therefore detected the
first setting above the AC threshold at every corner and crossing, 0.3 to
1.0 half units above it, where the landed divider had read settings 0.3 to
2.3 half units below it. The detection transients carry the tank's noise
as a seeded current and end 3 ps past the late window, off the 8 ps step
grid, because a strong transient that ended on its 4 ps grid stopped at the
last point with a collapsed step at eight corners of the first attempt. A
comparison at tt of 8 ps against 4 ps steps on the landed divider, noise
free, left the decision at the detected and the lower setting unchanged
under that divider's one-edge rule (2 and 0 edges at 4 ps, 1 and 0 at
8 ps) and moved the tank's late amplitude by the equivalent of 0.09 half
units. The strong bench at 4 ps against 2 ps steps gave 895.7 and
896.8 mV of swing at bank code 0 at tt and moved its frequency by 0.024%.

The map was fitted again, on the four locked corners alone, and became
``(17 s - 153) >> 6``. It picks the code nearest the ideal one at every
sign-off corner and crossing, with Q_enh from 29.2 to 34.2 at the chosen
code (``doc/tables/cal_map.rst``), the six crossings among the records it
was not fitted on.

36 A rounded cycle count in the divider bench
=============================================

The first clean-clone run of this revision failed ``divider_ok_2p9`` at
every corner but tt and ``crossing_divider_ok_2p9`` at every crossing,
although every divided period spanned 16.000 input cycles to within 0.005.
The bench counts the input cycles between the first and the last divided
edge as the mean of a crossing flag times the number of samples, which at
4 ps steps came out a rounding short of 96 and failed the exact comparison
with 16 times the periods. The comparison now allows half a cycle, less than
the one cycle by which a wrong division would miss it.

37 CI time
==========

The clean-clone run of ``.ci/run`` took 341 CPU-minutes and 51 minutes of
wall time on 8 cores for its three configurations, against a budget of 200
CPU-minutes and 35 minutes. The steps below were cut
before it, each with a comparison where the figure could move.

- The ring bench and the calibrate bench's ring-down run at 4 ps instead of
  2 ps, the most that the ring settings test allows. At tt the decay moved
  from 22.63 to 22.61 dB at the recorded code and from 19.89 to 19.87 dB at
  the next one.
- The strong bench runs at 4 ps instead of 2 ps (note 35).
- The detection transients run at 8 ps instead of 4 ps (note 35), and the
  record searches three settings from just below the AC threshold, where
  the first batch found the boundary at eight of the ten corners.
- The divider bench holds its tone through each run at 4 ps, since the
  decaying-tone sensitivity is no longer judged, which cut it from about
  2 minutes to 40 s a corner.
- The three configurations run at once, so one configuration's long
  benches no longer leave cores idle.

The table of CPU minutes by bench (``doc/tables/cpu_minutes.rst``,
``make cpu-table``) points at what is left. The cal_confirm bench, whose
whole-filter strong and detection transients took 14 CPU-minutes a corner
in that run, leads it, then the ring bench with its 20 mismatch
samples at ff_cold and the divider, iip3 and strong benches. The budget
stays open in ``signoff/pending``.

38 CI time, a second attempt
============================

Each bench was run alone at tt with ``signoff sim`` on a machine running
little else, and its CPU time read from the run: cal_confirm 582 s, ring
42 s a sample, iip3 147 s, detect_seeded 136 s, calibrate 133 s, strong
106 s, passband 69 s, trim 58 s and detect_noise 47 s the largest. Added up
over the corners, samples and faults they come to about 255 CPU-minutes,
against the 341 that the last clean-clone run took: the rest came from
crowding. That run gave each of the three configurations every core, and
cal_confirm and detect_seeded ran three and two ngspice processes a bench,
so up to about thirty processes shared 8 cores. Copies of one 20 ns
detection deck took 17.7 to 19.1 s of CPU each with four or eight at once
and 21.6 to 24.2 s with sixteen. The steps below followed, each with a
comparison where a figure could move. Every comparison ran with sign-off's
own ngspice start-up file (``SPICE_USERINIT_DIR``, which sets
``ngbehavior=hsa``): without it ngspice found another operating point of the
divider and the buffers (a buffer tail of 0.254 V against 0.248 V at tt) and
another outcome of the detection at tt, so the first comparisons, made
without it, were run again.

- ``make check`` gives each configuration a share of the cores in
  proportion to its CPU time, 4, 4 and 1 on 8 cores, and every bench one
  ngspice process (``QLC_PROCESSES``), so no more processes run than cores.
- The rows of cal_confirm, calibrate and the detection come first in both
  configurations, because sign-off started the benches in the order of the
  first rows that read them, and the longest benches had started late.
- The detection's tank noise is a seeded sum of 501 sine currents 1 MHz
  apart over 2.2 to 2.7 GHz, each tone's two quadratures drawn from
  N(0, S df) with S from the same ``.noise`` run as before. A ``trrandom``
  sample is a breakpoint every 80 ps, and a sine sets none, so the 255 ns
  test takes 31898 time points at 8 ps instead of 41477. A test drives an
  RLC tank with the tones in ngspice and finds 0.977 of the mean square
  that the tones and the tank's impedance give. ``make calibration``
  recorded again with it and detected the same setting at every corner and
  crossing as the record before it.
- The detection stays at 8 ps. Without breakpoints a coarser step was
  tried, at tt at the recorded bank code, with the same tones:

  ===========  ======  =================================  =====
  Setting      Step    Tank rms, 20-40 / 150-185 /        Edges
                       200-255 ns (mV)
  ===========  ======  =================================  =====
  30           4 ps    13.42 / 15.70 / 15.99              10
  30           8 ps    13.80 / 13.69 / 13.64              10
  30           16 ps   15.02 / 11.62 / 10.77              0
  29           8 ps    10.56 / 2.57 / 1.12                0
  29           16 ps   11.70 / 0.73 / 1.25                0
  ===========  ======  =================================  =====

  At tt the detected setting lies where the tank barely grows, and each
  doubling of the step damps it by about 1.6 dB over 200 ns at 4 to 8 ps,
  about 1.2e-4 in 1/Q or a tenth of a half unit, and by twice that from 8
  to 16 ps, which turned the detected setting into one that decays.
- The strong bench runs at 8 ps: at tt the swing moved from 867.4 to
  862.9 mV at bank code 0 and stayed at 570.9 mV at bank code 31, and the
  growth stayed within 0.002 dB of zero; its frequency, which is no row,
  moved by 0.09%. The cal_confirm bench's strong offset, which must repeat
  the record to 0.05%, stays at 4 ps.
- The iip3 and passband benches run at 8 ps: IIP3 moved from -18.80 to
  -18.73 dBm and the rejection from 17.79 to 17.80 dB at tt.
- The seeded bench runs at the detection's 8 ps instead of 5 ps. No edge
  count moved at tt (0, 0, 0, 0 and 10) or at ss_low_hot (0, 0, 0, 0 and
  10); the tank's rms two half units below the detected setting moved from
  0.95 to 0.64 mV at tt and from 3.36 to 3.56 mV at ss_low_hot.
- The planted controller that searches the threshold at the middle bank
  code is aimed at the controller's testbench, which fails it with 130
  failed checks, instead of the calibrate bench's cal_q row at four
  corners.

The clean-clone run of ``.ci/run`` on this revision took 271 CPU-minutes
and 42.4 minutes of wall time on 8 cores for its configurations
(qlc_bandpass 141.8 CPU-minutes on 4 cores, qlc_crossings 128.6 on 4,
qlc_core 0.8 on 1), and 43 minutes and 274 CPU-minutes in all, against
341 and 51 before. Every row, corner, mismatch sample, seed and fault ran,
and every figure of the calibration and the detection repeated the last
run's. The budget of 200 CPU-minutes and 35 minutes is still missed, and
stays in ``signoff/pending``. The table of CPU minutes by bench now matches
the measured time, since no core was crowded, and shows where it goes: the
cal_confirm bench takes 111 of the 273 minutes, about 11 minutes a corner,
of which its two 255 ns detection transients take about 7 (212 s each at
tt on an idle core, against 255 s with the sampled noise), and the ring
bench's 20 mismatch samples take 20. The bandpass configuration's faults,
which sign-off starts only after its last row, add about 9 minutes of wall
time in which few cores are busy. What is left to cut therefore lies in
the detection transient itself, which the record and its repeat must share,
and in how the faults are started, not in the step or the crowding.
