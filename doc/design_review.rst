=============================
Reference buffer design review
=============================

1 Findings
==========

The plan was reviewed before design work by readers who had no part in it.
They worked concrete cases through it at the worst corner and reported only
faults that they could show. A second reading of the plan and the
specification added four cases (R1 to R4). The table below gives each
finding with its failing case, severity, fix and the run of this project
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - At low_current the bias current fell to 0.55 of typical with a
       0.30 V reference VGS, and the 20 pF bandwidth dropped to 430 kHz.
     - Reference VGS of at least 0.45 V at tt, so that the rhigh slope
       cancels most of the threshold slope. Tail sized at the lowest
       current.
     - ugb row at low_current; startup bench prints ibias_ua at every
       corner
   * - DR2
     - high
     - READY was a bare count and could rise with VDDA still ramping or
       the current source not yet started.
     - bias_ok from refbuf_ibias through its own synchroniser. READY needs
       the count and bias_ok seen for 6 cycles, and falls when bias_ok is
       lost.
     - wake rows at WAKE_CYCLES 0, 8 and 15 at every corner; sequencer
       testbench cases with bias_ok late, never and lost
   * - DR3
     - high
     - At high_current with the fast leg on and 5 pF, the unity-gain
       frequency reached about 13 MHz, and the planned pole spacing gave
       53 to 56 degrees.
     - Non-dominant poles placed at 4 and 6 times 13 MHz. The fast leg
       scales the tail, the folding sources and the folded branches by 2.
     - pm row at 5, 20 and 30 pF, fast leg off and on, every corner
   * - DR4
     - high
     - A clamp on vmid leaked 2 to 4 nA at 85 C through the 1 MOhm
       divider source and moved the output by 2 to 4 mV.
     - No clamp on vmid. The lower rhigh leg parks it at VSS.
     - function row at fast_hot and low_current
   * - DR5
     - medium
     - A signed error fails the lone maximum of the function row, and a
       magnitude makes the mismatch sigma read low.
     - The wake bench prints the magnitude, the offset bench the signed
       error.
     - function and error_sigma rows; unit tests of the wake figures
   * - DR6
     - medium
     - Comparing READY times of model and transistors reads 0 % for any
       model, because both share the clock and the logic.
     - Compare the time from en_a to the first entry of VOUT into 0.1 %
       of its final value.
     - model_wake row, not built yet (listed in signoff/pending)
   * - DR7
     - medium
     - EN falls and the host stops CLK half a cycle later, so a
       synchronised EN never reaches the core and it stays on.
     - EN low clears the synchronisers, counters and outputs at once.
       Only the rise of EN is synchronised.
     - sequencer testbench case with CLK stopped after EN falls
   * - DR8
     - medium
     - Only WAKE_CYCLES = 8 ran on transistors, while 15 left one cycle of
       margin to 20 us.
     - en_a and fast_a come straight from the synchroniser, READY on
       exactly the planned cycle, wake runs at 0, 8 and 15.
     - ready row at WAKE_CYCLES 15, every corner
   * - R1
     - high
     - With 30 pF, WAKE_CYCLES = 0, 1.32 V and the lowest bias current,
       the plan's slew and settling add up to 8.9 us, and READY could
       rise before VOUT settles.
     - A wake run at exactly those conditions is a row of this project.
       The bias_ok window stays at 6 cycles while that row is met.
     - ready_after_settle_30p row at low_current
   * - R2
     - high
     - A replica of the bias current against a half-value sink of the
       same current trips at any current, so bias_ok could rise at 5 % of
       the final current.
     - The flag compares the I*R drop of the loop resistor with the
       threshold of a detector device fed by a fixed share of the
       current, so the trip follows VGS/R like the current itself.
     - bias_ok_rise and bias_ok_fall rows at every corner (biasok bench)
   * - R3
     - high
     - The plan gave the drawn OTA one extracted row, so either UGB or
       phase margin would ship unchecked after extraction.
     - The OTA's own configuration must hold UGB and phase margin on the
       extracted netlist at every corner and every load and fast setting,
       with the input-pair check and the extracted supply rejection.
     - not built yet, listed in signoff/pending under drawn_ota
   * - R4
     - medium
     - The plan dropped the project's own measurement of LU.b and the
       wide-metal spacing rules, which is the only guard against a deck
       that codes them partly.
     - A script of this project measures both rules on each drawn block,
       with tests on known passing and failing shapes and garbled input.
     - not built yet, listed in signoff/pending under layout_rules

2 Open points
=============

The divider's thermal noise has no row yet and belongs to the later noise
budget of the ECG channel.
