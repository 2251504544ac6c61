===================================
Reference buffer design failures
===================================

Each design failure met while building the first cut is kept here with its
cause and fix. All were found in schematic runs of the benches named.

1 Analog blocks
===============

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Reference VGS 0.42 V at tt (startup bench)
     - The reference device was too wide for 0.47 uA.
     - Narrowed to 0.4/10 um, which gives 0.46 V.
   * - Current source mirror in triode at high_current
     - The follower left no headroom for the PMOS mirror at 1.08 V.
     - Wide mirror in weak inversion (10/4 um) and a 10/1 um follower.
   * - Start-up branch passed 70 nA into the running loop at fast_hot
     - One sense device between pg and n1 stayed on at ff and 85 C.
     - Two-device sense stack, narrow, with a stronger pull-up.
   * - bias_ok floated with the loop at zero current (biasok bench)
     - Nothing held the detector node while its current source was off.
     - A pull-up driven by the start-up node.
   * - bias_ok tripped at 0.50 of the current at the hot corners
     - The detector device was too wide for its share of the current.
     - 0.3 of the loop current into a 0.3 um detector.
   * - Bias lines all at 0 V (loop bench harness)
     - The cbias diode sat on vbn and left the iref pin floating.
     - Diode on iref, vbn fed through 59 kOhm of rhigh.
   * - Mirror ratios off by up to 50 % in refbuf_cbias
     - Reference and mirror fingers had different widths.
     - Unit fingers everywhere (1 um NMOS, 2 um PMOS), scaled by count.
   * - One folded branch collapsed at tt
     - Folding current only about half the tail.
     - Folding source sized at half the tail plus the branch current.
   * - OTA gain 62.6 dB at tt, 54 dB with the fast leg on
     - NMOS intrinsic gain in weak inversion is 25 to 47 in this PDK,
       and the cascode lines had no room for doubled current.
     - Longer input pair, cascodes and mirror. vbcp moved down and vbcn up.
   * - UGB 400 kHz at low_current
     - The folded branch fell to 0.23 uA as the folding-to-tail ratio
       drifted 16 % over corners.
     - 1 um unit sinks matched to the tail, fewer fast-tail fingers.
   * - OTA inner nodes floating in power-down
     - The OTA had no enable, so tail, folding and mirror nodes were held
       only by leakage.
     - en and enb ports on refbuf_ota and minimum clamps to VSS.
   * - Gain 45.4 dB at ss, 85 C, 1.08 V, bcs (loop bench at the
       crossings)
     - vbcp and vbcn came from long narrow diodes in strong inversion,
       whose VGS rose by about 0.2 V from 0 to 85 C, so the folding
       sources took 0.40 V and the PMOS output cascode was left in triode
       (gm/gds of 7.6). A first replica on a whole 153 um rhigh segment
       overshot on the NMOS side (52.4 dB), because the reference VGS
       spreads from 0.35 to 0.66 V over the crossings.
     - Replicas of the cascodes on 115 um and 84 um rhigh segments, with
       their current densities matched to the cascodes, and PMOS
       cascodes 2 um long. 65.4 dB at the worst crossing.
   * - VOUT overshoot of 13 % on wake-up (wake bench at tt)
     - The folding source of the conducting input device gave less than
       the whole tail, so the folding node fell onto the tail node and the
       device's gate charge, released as it left the triode region,
       pulled the 1 MOhm vmid node up. Holding the divider switch off until
       bias_ok, so that the tail would follow vmid up, left the peak at
       0.674 V and was taken out again.
     - Slew clamps on both folding nodes (NMOS from en, gated by vbp).
       0.633 V at tt in the schematic, and 2.2 to 7.4 % over the corners
       with the OTA extracted.
   * - VOUT step of 1.05 mV when the fast leg turns off (wake bench at
       tt)
     - Every inner node of the OTA steps when half of its currents go,
       and the mirror side recovers through the mirror pole. A weaker PMOS
       off-switch made it 2.7 mV, and a stronger one or a weaker NMOS one
       left it at 1.05 mV.
     - A fast leg of half the normal currents: 0.52 mV at tt in the
       schematic, but 0.66 to 1.52 mV over the corners with the OTA
       extracted. The step stays outside the band, and the settle and
       ready rows are met with READY at least 1.45 us after settling.
   * - UGB 488.8 kHz at slow_cold after the cbias layout (loop bench)
     - The reference and sink fingers in refbuf_cbias were split into
       0.5 um NMOS and 1 um PMOS fingers for a true common centroid,
       while the OTA's tail and folding sources keep 1 um and 2 um
       fingers. The narrow-width effect moved the mirror ratios across
       the two blocks by 8 to 13 %.
     - Unit fingers of the OTA's width in refbuf_cbias, with the one-unit
       devices flanking the axis of each mirror.
   * - Power-down current 119 nA at fast_hot (pd bench)
     - An off NMOS with VDDA across it leaks about 13 nA/um at fast_hot,
       forty times a PMOS, and NMOS gates at VDDA tunnel about 5 nA/um2.
       The control inverters and the cbias sinks under the PMOS lines
       did both.
     - Stacked minimum pull-downs in refbuf_park, minimum clamps, and a
       series switch on en under each cbias sink. 51 nA after the fix.

2 Benches and scripts
=====================

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Time step too small at logic edges (wake bench), in about one run
       in three at every corner
     - The SPARSE linear solver lost convergence as the sequencer's cells
       switched. Option changes (reltol, abstol, rshunt, trap, maxord,
       itl4) only moved the failure. Four kit flops and a buffer showed it
       on their own.
     - The wake deck selects KLU, each logic input comes through 10 kOhm
       and 100 fF into a kit buffer, and syn/refbuf_seq.tcl puts 1 fF of
       wire on every net between cells and 0.5 fF on every node inside a
       cell. KLU with the smoothed inputs alone still failed in one run in
       six.
   * - Time step too small at rising CLK edges in crossing runs at slow
       and skewed MOS corners (wake bench), reported at clk_f or vout
     - ngspice's default chgtol of 10 fC is more charge than any node of
       the kit's cells holds, so the step was set by the smooth filtered
       input, and steps of about 0.7 ns were tried across the clock
       buffer's switching. At sf, 0 C, 1.08 V Newton failed on 7 of 13
       rising edges. ngspice starts each retry from the failed attempt,
       and at 24.5 us no retry converged down to 1e-19 s. The node named
       is the first free node of the matrix, not the cause.
     - chgtol of 1 fC in the wake deck, with KLU, the kit cells and the
       smoothed inputs kept. The same run then had no Newton failure in
       34 us, with twice the time points. In 12.6 us runs at that corner
       SPARSE gave 3 Newton failures and a 2 ns maximum step 2, while an
       rshunt of 1 TOhm and a chgtol of 3 fC gave none. itl4 had no
       effect. The five corners and eight crossings then ran at
       WAKE_CYCLES 0, 8 and 15 without a failure.
   * - bias_meta took bias_ok one cycle early at tt, WAKE_CYCLES = 0
       (wake bench), and READY rose at 10.50 us
     - A 10 ns step into the rise of bias_ok was rejected, and its 1.55 ns
       retry started from the rejected solution. Newton put every node of
       the flop at mid-rail with CLK steady. That metastable point solves
       a step fifty times the latch's regeneration time, so the Gear method
       held it for 10 ns until bias_ok tipped it through the off pass
       gate. The 10 fC charge tolerance did not see the jump.
     - chgtol of 1 fC, as above. In twelve 6.5 us runs with shifted
       maximum steps and EN times, the largest excursion of a flop node
       from its rail with CLK steady fell from 58 mV to 4 mV. The wake
       post script replays the measured CLK, RST_N, EN and bias_ok edges
       into the RTL in Icarus and fails a run whose en_a, fast_a or READY
       edge falls on another cycle or comes with the clock steady.
   * - Loop gain read -0.5 on a loop of known gain 31.25
     - Wrong closed form for the probe combination.
     - Middlebrook's combination of the voltage and current return ratios.
   * - Stability bench needed a source inside the current source
     - The local loop could not be broken from outside.
     - n1 and ng are ports of refbuf_ibias, joined in refbuf_core, and the
       bias_loop bench puts its probe between them.
   * - psrr deck stopped with "indexing a scalar"
     - A one-point AC sweep gives a scalar, which cannot be indexed.
     - The rejection is taken from the scalar itself.
   * - Planted start-up fault not caught (faults check)
     - A preset run that stayed at zero current never reached 90 % of
       the normal current, so the startup bench printed no start time to
       judge.
     - A preset run still under 50 nA at its end prints the length of
       the run, 29.8 us, as its start time. The planted fault wires the
       injector to the mirror gate, which holds the loop at zero current.
   * - Both start-up rows showed the parked start (startup bench)
     - The .ic presets act at t = 0, but enable came at 200 ns, by which
       time the power-down devices had taken pg to vdda and n1 to vss.
     - The preset instances are enabled from t = 0, and the parked start
       is a third instance and row.
   * - A measure named like a node hid the node
     - ngspice vectors and node names share one name space.
     - Result names differ from node names.

3 Logic and synthesis
=====================

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Yosys script stopped at rename and cd
     - yosys -import does not override Tcl's own commands.
     - Every command is called as ``yosys <command>``.
   * - write_spice gave no subcircuit and no supply pins
     - The top module was written bare, and the cells had no power pins.
     - The top attribute is cleared, and cells get stubs in the kit's pin
       order with vddd and vss connected.
   * - 612 unknown outputs reported in Icarus
     - ``$isunknown`` on a concatenation of known nets returned 1.
     - The testbench checks the reduction XOR against ``1'bx``.
   * - Outputs unknown from time 0
     - A clear that is active at time 0 never sees a falling edge.
     - The testbench starts with EN high, so RST_N gives the first clear.

4 Layout
========

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - A failing layout script left make's status at 0
     - Magic prints "Error parsing" for a Tcl error in its command-line
       script and still exits with 0.
     - Each layout script sources itself under catch, deletes any
       partial GDS and exits with 1.
   * - rhigh failed the kit's rules and Magic's own GDS reader
     - Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), and has
       no mask hint for nSD.
     - A KLayout step copies each resistor cell's pSD shape onto nSD and
       EXTBlock, as the kit's rhigh PCell draws them.
   * - M2.d on every rhigh end contact
     - The rhigh generator adds via1 and a small metal2 pad to each end
       contact by default.
     - The generator is called with vias 0, and the free end gets a
       larger labelled metal1 patch (M1.d).
   * - M1.b notches beside the contact strips
     - A via pad wider than its stub, and stubs 0.08 um from the gate
       contact.
     - Via pads as wide as the stub, and stubs that pass the gate 0.12 um
       outside the contact.
   * - Cells moved only in part
     - move by dx dy does not parse its x value, and select area followed
       by move shifted part of the cell.
     - Every cell is placed with move e, w, n or s by coordinates computed
       from the origin.
   * - Act.b at the 0.15 um clamps of the OTA
     - The generator moves the source and drain contacts of a finger
       narrower than 0.30 um out by 0.03 um, so packed clamps were 0.18 um
       apart in active.
     - Those fingers take a half-extent of L/2 + 0.37 um.
   * - Gate via too close to drain metal1 on short gates
     - On gates under 0.42 um long the via pad on the gate contact came
       within 0.16 um of the drain metal1.
     - Only long gates get the via on the contact; short gates rise on a
       stub to a track above.
   * - LU.d and LU.d1 on the OTA's tie strips
     - A strip contacted only under its supply stubs had more than 6 um of
       active beyond a contact.
     - Fill contacts on minimum metal1 patches between the stubs.
   * - The project's LU.b measurement gave up on the OTA
     - With a tie strip below and above each NMOS row, points equally far
       from two ties took more than 200,000 cell splits to bound.
     - A strip directly under each row's fingers, with the next strip
       farther than the row's own. The measurement takes 0.3 s.

5 Model and sequencer benches
=============================

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The model met model_wake at tt (0.5 %) only because two errors
       cancelled, and reached 6.7 % at fast_hot
     - The model started VOUT as soon as the bias current was up, 0.35 us
       early at tt, and had no overshoot, so it approached the band
       exponentially where the transistors cross it at full slew.
     - A drive delay (T_DRIVE_US) after the current is up, and the lift
       of vmid by the input pair's gate charge at the end of the slew
       (KICK_MV), both measured in the core_steps deck.
   * - Model VOUT ran away to 1.03 V
     - The vmid lift was applied at every end of a slew, and each lift
       started a new slew.
     - One lift for each start of the current source.
   * - The model had no fast-leg turn-off step
     - FAST_STEP_MV is the settled difference with the fast leg on, about
       0 mV, while the transient step when fast_a falls is 0.66 to 1.50 mV.
     - A step of FAST_OFF_MV on VOUT when fast_a falls, measured in the
       core_fast deck, which the loop then removes.
   * - Model bench failed at slow_cold
     - Its log check took ngspice's "singular matrix" warning at the
       operating point for an error, although gmin stepping recovers.
     - The pattern is dropped. A run that stops before its end time still
       fails the bench.
   * - Sequencer bench did not compile in Icarus 12
     - An array initialiser that Icarus 13 accepts.
     - Plain assignments, so the bench runs on both installs.
   * - The model bench stopped at tt with "not settled from 1.1e-5 to
       1.3e-5: spread 0.14 mV over 0.1 mV" (model bench, schematic)
     - vmid lands about 11 mV under its final value when the divider
       switch closes, and the residue decays with the filter's 2.6 us. Each
       phase of core_steps gave VOUT 15 us, so VOUT still moved in the
       settled window, and the model, whose vmid rose with the 63 % time of
       the landing (11.5 ns), carried no residue at all.
     - core_steps gives the first phase 25 us and stops when the residue
       left at its settled window is above 20 uV. The model lands vmid at
       0.5·VDDA + LAND_MV and lets the residue decay with TAU_DIV_US, timed
       as its fall to 1/e after the slew. model_wake came to 0.53 % at tt
       in the model bench at commit c5a8f9c.
   * - KICK_MV, read as vmid's peak over its final value, no longer saw the
       input pair's gate charge (model bench, schematic)
     - With the filter, vmid stays under its final value until the residue
       has gone, so the peak is that of unrelated steps.
     - KICK_MV is the residue at the end of the slew, from the decay taken
       back to that point, less the landing decayed to it.

6 Noise and folding stage
=========================

The rework of the OTA and the cascode bias for output noise, the folded
branch current and saturation margin met the failures below, in schematic
runs of the noise, margin and loop benches.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Noise bench stopped with "no data saved for Noise analysis"
     - A save line limited the stored vectors, and .noise needs every node.
     - No save line in the noise deck.
   * - Group split of the wideband noise came to several mV against a total
       of 131 uV
     - ngspice's own integral of each device's noise in the second noise plot
       goes wrong over 0.5 Hz to 100 MHz, and the names of those totals end in
       a space.
     - Each device's density is integrated in the deck, trapezoid on power.
       The groups then add up to the total within 0.3 uV.
   * - Mirror-side NMOS cascode 71 to 83 mV into triode at low_current, and
       60 mV at fast_hot, once the mirror was long
     - The cascode's VDS is the mirror's VGS less its VDS, and at ff and 85 C
       the threshold leaves less than the two VDSAT and both margins.
     - The diode side of the mirror has no cascode. The output side keeps
       its cascode and the gain, and the 10 um mirror keeps the error from the
       unequal drains small.
   * - No vbcn setting kept the output-side mirror and its cascode both
       50 mV into saturation with a 1 um by 8 um mirror
     - In deep strong inversion the mirror's VDSAT reached 0.34 V, and 0.42 V
       with the fast leg on, against 0.54 V at the output.
     - A wider mirror (7.5 um by 10 um in three fingers) and 160 um of rhigh
       in the vbcn replica.
   * - Tail and folding currents 12 % high once the references were drawn
       from several 2 um fingers
     - The copies, at 0.4 to 0.6 V of drain, gain more over the diode with
       2 um fingers than they did with 1 um fingers at the same ratio.
     - Fewer units in the tail (64) and in each folding source (27).
   * - Wake-up overshoot 9.1 % at tt (WAKE_CYCLES = 8) and 22.3 % at
       high_current (WAKE_CYCLES = 0), against 10 %
     - The tail took more than a folding source gave, so the folding node
       fell onto the tail and the input device's gate charge kicked vmid.
       The 10 um folding sources put 27 pF on vbp, which took about 4 us to
       come down while the tail was already on, and moved vbp 0.2 V further
       from vdda, so the slew clamps held the folding node only under the
       tail.
     - Folding sources 4.5 um long (about 4 pF on vbp), fast-leg sources from
       short 0.5 um by 1 um fingers, and a tail of 56 units (8.4 uA), under
       each folding source. The wake bench on the schematic then gives
       1.9 % at tt and 5.8 % at high_current (WAKE_CYCLES = 0) and 2.9 % at
       tt (WAKE_CYCLES = 8).
   * - Clamps with their gates on en drew 5.3 uA at fast_hot, and with their
       gates 0.1 V under en 0.36 uA, which took the gain to 58.3 dB
     - en less the clamp threshold lies near the folding node at ff and
       85 C, and a conducting clamp shunts the folding node.
     - The clamps stay on vbp, and the sizes of the entry above keep the
       folding node up.
   * - Wake bench stopped at high_current, WAKE_CYCLES = 15, with "Transient
       op failed, timestep too small"
     - The operating point of the parked macro at t = 0 did not converge
       (gmin and source stepping failed). The first-cut cells converge on the
       same deck, and any small change to the new ones converged too, so the
       failure is numerical.
     - The power-down clamp on the mirror gate is 0.3 um wide. The first
       operating point of every wake run made so far then converges.
   * - In-band noise 7.08 uV at tt and 7.80 uV at low_current against
       3 uV, with 4.5 um folding sources (noise bench on the schematic)
     - At low_current the folding sources gave 6.50 uV, the input pair
       3.08 uV, the NMOS mirror 2.58 uV and the divider 1.20 uV. The
       divider and the bias lines alone take 2.0 uV² of the 9 uV² that
       3 uV allows, and the mirror's 6.6 uV² leaves nothing for the rest.
     - Not fixed. The attempts below, the third after the vmid filter
       was in place, are recorded here, and the row stays in
       signoff/pending with the figure of the kept design.
   * - Third attempt: folding sources of 27 units of a 2.2 um by 10 um
       finger, the longest channel that the kit's model covers, at the old
       W/L, with a vbp sink of 12 units and a vbp diode of 6 units so that
       vbp comes down three times faster
     - The noise bench on the schematic gave 4.65 uV at tt, 4.91 uV at
       slow_cold, 4.49 uV at fast_hot, 5.08 uV at low_current and 4.21 uV
       at high_current, still over 3 uV. With both blocks redrawn and the
       upper filter half trimmed, the core wake deck (signoff sim
       signoff/refbuf.toml wake_core, extracted) settled after READY at
       WAKE_CYCLES = 0: margin -1.24 us at slow_cold with 5 pF and
       -0.06 us at high_current with 30 pF, because the faster vbp left a
       larger lift of vmid at the end of the slew, which then decays with
       the filter's 3.7 us at slow_cold.
     - Not kept. The folding sources stay 4.5 um long with the 4-unit
       vbp sink and the 2-unit diode.
   * - Wake-up at high_current (WAKE_CYCLES = 0) with 9 um and 10 um
       folding sources and the 4-unit vbp sink settled in 13.1 and 14.0 us,
       after READY (margin -3.1 and -4.1 us), with 3.4 and 3.2 % of
       overshoot
     - The sources put five times the gate load of 4.5 um ones on vbp,
       which came down later than the tail turned on. The folding node fell
       onto the tail, and the input device's gate charge kicked vmid. The
       filter cuts the kick to a few percent, but it then decays with the
       filter's 2.6 us.
     - The third attempt above gave vbp three times the current, which
       brought this case to 0.28 % of overshoot and a READY margin of
       2.6 us but failed elsewhere.
   * - Input pair of 768 um² each (384 um by 2 um) gave 1.64 uV instead of
       3.08 uV at low_current, but the wake-up at tt (WAKE_CYCLES = 0)
       settled in 13.7 us with READY at 10.0 us, and in 11.2 us with
       384 um² (272 um by 1.4 um)
     - As the tail turns on, the inversion charge of the larger gates is
       drawn from vmid. VOUT came up 13 mV low and recovered with the
       filter's 2.6 us.
     - The pair keeps its 192 um² (1 um long).
   * - NMOS mirror 14 um long (10.5 um wide) took the phase margin at
       fast_hot, 5 pF, fast leg on, from 62.3 to 58.9 deg
     - The mirror pole falls with the gate area at a fixed W/L, while its
       noise falls only as 1/L.
     - The mirror stays 7.5 um by 10 um. Its 2.0 to 2.8 uV and the
       divider's 1.2 uV leave the 3 uV row out of reach in this topology.
   * - idd_pd 142.7 nA at fast_hot against 100 nA with a 6 um by 0.5 um vbp
       switch under the 12-unit sink of the third attempt, and 103.6 nA
       with a 2 um one
     - The wider sink and switch leak more from vbp, which sits at vdda in
       power-down.
     - A 1 um by 1 um switch gave 91.8 nA in that attempt. The kept design
       has the 4-unit sink and its 2 um by 0.5 um switch.

7 Divider filter and kickback
=============================

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - vmid landed 17.6 mV under 0.5·VDDA when the divider switch closed,
       with two equal 5.05 pF halves (transient of the core from en_a at
       tt)
     - The halves divide the step on top, but the body capacitance of the
       rhigh legs, the OTA gates and the vmid wiring take about 0.3 pF
       worth of charge from vmid, and the residue then decays with 2.6 us.
     - The upper half is made larger than the lower one by that charge.
   * - With the upper half sized to land exactly at tt (0.31 pF larger),
       vmid stood 1.1 mV above its final value 5 us after en_a at
       slow_cold, and VOUT 0.7 mV at 7 us (same transient)
     - At the end of the slew the input pair's gate charge lifts vmid by
       about 1.5 mV at slow_cold, and the filter's time constant is 3.7 us
       there, against 0.54 mV of band.
     - 0.24 pF of difference lands vmid 2 to 6 mV low over the corners,
       so that the lift cancels part of it. VOUT is 0.15 mV from its final
       value 7 us after en_a at slow_cold, and at most 0.33 mV 8 us after
       en_a in 20 mismatch samples there.
   * - function and function_tt read "not measured" at slow_cold (wake
       bench, WAKE_CYCLES = 0)
     - error_mv came to 0.126 mV, under a thirtieth of its 4 mV limit, and
       signoff takes such a figure for one printed without its unit's
       prefix.
     - The wake bench lists error_mv in as_printed, because it is printed
       in mV.
   * - The kick bench's run was voided at tt
     - The measure of the last crossing of the upper band edge finds
       nothing when VOUT does not overshoot, and a failed measure that
       other lines use voids the run.
     - Recovery is the last zero crossing of VOUT's distance outside the
       band, which exists because VOUT always drops out of the band when
       the switch closes.
   * - READY rose 1.7 us before VOUT settled at slow_cold, 5 pF,
       WAKE_CYCLES = 0, once the reworked OTA met the filtered divider (core
       wake deck)
     - The larger input pair takes more charge from vmid as it turns on,
       so vmid landed 9 to 16 mV low (kick bench), and the residue decayed
       with 3.7 us at slow_cold.
     - The upper half trimmed for the new pair.
   * - After a power-down of 2 us, VOUT was still 1.26 mV from its final
       value 8 us after the next enable at slow_cold (transient of the core)
     - The filter discharged only through the legs, so the next landing
       started from a charged filter.
     - An NMOS pulls the divider's top to VSS in power-down, which takes
       vmid down through the upper half at once. The same transient then
       gives 0.10 mV.
   * - READY rose 1.14 us before VOUT settled at slow_cold, 30 pF,
       WAKE_CYCLES = 0, with both drawn blocks extracted (core wake deck)
     - The long slew into 30 pF ends with a lift of vmid by the pair's gate
       charge of about 1 mV, which the landing residue no longer cancels
       after 7 us.
     - The upper half trimmed lower, so that vmid lands 4 to 10 mV low.
   * - The sequencer bench around the model failed once at slow_cold, READY
       0.121 % from VOUT's final value after a late bias_ok
     - With the bias late, the landing residue has gone when the OTA
       slews, and the 2.4 mV lift at the end of the slew decays with the
       filter's 3.8 us, so 0.6 mV is left when READY rises. The transistors
       behave the same, because the model's parameters come from them.
     - The divider is halved to 0.12 MOhm at vmid with segments twice as
       wide, so the filter's time constant is under 2 us at every corner,
       and the upper half is trimmed again for the larger body capacitance
       of the legs.

8 Gain and headroom at the real ends of the bias current
========================================================

The corners of the locked limits moved to the real ends of the bias
current, 4.9 uA of tail at ff, 0 °C, 1.08 V, wcs and 16.5 uA at sf, 85 °C,
1.08 V, bcs. The rework of the folded stage and the cascode bias lines for
those corners met the failures below, in schematic runs of the margin, loop,
noise and power-down benches and of a margin deck at the 40 crossings.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - OTA gain 51.9 dB at the new high_current, 52.3 dB with the fast leg
       on, against 60 dB (loop bench)
     - The NMOS output cascode sat 20 mV into triode and the PMOS cascode
       2 mV over its VDSAT, because the 7.5 um by 10 um mirror needed a VDSAT
       of 0.30 V at 16.5 uA of tail and the I*R replicas followed the
       reference's VGS, which falls at 85 °C while VDSAT rises.
     - Wider mirror (25 um by 5 um) and folding sources, and cascode lines
       from replicas that follow VDSAT (entries below).
   * - Gain stuck near 62 dB at high_current with every device 50 mV or more
       into saturation
     - A thin-oxide NMOS reaches a gm/gds of only 25 to 47 from 1 um to
       8 um of length (measured on a lone device at 4 uA), so the NMOS
       cascode and the mirror under it gave 14 to 24 MOhm.
     - Thick-oxide NMOS cascode (sg13_hv_nmos, 384 um by 1 um), whose gm/gds
       is 100 to 150. The gain is then 64.1 dB at high_current with the
       fast leg on and 68.5 dB with it off.
   * - vbcn replica on a triode device with its gate on vbcn put the mirror
       drain at 230 mV at low_current and 462 mV at high_current
     - The triode device's resistance rises as mobility falls at 85 °C, so
       its drop grew faster than the mirror's VDSAT.
     - A diode replica of the cascode at 25 times its current density on
       50 um of rhigh. The mirror drain then follows VDSAT from 190 mV to
       310 mV.
   * - The vbcn source 50 mV into triode at high_current once the cascode
       was thick oxide
     - vbcn is the thick cascode's VGS (0.64 V at sf and 85 °C) plus the
       mirror drain, within 0.1 V of vdda at 1.08 V, and the source on vbp
       needs 0.25 V.
     - The vbcn source runs on a line of its own at low overdrive (vbpl,
       VDSAT 140 mV), and the cascode is 384 um wide for a lower VGS.
   * - Folding sources 44 mV over VDSAT at low_current and the mirror 45 mV
       with the fast leg on, 48 mV at fs, 85 °C, 1.08 V, wcs (margin deck at
       the crossings)
     - The fast leg nearly doubles the cascode currents, which raises their
       VGS and takes 20 to 30 mV from the devices under them.
     - A sixth of the vbcp diode's current joins it while the leg is on,
       through a thick-oxide switch, and the mirror's W/L went from 3 to 5.
       The smallest margin over the crossings is then 54.6 mV.
   * - Branch share 39.3 % at fs, 85 °C, 1.08 V, bcs (margin deck at the
       crossings)
     - The folding sources of 32 units left too little over the tail half
       at that crossing.
     - 34 units, 42.7 % at the same crossing.
   * - Phase margin 62.6 degrees at fast_hot, 5 pF, fast leg on, with a
       7 um mirror, and 58.7 degrees with 3 um PMOS cascodes (loop bench)
     - The mirror pole and the folding-node pole, each loaded by a larger
       gate area.
     - 5 um mirror (67.8 degrees) and 2 um PMOS cascodes. 2.5 um cascodes
       gave 0.8 dB more gain for 4 degrees less.
   * - Power-down 123 nA at fast_hot with the fourth sink, and 76 nA with
       the sink switches 2 um long (pd bench)
     - A thin-oxide NMOS leaks about 10 nA per um of width at ff and 85 °C
       from 0.5 um of length up, and less at 0.13 um, so a longer switch
       barely helped.
     - Thick-oxide switches, 8 um by 0.5 um, which leak picoamperes.
   * - Branch share 32 to 38 % with the thick switches above the sinks
     - The switch's source sat at the sink's drain, about 0.5 V up, so the
       thick device with its body effect ran near threshold and held the
       sink's drain low, which cut the sink's current by 18 %.
     - Each switch sits under its sink with its source on vss. The
       power-down current is then 41 nA at fast_hot.
   * - READY 0.55 us before VOUT settled at slow_cold, 20 pF, WAKE_CYCLES
       = 0, with the drawn blocks extracted (core wake deck), and the
       sequencer bench around the model failing at slow_cold with VOUT
       0.105 % off when READY rose
     - With 34 source units the branch share fell to 47 %, so a folding
       source gave less than the whole tail. During the wake-up slew the
       folding node fell onto its clamp, and at the end of the slew VOUT
       rose 2.1 mV over its final value and decayed with the divider's
       2 us. The model's lift went from 2.9 to 5.3 mV.
     - 40 source units, so each source gives more than the whole tail at
       every crossing (51.4 % or more), and 10 in place of 14 fast-leg
       source units, because more only adds branch current. A wider vbcn
       source and 90 um and 50.5 um replica resistors keep the margins.
   * - Core wake deck crawled for over 30 minutes at slow_cold with both
       drawn blocks extracted, at steps of picoseconds from the first logic
       edge on
     - Magic gives every finger a PSP instance of its own, 368 in the OTA.
       In power-down the 80 folding-source fingers, half of them facing
       the other way, held Newton to 19 iterations a time point (4129
       iterations for 221 points against 306 with the schematic's
       sources).
     - The benches simulate Magic's extraction with each group of parallel
       fingers merged into one device of ng fingers, facing as in the
       schematic, with junction areas summed (scripts/merge_fingers.tcl).
       The same deck then runs 8 us in 9 s, as the schematic does.
   * - READY only 0.34 us after VOUT settled at slow_cold, 20 pF,
       WAKE_CYCLES = 0, with the drawn blocks extracted, against 2.8 us on
       the schematic (core wake deck)
     - The OTA's vp gate track ran beside vn's and coupled 35 fF to it.
       VOUT, which is vn, rises 0.54 V during the wake-up slew and lifted
       vmid by about 1.8 mV through that coupling.
     - vp's tracks between vss shields and its lane away from the other
       lanes: 1.5 fF to vn, and 1.68 us of margin at the same point. The
       remaining 7 fF to tail and to fold1 are the pair's own contact
       strips.
   * - Core wake deck stopped with "Timestep too small" near 5.0 us,
       trouble with node vout, in mismatch sample 27 at tt in the CI run
       and at slow_cold with 30 pF, with the drawn blocks extracted
     - Newton failed to converge as the bias came up. gmin at 10 pS alone
       moved the failure to sample 11.
     - The core wake deck runs with gmin and abstol ten times their
       defaults. All 51 runs of its rows converge.
   * - Start-up from presets printed 0 us at slow_cold in the CI run, and
       signoff noted an operating point found only by ngspice's transient
       fallback
     - With the cascode bias generator extracted, the operating point with
       the presets did not converge (gmin and source stepping failed), and
       the fallback started both preset instances already running.
     - The start-up deck runs with gmin and abstol ten times their
       defaults. slow_cold then gives 1.20 us from ground and 3.29 us from
       the supply, as on the schematic.
   * - Whole-macro wake deck stopped with "Timestep too small" on clk_f at
       16 us at fs_0c_1v32_bcs, WAKE_CYCLES = 0 (make crossings)
     - The deck's step control had been eased from 1 fC to 3 fC of charge
       to save CI time, and the five corners had run clean with it.
     - Back to 1 fC, the value that the deck's first fix chose.
   * - Core wake deck: "fast_a falls at 19.5042 us with the clock steady"
       at high_current, WAKE_CYCLES = 15
     - At sf, 85 °C and 1.08 V the clock buffer into 20 fF is 0.4 ns slower
       than the fast_a buffer, so the 0.40 ns offset of the fast_a source
       put its fall ahead of the CLK pin.
     - The en_a and fast_a sources start 1.5 ns after the CLK source.
