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
