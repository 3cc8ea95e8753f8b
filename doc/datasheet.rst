=====================================================
dap_qlc_bandpass: Q-enhanced LC bandpass at 2.442 GHz
=====================================================

1 Description
=============

dap_qlc_bandpass is a second-order bandpass filter for the 2.4 GHz ISM
receiver of a low-power SKY130 radio, placed between the LNA and the mixer.
A centre-tapped 5 nH inductor with Q0 = 15 sets the tank, and a
cross-coupled NMOS pair cancels part of its loss, so the enhanced Q is 30
(25 to 40) after trim at every corner. A 5-bit switched MIM bank trims f0 to
within 1% of 2.442 GHz and a 4-bit tail-current DAC trims Q. Both codes are
static pins, or the filter finds them itself in a calibration mode from the
radio's 32 MHz reference (section 12). The filter takes 5.1 mW from 1.8 V at
typical.

The sizes follow the parallel-form procedure of *A Q-Enhanced LC Bandpass
Filter Using CAIRO+* (Belfort, Beilleau, Aboushady, Louërat and Catunda,
IEEE, 2009), Section II. The inductor's pi-model is turned into its parallel
equivalent Lp, Rp and Cp. With Gp the whole tank's loss and Gm0 = (gm - gds)/2
the pair's net conductance from one device, the enhanced Q is

    Q_enh = 1 / (w0 Lp (Gp - Gm0))

and the fixed capacitor is C_PC = 1/(w0² Lp) - Cpar. ``qlc/sizing.py`` sizes
the blocks with these relations and ``qlc/model.py`` predicts f0 and Q_enh
from them (section 7).

The block diagram shows the signal path. The core (input transconductor,
pair, tail DAC, bank and C_PC) is drawn, and the inductor, the bias block and
the buffers are outside it.

::

                            vdd (centre tap)
                                 |
                      +---- qlc_inductor ----+          5 nH, Q0 = 15
                      |                      |
      inp --+      tankp                   tankn
            +-- qlc_gm --------------------->|           degenerated pair
      inn --+         |                      |
                      +---- qlc_negm --------+           cross-coupled pair
                      |        |             |
                      |   qlc_tail_dac <-- qcode[3:0]    Q trim
                      +---- qlc_cap_bank ----+ <-- fcode[4:0]
                      |                      |           f0 trim
                 qlc_buffer             qlc_buffer       source followers
                      |                      |
                    outp (200 fF)          outn (200 fF)

      iref --> qlc_bias --> nbias, ncas, vcm             cascode mirror

2 Ports
=======

The filter's top cell ``qlc_filter`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V, also the inductor's centre tap
   * - vss
     - ground
     - substrate and sources
   * - inp, inn
     - input
     - RF input from a 100 ohm differential source, AC-coupled inside
   * - outp, outn
     - output
     - buffered tank voltage, each side driving the mixer's 200 fF
   * - iref
     - input
     - 25 uA reference current sunk by the filter
   * - fcode0 to fcode4
     - input
     - bank code, fcode0 the LSB. A 1 adds capacitance and lowers f0.
   * - qcode0 to qcode3
     - input
     - tail code, qcode0 the LSB. A 1 adds tail current and raises Q.
   * - en_fine, en_ext, en_strong
     - input
     - calibration tail units of half a unit, 16 units and 32 units, 0 in
       filter mode
   * - kick
     - input
     - each edge kicks the tank by 12 to 25 mV differential, static in
       filter mode
   * - en_div
     - input
     - divider enable, 0 in filter mode
   * - div_clear
     - input
     - holds the divider's toggle stages in reset while high
   * - div_clk
     - output
     - the tank divided by 16, rail to rail
   * - refclk, cal
     - input
     - reference and calibration enable of the reference-alive detector
   * - ref_alive
     - output
     - falls within 500 ns of the reference stopping

The controller ``qlc_cal`` drives the calibration inputs and the trim
inputs. Its own ports are ``refclk``, ``rst_n``, ``cal``, ``code_sel``,
``ref_alive``, ``div_clk``, the pin codes ``fcode_pin[4:0]`` and
``qcode_pin[3:0]``, the trim outputs ``fcode[4:0]`` and ``qcode[3:0]``, the
flags ``cal_done`` and ``cal_fail``, the five cal-mode outputs above and
``div_clear``.

3 Operating conditions
======================

The filter is specified over the conditions below.

=====================  ==========================================
Condition              Range
=====================  ==========================================
Supply                 1.62 to 1.98 V
Temperature            -40 to 85 C
Reference current      25 uA into iref
Source                 100 ohm differential
Load                   200 fF on each output
Trim codes             static pins, or calibrated (section 12)
=====================  ==========================================

Every figure is held at the four corners below. Each carries a corner_id,
which selects its recorded trim codes in ``trim/codes.spice``.

=======  =======  ======  ===========  ========  ==========================================
Corner   Process  Supply  Temperature  Passives  Purpose
=======  =======  ======  ===========  ========  ==========================================
tt       tt       1.80 V  27 C         typical   nominal
ss_cold  ss       1.62 V  -40 C        high      headroom, lowest f0
ss_hot   ss       1.62 V  85 C         high      weakest gm, highest inductor loss
ff_cold  ff       1.98 V  -40 C        low       strongest gm, lowest loss, highest f0
=======  =======  ======  ===========  ========  ==========================================

4 Performance
=============

The table gives every row of the specification at the four corners, after
trim. The figures come from the whole sign-off run of
``signoff/qlc_bandpass.toml`` (``make check``) on the extracted netlist of the
drawn core, with the bias block, the buffers and the calibration blocks as
schematics. The model row
compares the model with an AC run of that same netlist. The margin is the
distance of the worst corner to the limit.

.. generated by make datasheet: results

===============================  ==================  ========  =======  ======  =======  ======  ===============
Row                              Limit               tt        ss_cold  ss_hot  ff_cold  Margin  Status
===============================  ==================  ========  =======  ======  =======  ======  ===============
Rejection at 2.142 GHz, tt (dB)  at least 14         17.79                               3.79    met
Rejection at 2.142 GHz (dB)      at least 14         17.79     18.5     17.69   17.64    3.64    met
f0 (GHz)                         2.41758 to 2.46642  2.4488    2.4398   2.4367  2.4448   0.0177  met
Q_enh                            25 to 40            29.92     33.26    30.55   29.55    4.55    met
Gain at f0 (dB)                  at least 6          9.733     10.64    8.736   11.21    2.74    met
Ring-down, recorded code (dB)    at least 1          22.63     20.1     21.83   22.88    19.1    met
Ring-down, next code (dB)        at least 1          19.89     16.62    19.82   19.16    15.6    met
IIP3 at -35 dBm a tone (dBm)     at least -25        -18.8     -19.48   -18.07  -19.35   5.52    met
Q_enh sigma/mean, 20 samples     at most 0.05        0.011236                            0.0388  met
Power (mW)                       at most 7.2         5.1104                              2.09    met
Model Q_enh error (%)            at most 15          2.88      2.97     2.47    3.24     11.8    met
Noise figure (dB), stretch       at most 12          14.641    14.625   15.539  13.388   -3.54   missed, stretch
High Q_enh, stretch              55 to 70            68.37                               1.63    met, stretch
High-Q ring-down (dB), stretch   at least 1          10.09                               9.09    met, stretch
===============================  ==================  ========  =======  ======  =======  ======  ===============

.. end of results

The figure shows the trimmed response from the input pins to the loaded
outputs at each corner, with the 1% window shaded (ac bench, extracted core,
``make plots``).

.. image:: response.png

The project holds rows of its own in the same run, all met. The trim search
repeated on the extracted netlist gives the recorded codes at every corner.
Q at tail code 0 is at most 26 and at code 15 at least 38 or unstable, and
the largest step of Q from the recorded code is at most 30%. The ring bench's
kick stays below 20 mV and the late tank swing below 20 mV, and over 20
mismatch samples at ff_cold every sample rings down at the recorded and the
next code. The model's own f0 at the recorded codes lies in the 1% window.

The six crossings of the corner ranges (``signoff/qlc_crossings.toml``)
are ss_cold_hv (ss devices at 1.98 V and -40 C), ff_hot_lv (ff devices at
1.62 V and 85 C), ss_low_cold and ss_low_hot (ss devices with low passives at
1.62 V) and ff_high_cold and ff_high_hot (ff devices with high passives at
1.98 V), each pair at -40 C and 85 C. They meet every row at their own
recorded codes, with Q from 30.0 to 33.9, gain of at least 8.8 dB and f0
within 0.24% (``doc/tables/crossings.rst``, ``make crossings``, extracted
core).

5 Trim
======

5.1 Procedure
-------------

The codes are searched on transistors at each corner by ``make trim`` and
recorded in ``trim/codes.spice``. One ngspice run steps the codes with
alterparam and reads each AC sweep with the Q extractor. The bank code is set
by bisection at tail code 0, where the tank is well damped, and the tail code
is the one nearest Q = 31.6 whose next higher code still has a positive Q.
Because the pair's capacitance moves f0 with the tail code, the bank is
searched once more at the chosen tail code and the tail code checked again.
The recorded f0 then lies within half a bank step (0.44 to 0.73%) of
2.442 GHz.

5.2 Recorded codes
------------------

The codes below were searched on the extracted core and are applied as pin
voltages by every testbench.

=======  =========  =========  ==============
Corner   Bank code  Tail code  High-Q tail code
=======  =========  =========  ==============
tt       13         5          10
ss_cold  5          2          5
ss_hot   5          9          15
ff_cold  25         2          5
=======  =========  =========  ==============

5.3 Q and f0 against the codes
------------------------------

The figure shows Q_enh against the tail code at each corner's bank code, and
f0 against the bank code at its tail code, from the model (lines) and from AC
runs of the whole filter on the extracted core (dots), both from ``make
model``. One tail code moves Q by at most 21.5% from the recorded code (row
trim_step). At tail code 0 the bank spans 2.54 to 2.11 GHz at ss_cold and
2.80 to 2.39 GHz at ff_cold (``doc/tables/bank_sweep.rst``).

.. image:: model_codes.png

The model's f0 and Q_enh at all 512 code pairs of each corner are listed in
``doc/tables/model_codes.rst``.

6 Temperature drift
===================

The codes are static, so Q_enh follows the tank's loss and the pair's gm over
temperature at a fixed code. The table gives f0 and Q_enh at the codes
recorded for tt, at tt process and 1.8 V, from the model and from an AC run of
the extracted core in the model bench (``make model``).

.. generated by make datasheet: model_temperature

===============  ==============  ===========  ===========  ========  ===========
temperature (C)  f0 model (GHz)  f0 AC (GHz)  Q_enh model  Q_enh AC  Q error (%)
===============  ==============  ===========  ===========  ========  ===========
-40              2.436           2.4415       77.2         82.7      6.7
-20              2.4357          2.4415       54.2         57        4.8
0                2.4353          2.4415       42.1         43.8      3.9
27               2.4348          2.4415       32.4         33.5      3.1
50               2.4342          2.4414       27.2         27.9      2.7
85               2.4332          2.4413       21.9         22.4      2.2
===============  ==============  ===========  ===========  ========  ===========

.. end of model_temperature

Q_enh falls from about 83 at -40 C to 22 at 85 C, outside the 25 to 40 band
at both ends, while f0 moves by less than 0.01%. The inductor's series
resistance rises by 3e-3 per kelvin and the pair's gm per unit of current
falls, so the ratio Gm0/Gp falls with temperature. A receiver that sees the
whole range must trim Q again as temperature changes, which the calibration
mode does (section 12).

.. image:: temperature.png

7 Model
=======

``qlc/model.py`` evaluates the parallel form at each code pair. Every term
comes from block simulations at the same corner, run by the model bench
through the corner's model header, and never from a probe inside the filter.

- The inductor's Lp, Rp and Cp at f0 and temperature, from the pi-model
  relations that the sizing script also uses.
- Gm0 = (gm - gds)/2 from the operating point of one pair device, with the
  pair on its own tail DAC at each of the 16 tail codes.
- The pair's capacitance at each tail code, the bank unit on and off, the
  input transconductor's and the buffers' loading of the tank (buffers with
  their 200 fF loads) and the C_PC plates, each from an AC run of the block.
- The wiring capacitance of the drawn core, read from the extracted netlist.
  Capacitors across the tank count fully and those to still nets count as
  shunt capacitance. Those that end inside a bank unit or the input stage are
  added to that block's own run.

f0 is set by the tank's total capacitance, and Gp is the sum of the inductor,
bank, input stage and buffer conductances. At the recorded codes the model's
Q_enh is within 2.5 to 3.2% of the transistors' at every corner (model bench,
extracted core), against the 15% row. Over the nine code pairs of the bench's
spread (both ends of each code and the recorded codes) its f0 is within 0.5%
and its Q_enh within 7.6% where the tank is stable with Q up to 70. The model
reads f0 about 0.3% low and Q_enh a few percent low throughout
(``doc/tables/model_compare.rst``). Near the edge of stability Q itself runs
away, so the bench also compares 1/Q over all nine pairs, unstable ones
included, and the two differ by at most 0.0018.

The model's noise figure is an estimate. It takes 4kTG from every loss
conductance of the model, 4kT gamma gm/2 from the pair with gamma = 1, and the
input stage's own noise from a .noise run of that block into a shorted tank.
The buffers are left out. It reads 0.3 to 0.5 dB below the noise bench at
every corner (``doc/tables/model_noise.rst``).

8 Mismatch
==========

Over 100 fixed-seed mismatch samples at tt, Q_enh has a sigma/mean of 1.6%
and f0 a sigma of 0.22 MHz, at the recorded codes on the extracted core
(``doc/tables/mismatch_tt.rst``, ``make mismatch``). The specification's row
takes 20 samples (section 4).

9 Linearity
===========

The IIP3 is taken from two tones at 2.432 and 2.452 GHz and referred to the
100 ohm source. The figure shows the output lines of the two tones at
-35 dBm each and their products at tt, on the extracted core (iip3 bench,
``make plots``).

.. image:: two_tone.png

The pair in moderate inversion does not keep the third-order slope over the
whole range of levels, so the IIP3 depends on the test level. The table
gives it from -45 to -25 dBm a tone (``make iip3-levels``, extracted core).

==========================  ======  =======
Input per tone (dBm)        tt      ff_cold
==========================  ======  =======
-45                         -22.2   -22.3
-40                         -21.5   -21.4
-35                         -20.0   -19.6
-30                         -17.2   -16.3
-25                         -13.2   -11.9
==========================  ======  =======

10 Noise
========

The noise figure at f0 is taken from .noise referred to the 100 ohm source
(section 4). It misses the 12 dB stretch row at every corner, by 3.5 dB at
ss_hot. At tt the model puts 77% of the noise at the tank in the input
transconductor (section 7), whose two split current sinks reach the tank
differentially. A shared tail and a smaller Rs meet
the stretch row on the schematic, but the larger input gain takes the
small-signal IIP3 at ff_cold below -25 dBm, so the stage is kept as drawn
(``doc/design_notes.rst``, note 21).

11 Power
========

The whole filter takes 5.14 mW at tt and 1.8 V, against 7.2 mW (power
bench, extracted core). The bench ramps the supply from zero and reads the
idle current at the end of a transient. By design the input transconductor
takes 1.2 mA and each buffer 0.75 mA, and the tail DAC takes 17 units of
15.6 uA at most.

12 Calibration
==============

12.1 Procedure
--------------

The filter can find its own codes from the radio's 32 MHz reference. The
controller ``qlc_cal`` runs the steps below in this order, because the
oscillation threshold moves with the bank code.

1. f0. The tail runs at the strong setting (the whole DAC, the 16-unit
   extension, the fine unit and a 32-unit strong group), where the tank
   oscillates at every bank code, corner and crossing. The divider counts
   the tank divided by 16 over 256 reference cycles in its own clock domain,
   and the bank code is set by bisection for the count nearest the target.
   An empty window ends in ``cal_fail``.
2. Threshold. At the final bank code the tail setting is searched in half
   units, from 0 to 63, for the lowest one at which the tank grows after a
   kick: the divider must give at least four divided edges (64 tank cycles
   above its decision amplitude) from 6 to 8 reference cycles after the
   kick. Each test starts from a quenched tank, with the divider's toggle
   stages held in reset (``div_clear``) until that window opens, so a lone
   edge made by noise never reads as growth.
3. Q. The working tail code follows from the detected threshold by a fixed
   line, ``qcode = (MAP_GAIN * s + MAP_OFFSET) >> 6``, clamped to 0 to 15.
4. The codes go into registers, ``cal_done`` rises and every cal-mode enable
   falls. ``code_sel`` then applies the calibrated codes.

A reset, ``cal`` falling or a stopped reference turns every cal-mode enable
off at once and returns the trim inputs to the pin codes. ``cal_fail`` rises,
with the pin codes in use, when the tank never oscillates at the strong
setting, still grows at the lowest setting, never grows at the top one, or a
window comes back empty.

12.2 Use in the radio
---------------------

The radio must mute the LNA for the whole calibration, because the kick and
the detection need a quiet input, and it must keep the 32 MHz reference
running. A calibration takes at most 9600 reference cycles (300 us) by
design. It is run at power-up and again whenever the temperature has moved
by more than the step given in section 12.5, or the supply has moved, since
the last one. The static pin codes stay available as an override with
``code_sel`` low.

12.3 Calibrated figures
-----------------------

The table gives the codes that the controller chose at each corner and
crossing and the filter's figures at those codes, from the calibrate bench
of the clean-clone ``.ci/run`` of this revision, on the extracted core with
the other blocks as schematics. The time is in cycles of the 32 MHz
reference.

============  ====  ====  =========  ========  =====  =========  ===============  ======
Corner        Bank  Tail  Threshold  f0 (GHz)  Q_enh  Gain (dB)  Ring-down (dB)   Cycles
============  ====  ====  =========  ========  =====  =========  ===============  ======
tt            13    5     30         2.4488    29.92  9.73       22.6 / 19.9      1484
ss_cold       5     2     18         2.4398    33.26  10.64      20.1 / 16.6      1484
ss_hot        4     9     44         2.4533    31.94  9.17       21.2 / 19.2      1484
ff_cold       26    2     19         2.4332    29.17  11.06      22.9 / 19.2      1484
ss_cold_hv    5     2     17         2.4451    34.23  11.13      19.7 / 16.1      1484
ff_hot_lv     24    10    47         2.4493    30.56  9.70       22.2 / 20.1      1484
ss_low_cold   25    3     21         2.4363    32.89  11.61      20.3 / 17.0      1484
ss_low_hot    24    11    52         2.4441    30.30  9.53       22.3 / 20.4      1484
ff_high_cold  6     2     17         2.4396    33.60  11.17      19.9 / 16.2      1484
ff_high_hot   5     8     40         2.4526    30.74  9.01       22.1 / 19.8      1484
============  ====  ====  =========  ========  =====  =========  ===============  ======

The ring-down is given at the chosen tail code and at the next one. The map
``(17 s - 153) >> 6`` was fitted on the four locked corners and picks the
code nearest the ideal one at every corner and crossing
(``doc/tables/cal_map.rst``). The strong oscillation runs from 0.39% below
to 0.39% above the filter's f0, which with the bank step bounds the
calibrated f0 error at about 0.8%.

12.4 Detection against noise
----------------------------

The divider decides at the clock of its first latch, whose two gates are
biased 0.13 to 0.21 V apart. Its decision amplitude T, the steady tank
amplitude at which the latch clock reaches that offset, is the offset over
the gain from the tank to the latch clock. The tank counts as growing only
from four divided edges in the late window, and the divider's toggle stages
leave reset as that window opens. The table gives T, the rms noise and their
ratio from ``.noise`` of the filter in calibration mode, the tank's noise
over 2.1 to 2.9 GHz and the latch clock's over 10 MHz to 8 GHz, with the
tank quiet and two half units below the detected setting, and the edges of
the seeded transients (benches ``detect_noise``, ``kick`` and
``detect_seeded`` of the same run).

============  ======  ===========  ==============  ==============  =========  ======  ===============
Corner        T (mV)  Tank below   Clock, quiet /  Ratio, quiet /  Kick (mV)  Kick/T  Seeded edges
                      (mV)         below (mV)      below
============  ======  ===========  ==============  ==============  =========  ======  ===============
tt            17.2    1.12         13.5 / 17.3     12.5 / 9.7      17.7       1.02    0 / 0 / 10
ss_cold       12.8    0.98         17.1 / 20.7     9.1 / 7.5       20.0       1.56    0 / 0 / 10
ss_hot        19.6    1.60         16.4 / 21.1     10.0 / 7.8      18.5       0.95    0 / 0 / 10
ff_cold       12.6    0.90         11.8 / 15.8     12.9 / 9.6      16.1       1.26    0 / 0 / 10
ss_cold_hv    11.6    0.84         20.4 / 24.0     8.9 / 7.6       24.4       2.10    0 / 0 / 10
ff_hot_lv     27.7    2.22         8.0 / 14.6      19.1 / 10.5     12.4       0.45    0 / 0 / 10
ss_low_cold   15.4    0.97         9.5 / 12.3      13.3 / 10.3     13.4       0.87    0 / 0 / 10
ss_low_hot    22.8    1.49         9.5 / 12.9      14.4 / 10.5     12.4       0.54    0 / 0 / 10
ff_high_cold  10.7    0.98         20.0 / 26.6     9.8 / 7.4       24.1       2.25    0 / 0 / 10
ff_high_hot   21.1    1.77         15.1 / 23.1     14.0 / 9.1      22.8       1.09    0 / 0 / 10
============  ======  ===========  ==============  ==============  =========  ======  ===============

The seeded edges are the most over three seeds with the tank quiet, the
edges two half units below the detected setting after a 25 mV kick, and
those at the detected setting after a 12 mV kick. The ratio must be at
least 6 and holds everywhere. The kick falls short of 1.5 T at seven of the
ten corners. There the tank must grow past T within the window, so the
detected setting is the first above the AC threshold.

12.5 Temperature
----------------

A calibration holds Q_enh in its band only near the temperature at which it
ran. The table gives Q_enh at the codes calibrated at 27 C for each process at
1.8 V, held at -40 C and 85 C, and the codes and figures of a calibration
run again there. It comes from ``make cal-temperature`` of this revision (the
calibrate bench of ``signoff/records/qlc_temperature.toml`` on the extracted
core with the other blocks as schematics, with the transistor figures of its
nine corners recorded by the same target, the detection carrying the tank's
noise), and is kept in ``doc/tables/cal_temperature.rst``.

=======  ========  ==========  ===========  ============  ===========
Process  Temp (C)  27 C codes  Q_enh, held  Recalibrated  Q_enh again
=======  ========  ==========  ===========  ============  ===========
tt       -40       13/5        62.38        14/2          30.94
tt       85        13/5        21.00        13/9          29.69
ss       -40       5/5         74.96        5/2           33.80
ss       85        5/5         22.22        4/9           32.74
ff       -40       25/5        51.83        26/2          28.77
ff       85        25/5        19.84        25/9          28.03
=======  ========  ==========  ===========  ============  ===========

Linear in 1/Q between the three points, Q_enh stays between 25 and 40 at
the 27 C codes from -5 C to 54 C at tt, 3 C to 64 C at ss and -17 C to 43 C
at ff, where the calibration at 27 C picks tail code 5 with Q_enh 27.88, while
f0 moves by less than 0.1%. A calibration must therefore be repeated once
the temperature has moved by 15 C from the last one, which leaves a margin
of 1 C at ff on the hot side and at least 9 C elsewhere. These ranges hold at
the supply of the calibration. At ff, codes calibrated at 27 C and 1.8 V and
held at 1.62 V fall below a Q_enh of 25 before the temperature has moved by
15 C, so a calibration must also be repeated whenever the supply has moved
since the last one. Calibrated again at -40 C and 85 C, Q_enh lies between
28.0 and 33.8 and f0 between 2.4322 and 2.4563 GHz.

12.6 Controller
---------------

``qlc_cal`` is synthesised and routed on sky130hd by ``flow/run.sh`` with the
stock OpenROAD flow, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners with a 5% derate. The reference is constrained at
31.25 ns and the divided clock at 5.0 ns, as asynchronous groups. Every
crossing of the two domains is a two-flop synchroniser, an asynchronous clear
or a quasi-static bus read after an acknowledged window, each named in the
RTL. The figures below come from ``make rtl`` and ``make flow`` of this
revision.

=========================  ===============================
Figure                     Value
=========================  ===============================
Setup slack, slow (ns)     0.610
Hold slack, slow (ns)      0.439
Setup slack, fast (ns)     3.521
Hold slack, fast (ns)      0.119
Router DRC violations      0
Antenna violations         0
Area (um²)                 8810
Longest calibration        1748 cycles (testbench)
=========================  ===============================

12.7 Co-simulation
------------------

The controller's RTL of this revision was run in Icarus inside ngspice
(d_cosim), driving the filter on the extracted core at tt with the other
blocks as schematics, with the transistor divider's output fed back and a
window of 8 reference cycles (``make cosim``, noise-free). The table gives
the run's figures, from ``doc/tables/cosim.rst``. The threshold test is
entered by a preload of the controller's verify test at the recorded bank
code, because the bank search before it would take microseconds of
transistor time. The divider's toggles leave reset (``div_clear``) 187.9 ns
after the kick, as the late window opens.

====================================  ===================================
Figure                                Value
====================================  ===================================
First count, bank code 16             37 (37.6 expected)
Verify test at setting 30, code 13    10 late edges, cal_done, tail 5
Verify test at setting 29, code 13    no edge, cal_fail
====================================  ===================================

13 Layout
=========

The core is drawn by ``layout/qlc_core.py`` from kit layers and measures
about 59 by 254 um (14977 um²). It passes the kit's KLayout DRC deck and
Magic's DRC with zero errors and matches ``cells/qlc_core.spice`` in LVS
(``signoff/qlc_core.toml``). The tank lines run as a symmetric pair from the
bottom edge, where the inductor and the buffers connect. The pair is an
ABBA quad with dummies, the DAC one row of 17 units about bit 0, the bank
one column of 31 symmetric units with bit 4 outermost, and the input pair
four interleaved rows.

.. image:: qlc_core_layout.png

14 Views
========

The views below are delivered.

=============================  ==========================================================
View                           File
=============================  ==========================================================
Netlists, one block a file     ``cells/*.spice``, top cell ``cells/qlc_filter.spice``
Inductor model                 ``cells/qlc_inductor.spice``
Layout of the core             ``layout/qlc_core.py`` writes ``build/gds/qlc_core.gds``
Extracted core                 ``signoff extract signoff/qlc_bandpass.toml qlc_core``
Trim codes                     ``trim/codes.spice``
Calibration controller         ``rtl/qlc_cal.sv``, ``rtl/qlc_sync.sv``
Controller flow                ``flow/run.sh``, ``flow/config.mk``, ``flow/qlc_cal.sdc``
Calibration records            ``trim/calibration.txt``
Model                          ``qlc/model.py``
Sizing                         ``qlc/sizing.py``, output ``cells/qlc_sizing.txt``
Testbenches                    ``benches/*.sp``
=============================  ==========================================================

``make datasheet`` regenerates the model's tables in ``doc/tables/`` and the
figures in ``doc/`` from fresh runs. ``make layout`` redraws the layout
figure.
