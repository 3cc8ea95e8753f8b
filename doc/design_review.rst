=============
Design review
=============

1 Findings
==========

The plan was reviewed before any circuit work by readers who saw only the
specification, the plan and the locked limits, and again after the first
filter, with its measurements, by a reader who had no part in it (findings
R12 to R20), once more before the calibration mode (findings R21 to R29),
and after it, with ``.noise`` runs of the landed netlist (findings R30 to
R37).
Each finding below names the
failing case they worked through, its severity, the fix taken into the plan
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the six blocks listed as cells and the decks including
       ``qlc_core``, rows called extracted would run on the schematic core.
       About 17 fF of tank wiring moves f0 by 1%.
     - blocker
     - Once drawn, ``qlc_core`` becomes the listed cell with its layout key,
       its four blocks leave the list and the decks stop including it.
     - ``qlc_core`` is the listed cell of ``signoff/qlc_bandpass.toml``
       with its layout key, and the run's netlists hold Magic's extraction of
       it (about 1300 wiring capacitors). ``trim/codes.spice`` is recorded on
       the same extraction and the trim rows repeat the search on it.
   * - R2
     - A bench probing a device by name (``@m...[gm]``) breaks on the flat
       extracted netlist, so the model row could not run.
     - blocker
     - No bench probes a device. The model takes gm, gds and capacitances
       from block simulations through ``$SIGNOFF_HEADER``.
     - The model bench of ``signoff/qlc_bandpass.toml`` runs at every
       corner on the extracted core and meets row ``model_q`` (2.5 to 3.2%).
       Its block runs probe devices only in its own deck, and the benches
       probe nets only (checked by reading every deck in ``benches/``).
       ``tests/test_model.py`` fails the bench on a missing or garbled block
       output.
   * - R3
     - Gp read as the inductor's loss alone puts Q at 60 where the tank
       gives 30, and mis-centres the DAC.
     - major
     - Gp is the whole tank loss, every term named, and
       Q_enh = 1/(w0 Lp (Gp - Gm0)).
     - ``tests/test_sizing.py`` and ``tests/test_model.py`` (the pi-model
       tank with a known extra shunt loss, whose Q the model meets to 1% and
       misses by more than 20% without that loss). The sizing script and the
       model name the inductor, input stage, bank and buffer terms, and row
       ``model_q`` holds the model to the transistors at every corner.
   * - R4
     - The bank range ignored the MIM edge term, leaving one spare code at
       ff_cold.
     - major
     - 24 fF plates, LSB about 10 fF at typical, and a row that keeps the
       recorded bank code between 3 and 28.
     - Row ``trim_bank_code`` at every corner and ``crossing_bank_code`` at
       every crossing (codes 5 to 26 recorded on the extracted core), and the
       recorded sweep of all 32 codes at ss_cold and ff_cold
       (``make bank-sweep``, ``doc/tables/bank_sweep.rst``).
   * - R5
     - At ss_hot the top code and the gain fell short.
     - major
     - DAC span 0.08 to 0.80 mA, gm_eff 3.5 mS, gain aimed at 10 dB at
       typical.
     - Row ``gain`` at ss_hot, and Q against every tail code at every corner
       and crossing, recorded by ``make trim`` and ``make crossings``
       (``doc/tables/q_tail_code_*.rst``).
   * - R6
     - A 0.3 V kick and Gear integration could read an oscillating tank as
       ringing down.
     - major
     - Kick of at most 20 mV on the tank (printed as ``kick_mv``), fixed
       windows, trapezoidal integration at 2 ps.
     - ``tests/test_ring_settings.py`` (an ideal LC under the bench settings
       decays by less than 0.1 dB, while Gear at 20 ps damps it by 7.9 dB),
       and the planted fault ``dac_msb_on_bit0.patch``, whose unstable next
       code must fail ``ring_next``.
   * - R7
     - The bank search ran on an oscillating tank at ff_cold, and a magnitude
       peak looks the same for either half-plane.
     - minor
     - The bank is searched at tail code 0, and the extractor reports a
       negative Q from the phase slope.
     - ``tests/test_qextract.py`` (right-half-plane pair) and
       ``tests/test_trim.py``. The trim bench runs at ff_cold in CI.
   * - R8
     - At ff_cold one tail step moves Q by 27 to 37%.
     - minor
     - The bound is less than 40% near the target, with the next code
       ringing down.
     - The trim bench prints ``q_code`` and ``q_next`` at every corner, and
       row ``ring_next`` runs at every corner.
   * - R9
     - The mismatch budget used a sensitivity of 1.5 instead of 1.75 to 2.0.
     - minor
     - 1.5% sigma in Gm0, at most 2.3% in the tail current.
     - Row ``q_sigma`` (20 samples), and the recorded run of 100 fixed-seed
       samples at tt (``make mismatch``, ``doc/tables/mismatch_tt.rst``).
   * - R10
     - The IIP3 was budgeted at typical, where ff_cold is worse.
     - minor
     - Budgeted at ff_cold.
     - Row ``iip3`` at every corner, and the recorded sweep over input level at
       tt and ff_cold (``make iip3-levels``, ``doc/tables/iip3_levels.rst``).
   * - R11
     - Codes recorded on the schematic were not tied to the netlist being
       judged.
     - minor
     - The CI search must equal the record, and ``make trim`` runs again on
       the extracted core.
     - Row ``trim_match`` at every corner, on the extracted core that the
       codes were recorded on.
   * - R12
     - Q at tail code 0 was 28.4 to 32.0 at the cold corners and code 15
       reached only 32.6 to 33.4 at the hot ones, so a 20% shift from
       extraction or a stronger die could not be trimmed out.
     - major
     - The trim is re-centred: code 0 at most Q = 26, code 15 at least 38 or
       unstable, at most 30% a code near the chosen one.
     - Rows ``trim_range_low``, ``trim_range_high`` and ``trim_step`` at the
       four corners, and their twins in ``signoff/qlc_crossings.toml`` at the
       six crossings.
   * - R13
     - With -2 mS added across the tank, a limit cycle clipped by the buffer
       read as +1.19 dB of decay on the outputs.
     - major
     - The envelope is read on the tank nodes by ``qlc/ringdown.py``, and the
       late-window swing must stay below the kick's 20 mV.
     - Rows ``ring_late_code`` and ``ring_late_next``, and
       ``tests/test_ringdown.py`` (a decaying tone of known Q, a growing
       tone, and a clipped tone of constant swing that fails the bound).
   * - R14
     - A base of 3.5 units cannot reach Q = 25 at ss_cold and 40 at ss_hot,
       because gm/Id falls with current as well as temperature.
     - major
     - The range is set for Q 26 to 38 from the two end corners. The pair
       moved to W = 18 um, the DAC to two base units and 15 of 15.6 uA
       (design notes 9 and 10).
     - The trim range rows above. ``tests/test_sizing.py`` checks the unit
       range relation and that the netlists carry the sized pair and DAC.
   * - R15
     - A pair in moderate inversion has about 5 times the third-order
       coefficient at equal Gm0, costing up to 12 dB of IIP3.
     - major
     - The IIP3 is budgeted at every corner, with an aim of -20 dBm.
     - Row ``iip3`` at every corner, and the recorded sweep over input level
       at tt and ff_cold (``make iip3-levels``).
   * - R16
     - "At least 38 or unstable" cannot be one row on a signed Q.
     - minor
     - The trim bench prints 1/Q, held between -1 and 1/38.
     - Row ``trim_range_high``, and ``tests/test_trim.py`` (1/Q negative for
       an unstable tank, a failed extraction refused).
   * - R17
     - A crossing with no record got the typical codes and failed from
       recording alone.
     - minor
     - Each crossing has its own corner_id and recorded codes, and a corner
       with no record stops its run.
     - ``make crossings``, and ``tests/test_trim.py`` (a corner with no record
       gets -1 and the guard).
   * - R18
     - The core's corners were not locked.
     - minor
     - ``signoff/qlc_core.limits.toml`` is locked with the four corners.
     - The lock check of every sign-off run.
   * - R19
     - The sizing script checked a chosen pair instead of sizing it.
     - minor
     - It returns the pair's width for gm/Id = 18.5 and the DAC's base and
       unit from the range relations.
     - ``tests/test_sizing.py`` compares the netlists with
       ``cells/qlc_sizing.txt``.
   * - R20
     - The bank search at tail code 0 left ss_hot 0.43% low.
     - minor
     - A second bank pass at the chosen tail code, then the tail code again.
     - The trim bench prints ``f0_error_pct`` at every corner.
   * - R21
     - The threshold moves with the bank code, so a threshold found at a
       middle bank code and mapped at the recorded one gives Q = 40.8 at
       ss_cold and 48.1 at ss_hot, and an empty count read as "frequency
       low" ends the bank search 1.8 to 3.9% high.
     - blocker
     - f0 first, counted at the strong setting (the whole DAC, the 16-unit
       extension and 16 strong units) far above threshold at every bank code,
       then the threshold at the final bank code. An empty window ends in
       ``cal_fail``.
     - The calibrate bench (rows ``cal_fail``, ``cal_f0``, ``cal_q``,
       ``cal_ring_code``, ``cal_ring_next``) at every locked corner and
       crossing, and the planted fault ``cal_threshold_middle_bank``, which
       failed ``cal_q`` (at ss_cold it picked tail code 4, and at ss_hot it
       ended in cal_fail, where the filter is judged at its pin codes) and
       is now aimed at ``controller_failures``, the testbench's 130 failed
       checks, the shortest bench that catches it (design notes, note 38).
       The testbench's tables and its empty-window case.
   * - R22
     - A divider that needs 60 mV reads the large-signal threshold, 1 to 8
       units high at the cold corners, where the map tolerates 0.3 code.
     - major
     - A kick of 12 to 25 mV through two small MIMs, a divider that toggles
       from about a millivolt on the tank, and a late window of the
       controller's own timing. The detected threshold is judged on
       transistors with the divider in the run, and the map is fitted on
       detected thresholds.
     - ``make calibration`` records the detection at settings about the AC
       threshold at every corner and crossing (``trim/calibration.txt``), and
       the cal_confirm bench repeats the two settings about the recorded one
       (row ``cal_record_match``). The divider bench's quiet-tank row.
   * - R23
     - A stopped reference leaves the tank over-enhanced, a reset with
       ``code_sel`` on the calibrated codes takes the filter to code 0, and
       sampling the divided clock in the reference domain makes a
       calibration last 1.3 ms.
     - major
     - Every cal-mode enable is the AND of its state with ``cal``, ``rst_n``
       and the reference-alive detector. ``code_sel`` takes the calibrated
       codes only while a valid bit is set. Every wait on the divided clock
       has a time-out, and the count runs in the divided domain.
     - The controller's testbench (row ``controller_failures``), which stops
       each clock and pulses ``rst_n`` and drops ``cal`` in every state, and
       the planted fault ``cal_enables_without_ref_alive``. The refdet bench
       at every corner. Row ``controller_time``.
   * - R24
     - Power-down cannot pull the tank low.
     - major
     - Belongs to the drawing of the whole filter, which is not built yet.
     - Listed in ``signoff/pending``.
   * - R25
     - A wake-up row at the top code fails by design.
     - major
     - Belongs to the drawing of the whole filter, which is not built yet.
     - Listed in ``signoff/pending``.
   * - R26
     - The bias block's resistors are not at the kit's fixed widths.
     - minor
     - Belongs to the drawing of the whole filter, which is not built yet.
     - Listed in ``signoff/pending``.
   * - R27
     - The input stage's split sinks cost 1.6 to 2.5 dB of noise figure.
     - minor
     - Belongs to the drawing of the whole filter, which is not built yet.
     - Listed in ``signoff/pending``.
   * - R28
     - The drawing script does not mirror the blocks.
     - minor
     - Belongs to the drawing of the whole filter, which is not built yet.
     - Listed in ``signoff/pending``.
   * - R29
     - ``make sim`` asked for the drawn core's GDS, which only ``make
       layout`` wrote, so the README's main job failed on a fresh clone.
     - minor
     - ``make sim`` draws the core first.
     - ``.ci/run`` runs ``make sim`` on its clean clone before ``make
       check``.
   * - R30
     - The divider toggled on noise. Its seven-stage limiter put 1.39 V rms
       on the latch clock at tt against a 0.168 V clock offset, and every
       transient of the detection was noise-free.
     - blocker
     - Three limiter stages behind a 250 MHz clock coupling (decision
       amplitude 10.7 to 27.7 mV). Growth counts only from four divided
       edges, and the toggle stages are held in reset until the late window
       opens. The detection's transients carry the tank's noise as a seeded
       current sized from ``.noise``.
     - Rows ``detect_ratio_quiet`` and ``detect_ratio_below`` (bench
       ``detect_noise``) and ``seeded_quiet``, ``seeded_below`` and
       ``seeded_detected`` (bench ``detect_seeded``) at every corner and
       crossing. The planted fault ``divider_seven_stages``, which must fail
       the ratio row and the seeded bench. ``make detect-seeds``. The
       controller's testbench with one and three lone divided edges.
   * - R31
     - CI took 74 minutes and 450 CPU-minutes, before the whole filter is
       drawn.
     - major
     - ``.ci/run`` prints the wall and CPU time of each configuration, the
       configurations run at once on shares of the cores with one ngspice
       process a bench, the longest benches start first, and the costliest
       benches were cut, each with a comparison (design notes, notes 37
       and 38).
     - The times that ``.ci/run`` prints and ``make cpu-table``
       (``doc/tables/cpu_minutes.rst``): 341 CPU-minutes and 51 minutes,
       then 271 and 42.4 on this revision. The budget of 200 CPU-minutes
       and 35 minutes is listed in ``signoff/pending`` while it is
       missed.
   * - R32
     - The map was fitted on the corners that then judged it.
     - minor
     - The map is fitted on the four locked corners alone.
     - ``doc/tables/cal_map.rst`` gives the codes it picks at every record,
       the six crossings and nine temperatures marked as not fitted on, and
       the crossings' calibrated rows judge it in CI.
   * - R33
     - A budget of 300 CPU-minutes would not fit a machine with two cores.
     - blocker
     - The budget is 200 CPU-minutes and 35 minutes of wall time on 8 cores,
       noise benches included.
     - As R31.
   * - R34
     - No decision amplitude met both bounds at the weakest kick.
     - major
     - T is held to six times the noise at every corner, the gate. At
       ff_hot_lv and ss_low_hot the tank's own noise asks for more T than
       the 12.4 mV kick allows at 1.5 T (design notes).
     - Row ``kick_margin`` (kick bench) at every corner, listed in
       ``signoff/pending`` where it is missed.
   * - R35
     - The decision amplitude was quoted two ways, and the noise was taken
       over too narrow a band.
     - major
     - T is the clock offset over the gain from the tank to the latch clock,
       and the noise is integrated at the latch clock from 10 MHz to 8 GHz,
       the chain's whole passband, with a fine sweep over the tank's band.
     - The ``detect_noise`` and kick benches, and ``tests/test_detect.py``.
   * - R36
     - A few seeded windows cannot fail a marginal divider, and noise
       injected as a voltage at the divider loses the tank's correlation time.
     - major
     - The ``.noise`` ratio is the gate. The seeded bench drives a current
       across its tank, sized from ``.noise`` at that corner.
     - The planted fault ``divider_seven_stages`` fails the seeded bench
       (design notes).
   * - R37
     - The record and its repeat in CI would disagree.
     - minor
     - ``make calibration`` and the cal_confirm bench run the same deck, with
       the same seed, through ``qlc.calibrate.growth_edges``. The tank's
       noise there is a seeded sum of 501 sine currents over 2.2 to 2.7 GHz
       sized from ``.noise``, which sets no breakpoint (design notes,
       note 38).
     - Row ``cal_record_match`` at every corner and crossing.
   * - R38
     - Codes calibrated at 1.8 V and held at 1.62 V fall below Q_enh 25
       within 15 C at ff.
     - major
     - Datasheet sections 12.2 and 12.5: calibrate again after a supply
       change.
     - None; the temperature record holds 1.8 V only.
