==============================
Reference buffer design review
==============================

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
     - model_wake row (model bench at tt)
   * - DR7
     - medium
     - EN falls and the host stops CLK half a cycle later, so a
       synchronised EN never reaches the core and it stays on.
     - EN low clears the synchronisers, counters and outputs at once.
       Only the rise of EN is synchronised.
     - cases with CLK stopped after EN falls in the seq bench (around the
       model) and in the RTL and netlist testbench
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
     - ugb and pm rows at every corner, load and fast setting with the OTA
       simulated from its extraction; psrr row; pair row of the OTA's own
       configuration
   * - R4
     - medium
     - The plan dropped the project's own measurement of LU.b and the
       wide-metal spacing rules, which is the only guard against a deck
       that codes them partly.
     - A script of this project measures both rules on each drawn block,
       with tests on known passing and failing shapes and garbled input.
     - scripts/layout_rules.tcl on each drawn block in make test, with
       its tests in tests/run_rules.tcl

2 Review of the first cut
=========================

The first cut was read as netlists and waveforms, run on a fresh clone,
and run again at crossings outside the five corners that the supply and
temperature ranges allow. The table below gives each finding with the run
of this project that shows the failure or its absence.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5
     - high
     - Open-loop gain 60.39 dB at fast_hot, and 45.4 dB at ss, 85 C,
       1.08 V with bcs passives, where the PMOS output cascode sat in
       triode. The long diodes that set vbcp and vbcn in strong inversion
       drifted by about 0.2 V between 0 and 85 C.
     - Each cascode line comes from a replica of its cascode standing on
       an rhigh segment, so the folding sources and the mirror keep 0.17
       to 0.29 V at every crossing. The PMOS cascodes are 2 um long. The
       lowest gain at the crossings is 65.4 dB.
     - gain row at the five corners; loop bench at the 40 crossings
       (Reference buffer results at crossings, section 2)
   * - R6
     - high
     - The wake deck stopped with a time step too small at the filtered
       clock node in some crossing runs at slow and skewed MOS corners.
     - ngspice's charge tolerance of 10 fC was more than any node of the
       kit's cells holds, so the step control ignored the logic and tried
       long steps across clock edges, from which Newton did not recover.
       The deck sets chgtol to 1 fC and keeps KLU, the kit's transistor
       cells and the 10 kOhm, 100 fF source of every logic input.
     - wake bench at the five corners and at eight crossings
       (Reference buffer results at crossings, section 3)
   * - R7
     - medium
     - VOUT overshot to 0.678 V (13 %) at tt with WAKE_CYCLES = 15. While
       the pair slewed, one input device took the whole tail, more than
       its folding source gave, so its folding node fell onto the tail.
       The device left saturation, and the change of its gate charge pulled
       the 1 MOhm vmid node up, which VOUT followed.
     - NMOS clamps from en, gated by vbp, hold both folding nodes near
       0.44 V. The overshoot is a wake figure held by the row overshoot
       (at most 10 %), and is 2.2 to 7.4 % over the corners.
       The rest comes from the input device's gate charge as its VGS falls
       from full steering to balance, and costs no settling time against
       the rows.
     - wake bench figure overshoot_pct, per corner in the datasheet
   * - R8
     - medium
     - Turning the fast leg off moved VOUT by 1.05 mV at tt, outside the
       0.6 mV band. The DC error of the two modes differs by less than
       0.11 mV at every crossing, so the step is a transient, as every
       inner node of the OTA steps with the currents. Faster or slower
       off-switches changed it only for the worse (2.7 mV when the folding
       sources lagged the tail).
     - The fast leg adds half of the normal currents, which brought the
       step to 0.52 mV in a schematic run at tt. With the OTA extracted it
       is 0.99 mV at tt and 0.66 to 1.52 mV at the other corners, so
       settling with WAKE_CYCLES of 8 or 15 still follows the end of the
       fast phase. Three ways of switching were tried (Reference buffer
       design failures, section 1), and none kept the
       step inside the band, because it comes from every inner node of
       the OTA moving with the currents. The runs at every corner show
       READY at least 1.45 us after VOUT has settled, and settling by
       17.54 us at worst against the 20 us limit (datasheet, section 5).
     - wake bench figure fast_off_step_mv, settle and ready_after_settle
       rows at WAKE_CYCLES 8 and 15
   * - R9
     - high
     - At tt with WAKE_CYCLES = 0 the master latch of the bias_meta flop
       went to mid-rail with its clock steady and took bias_ok at once, so
       READY rose one cycle before the RTL's cycle.
     - The same long steps as in R6 left the latch on its metastable
       point, where the Gear method held it. The chgtol of R6 removes
       them. The post script now runs the sequencer RTL in Icarus on the
       measured EN, RST_N, bias_ok and clock edges and fails any run whose
       en_a, fast_a or READY edge falls on another cycle or later than
       10 ns after its clock edge.
     - wake post script, every run; unit tests with an output edge moved
       by one cycle either way, an extra edge, and a READY that drops
   * - R10
     - medium
     - The wake figures used only the first rise of READY and averaged
       the error and current at the end whatever READY did.
     - The post script fails a run in which READY falls after its rise or
       rises twice after EN, so both windows lie where READY is high.
     - unit tests ready_falls_again, ready_rises_twice and the two
       whole-waveform cases
   * - R11
     - medium
     - The start-up presets acted at t = 0 but enable came at 200 ns,
       after the power-down devices had parked the loop, so both rows
       showed the parked start.
     - The preset instances are enabled from t = 0. The start from the
       parked state is the row startup_parked, and the planted injector
       fault is judged on it, because from the presets the injector is
       not needed.
     - startup_gnd, startup_vdd and startup_parked rows, every mismatch
       sample

   * - R12
     - low
     - EN arrived 0.2 us before a clock edge, the most favourable phase.
     - EN now rises 20 ns after a rising CLK edge, outside the flops'
       setup and hold window, so the synchroniser loses almost a whole
       cycle, and the run is lengthened to match.
     - settle, ready and ready_after_settle rows

3 Review of the built macro
==========================

The macro with every row of the specification met was read again as an ECG
chip's designer would use it: output noise, loads across the whole 5 to
30 pF range, a switched sampling capacitor on VOUT, 300 mismatch samples
and a supply ramp with EN already high. The table below gives the findings
that the noise, load and mismatch work removes. The others are listed in
section 5.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - high
     - In 300 mismatch samples at tt two outputs sat at -9.0 and -10.0 mV,
       with the NMOS mirror off and the amplifier's gain gone. At
       low_current 2 of 30 samples had a unity-gain bandwidth under
       500 kHz. Each folded branch carried 1.7 uA of a 6.7 uA folding
       source, and the cascode bias references were single units of 1 and
       2 um2.
     - Folding sources sized so that each branch keeps at least 40 % of
       its source at every corner (52 % at worst). Every cascode bias
       reference is drawn from several units of the finger that copies
       it.
     - gain_mismatch, ugb_mismatch and error_mismatch, 30 samples at
       low_current; branch_share in refbuf_margin.toml; make mismatch,
       300 samples at tt and low_current, outside CI (Reference buffer output
       error over mismatch samples), not yet run on this design
   * - R15
     - high
     - No noise figure existed. The output gave 12.9 to 14.9 uV rms in the
       ECG band, three quarters of it flicker noise of the 1 um PMOS
       folding sources, and 125 to 145 uV rms from 0.5 Hz to 100 MHz,
       mostly the 1 MOhm divider.
     - Divider at 0.12 MOhm with eight times the resistor body, a 10.6 pF
       split MIM filter on vmid, a larger input pair, long folding sources
       and a long NMOS mirror. The wideband row is met. The in-band row is
       not: the flicker noise of the folding sources, the input pair and
       the mirror stays above the 3 uV row after three recorded attempts
       (Reference buffer design failures, section 6).
     - noise_band and noise_wide at every corner; the noise bench's split
       by device group
   * - R16
     - medium
     - At 5 pF the wake-up overshoot reached 12.6 % at high_current,
       because the input pair's gate charge kicked the 1 MOhm vmid node.
     - The vmid filter divides the kick by about ten.
     - overshoot_load, settle_load and ready_margin_load at 5 and 30 pF,
       WAKE_CYCLES 0 and 15, every corner, on the core wake deck
   * - R17
     - medium
     - A 2 pF sampling capacitor reset to 0 V and joined to VOUT kicked
       vmid by 17.6 mV through the pair's gate, and VOUT took 1.32 us at
       tt and 1.63 us at low_current to return within 0.1 %.
     - The vmid filter holds the kick on vmid under 1 mV.
     - kick bench and the kick_recovery row, every corner
   * - R19
     - low
     - The NMOS cascode of the mirror's diode side was 87 mV into triode
       at fast_hot, and the mirror 7 mV at low_current with the fast leg
       on.
     - The diode side has no cascode, the mirror is long and wide enough
       for its VDSAT, and the vbcn replica stands on 160 um of rhigh.
       Every saturated OTA and bias device keeps 50 mV of margin at every
       corner with the fast leg off and on.
     - sat_margin in refbuf_margin.toml; gain_fast at every corner

4 Review of the plan's noise, mismatch and supply sections
==========================================================

The plan for this work was read by arithmetic alone by a reader with no
part in it. The findings below changed the plan before design work.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - A separate precharge aims at 0.5·VDDA, but vmid settles to the
       divider's own ratio. With 9 pF on 1 MOhm the residue would still be
       out of band at READY in 15 to 27 % of parts at WAKE_CYCLES 0.
     - The precharge needs no source of its own. The upper filter half
       hangs from the divider's switched top, so vmid lands within a few
       millivolts of the divider's value when the switch closes, and the
       residue decays with 0.12 MOhm times the filter, 0.8 to 1.9 us over
       the corners. Power-down pulls the top to VSS, so a short
       power-down leaves no charge behind.
     - settle_mismatch and ready_margin_mismatch, 30 samples at tt,
       WAKE_CYCLES 0; the load rows at every corner
   * - P4
     - medium
     - The divider's thermal floor and rhigh's flicker noise took the
       in-band total to 3.3 to 3.5 uV against 3.0 uV.
     - Divider at 0.12 MOhm with eight times the body, under 1 uV in band.
     - noise_band, divider group of the noise bench
   * - P5
     - medium
     - A filter capacitor from vmid to VSS alone took the supply rejection
       at 1 kHz under 40 dB.
     - The filter is split into halves to the divider's top (VDDA when
       enabled) and to VSS.
     - psrr_gate, at least 40 dB at every corner

5 Review of the quiet reference
===============================

The landed quiet-reference design was run again on a fresh clone, at
crossings of process, supply, temperature and rhigh, and read as
netlists, benches and waveforms. The first finding corrected the corners
of the locked limits themselves. The figures in the Fix column come from
the fresh-clone CI run named in the datasheet, section 5, and from ``make
crossings`` on the same cells, with refbuf_ota and refbuf_cbias extracted
unless the entry says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - The plan put the lowest bias current at 85 °C and the highest at
       0 °C. The tail current rises with temperature, because rhigh's
       resistance falls faster than VGS: 4.9 uA at ff, 1.08 V, 0 °C, wcs,
       and 16.5 to 18.6 uA at 85 °C with bcs. The speed rows never ran at
       the lowest current, nor the headroom at the highest.
     - low_current is ff, 1.08 V, 0 °C, wcs, and high_current sf, 1.08 V,
       85 °C, bcs, in the locked limits and in refbuf_margin.toml.
     - every row at the new corners
   * - Q2
     - high
     - At the new high_current the gain was 51.9 dB (52.3 dB with the fast
       leg on) against 60 dB, and 45.4 dB in the worst of 30 mismatch
       samples. The margin deck missed 50 mV at 11 of 40 crossings. The
       7.5 um by 10 um mirror ran at a VDSAT of 0.30 to 0.35 V, and the
       cascode lines followed the reference's VGS.
     - Thick-oxide NMOS output cascode, 25 um by 5 um mirror, wider
       folding sources and cascodes, and cascode lines from replicas at
       the current density of the device under each cascode, with a share
       of the vbcp replica's current switched in with the fast leg. Each
       folding source gives more than the whole tail. Gain 66.9 dB at
       high_current, 64.4 dB with the fast leg on, 65.7 dB or more in
       every mismatch sample, phase margin 66.0 degrees or more. On the
       schematic the margin deck gives 52.2 mV or more and a branch share
       of 51.4 % or more at all 40 crossings. In-band noise 6.35 to
       7.50 uV.
     - gain_margin (63 dB, fast leg off and on), gain_mismatch at
       high_current and fast_hot, pm_mismatch, sat_margin and
       branch_share at the five corners, make crossings
   * - Q3
     - high
     - Core wake deck, slow_cold, 30 pF, WAKE_CYCLES 0, 10 mismatch
       samples: READY margin 0.04 to 1.68 us, so about 7 % of parts would
       raise READY before VOUT settles.
     - Open. The mismatch rows still run at tt with 20 pF. The nominal
       READY margin at that point is 1.21 us on the landed cells
       (ready_margin_load at slow_cold, 30 pF, WAKE_CYCLES 0, CI run),
       against 0.51 us before the rebias.
     - listed in signoff/pending
   * - Q4
     - medium
     - Power-down 91.8 nA at fast_hot against 100 nA. Three thin-oxide
       switches above the PMOS-line sinks leaked 16.8 nA each, and the
       slew clamps' gates on vbp drew 8.6 nA.
     - A thin-oxide NMOS leaks about 10 nA per um at ff and 85 °C from
       0.5 um of length up, so the four switches are thick oxide and sit
       under their sinks. The clamp gates follow vbp through a switch
       and sit at VSS in power-down. 42.7 nA at fast_hot.
     - idd_pd_margin (50 nA) at every corner
   * - Q5
     - medium
     - The wideband noise row ran at 20 pF only, 78.9 uV at 5 pF and
       fast_hot against 41.4 uV at 20 pF.
     - The noise bench takes the load as a parameter, and the datasheet
       gives 5, 20 and 30 pF. noise_wide stays at 20 pF.
     - noise_wide, noise_wide_load (5 and 30 pF, no limit)
   * - Q6
     - medium
     - The ADC samples VOUT as its switch opens. At slow_cold VOUT was
       -0.745 mV from final then, outside the 0.1 % band, while the
       recovery row passed. The capacitor was always reset to VSS.
     - The kick bench prints the error at opening and the track time for
       0.1 %, with the reset to VSS and to VDDA, and the datasheet gives
       both per corner.
     - kick_open_error, kick_track and their VDDA settings (no limit);
       kick_recovery
   * - Q7
     - medium
     - The crossing tables and datasheet sections 8 and 14 were older than
       the design, and doc/mismatch.rst was a 10-sample trial.
     - make crossings (short benches and the margin deck at 40 crossings,
       the wake deck at eight) and make mismatch (300 samples at tt and
       low_current) on the landed design, each naming its commit.
     - doc/crossings_short.rst, doc/crossings_margin.rst,
       doc/crossings_wake.rst, doc/mismatch.rst
   * - Q8
     - medium
     - CI took 2630 s at the landing. 21 whole-macro wake runs took 108 of
       153 CPU-minutes, and the divider_slip fault reran one.
     - The locked wake rows name their setting, so they share runs, the
       30 pF READY row runs on the core deck, the fault fails the error
       row over mismatch on the offset bench, the drawn blocks are
       simulated with their parallel fingers merged, and the three short
       configurations run beside the macro's.
     - .ci/run wall time in the README

6 Open points
=============

READY under mismatch where its margin is smallest (Q3), a supply ramp with
EN high from the start (R13, P2, P3) and the model's settling for good
(R18) are not built yet. The layout findings R20 to R24 wait for the
drawing of the divider, the current source and the clamps, and for a
review of the redrawn OTA and cascode bias generator against them. Each
stands in signoff/pending, and the in-band noise row stays there unmet
with its best figure.
