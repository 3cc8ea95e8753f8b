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

At ss_hot the pair needs 1.22 V of Vgs at the top code, so the tail node
falls to 0.40 V and the DAC cascode leaves saturation. Q then rises only from
31.8 at code 13 to 33.6 at code 15, where the plan expected Q above 40. The
row Q_enh is met with code 13, so the design was left as it is for the first
cut. Widening the pair would lower its Vgs but steepen the steps at the cold
corners (note 7). The issue stays open for the corner work.

7 Coarse Q steps at the cold corners
====================================

At ss_cold and ff_cold tail code 0 already gives Q of 31.0 and 28.4, against
the plan's aim of below 25 at ff_cold, and each code adds about 30%. The
trim still lands inside 25 to 40 and the next code rings down, so the rows
hold. A lower base current would move code 0 down, at the cost of range at
ss_hot. The issue stays open for the corner work.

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
