=============
Design review
=============

1 Findings
==========

The plan was reviewed before any circuit work by readers who saw only the
specification, the plan and the locked limits. Each finding below names the
failing case they worked through, its severity, the fix taken into the plan
and the test or run that covers it. A finding whose test comes with a later
part stands on the pending list (``signoff/pending``) until that part lands.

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
     - Not yet covered. The core is not drawn (pending ``core_layout``).
       Until then every row says "on the schematic".
   * - R2
     - A bench probing a device by name (``@m...[gm]``) breaks on the flat
       extracted netlist, so the model row could not run.
     - blocker
     - No bench probes a device. The model takes gm, gds and capacitances
       from block simulations through ``$SIGNOFF_HEADER``.
     - Benches probe nets only (checked by reading every deck in
       ``benches/``). The model bench and its missing-vector test come with
       the model (pending ``model``).
   * - R3
     - Gp read as the inductor's loss alone puts Q at 60 where the tank
       gives 30, and mis-centres the DAC.
     - major
     - Gp is the whole tank loss, every term named, and
       Q_enh = 1/(w0 Lp (Gp - Gm0)).
     - ``tests/test_sizing.py`` (RLC tank with a known extra shunt loss).
       The sizing script names the inductor, gm stage, bank and buffer terms.
   * - R4
     - The bank range ignored the MIM edge term, leaving one spare code at
       ff_cold.
     - major
     - 24 fF plates, LSB about 10 fF at typical, and a row that keeps the
       recorded bank code between 3 and 28.
     - Row ``trim_bank_code`` in CI at every corner (codes 5 to 26 recorded).
       The sweep of all 32 codes at ss_cold and ff_cold is pending
       (``bank_sweep_corners``), as are the crossing runs.
   * - R5
     - At ss_hot the top code and the gain fell short.
     - major
     - DAC span 0.08 to 0.80 mA, gm_eff 3.5 mS, gain aimed at 10 dB at
       typical.
     - Row ``gain`` at ss_hot. The recorded Q sweep against tail code at
       ss_hot is pending (``q_sweep_ss_hot``).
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
     - Row ``q_sigma`` (20 samples). The longer recorded mismatch run is
       pending (``mismatch_long``).
   * - R10
     - The IIP3 was budgeted at typical, where ff_cold is worse.
     - minor
     - Budgeted at ff_cold.
     - Row ``iip3`` at every corner. The recorded sweep over input level is
       pending (``iip3_level_sweep``).
   * - R11
     - Codes recorded on the schematic were not tied to the netlist being
       judged.
     - minor
     - The CI search must equal the record, and ``make trim`` runs again on
       the extracted core.
     - Row ``trim_match`` at every corner. The record on the extracted core
       comes with the layout (pending ``core_layout``).
