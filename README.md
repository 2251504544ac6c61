# fumrefbuf: mid-supply reference buffer for IHP SG13G2

fumrefbuf is a hard macro that holds half of its analog supply on the ADC
sampling node of a wearable ECG and activity-monitor chip. An rhigh divider
halves VDDA behind a split MIM filter that also precharges its midpoint at
enable, and an NMOS-input folded-cascode OTA in unity-gain feedback copies
the midpoint onto VOUT, which drives 5 to 30 pF. A
threshold-referenced self-biased current source (I = VGS/R on rhigh) sets
every bias current through a wide-swing cascode bias generator and flags
bias_ok once its current is up. A wake-up sequencer on its own logic supply
synchronises EN, holds a second OTA tail leg on for WAKE_CYCLES cycles of the
1 MHz clock, and raises READY once both the count and the bias flag allow. In
power-down every node is parked at a rail.

All circuits are hand-written SPICE on sg13_lv devices, sg13_hv_nmos where
a thin-oxide NMOS falls short (the OTA's output cascode and the switches
that block VDDA in power-down), rhigh and cap_cmim of the PDK, and the
sequencer is synthesisable SystemVerilog mapped onto
sg13g2_stdcell. A real-number SystemVerilog model of the analog core, whose
parameters are measured on the transistors, serves system simulation. The
figures are in [the datasheet](doc/datasheet.rst).

## 1 Block diagram

```
 VDDA ──┬─────────────────────────────────────────────┐              VDDD
        │ refbuf_div  rhigh 2 x 0.24 MOhm  vmid        │                │
        ├─ PMOS switch ─────────────────────►┌──────┐  │       ┌────────┴───────┐
        │                                    │ OTA  ├──┼─ VOUT │  refbuf_seq    │
        │                              ┌────►│ fast │  │       │  sync, counts, │
        │                              └─────┴──────┘  │       │  READY         │
        │ refbuf_ibias ─ iref ─► refbuf_cbias ─ bias lines ─►  │                │
        │   VGS/R, start-up ─────────────── bias_ok ──────────►│                │
        │ refbuf_park  buffers and clamps ◄── en_a, fast_a ────┘                │
 VSS ───┴──────────────────────────────────────────────┘  EN CLK RST_N WAKE_CYCLES READY
```

## 2 Results

The figures below come from the fresh-clone CI run of .ci/run on
2026-12-26 at commit 8e0f6c0 (`signoff run` on every configuration from
`make test`). The OTA and the cascode bias generator are simulated from
their extracted layouts, with each group of parallel fingers merged into
one device, and the other analog blocks from their schematics,
with the sequencer as kit transistor cells, except the saturation margin and
the branch share, which signoff/refbuf_margin.toml takes from the
schematics (same commit). The model row compares the real-number model with
those transistors, the sequencer bench runs the RTL around the model, and
the flow rows come from the sequencer routed by the stock OpenROAD flow. The
output noise comes from .noise; its wideband figure is an estimate of what
one sample takes, because ngspice has no periodic noise analysis. Each
figure is the worst over the five corners of signoff/refbuf.limits.toml and
every setting that its row runs, unless the row names one corner.

| Figure | Limit | Worst | Where |
|--------|-------|-------|-------|
| VOUT error after READY, typical corner | at most 4 mV | 0.4143 mV | tt wake_cycles=8 |
| VOUT error after READY, WAKE_CYCLES = 0, 8 and 15 | at most 4 mV | 1.973 mV | slow_cold wake_cycles=0 |
| EN to VOUT settled within 0.1 %, 20 pF | at most 20 us | 17.12 us | high_current wake_cycles=15 |
| EN to READY, EN just after a CLK edge | at most 20 us | 18.98 us | slow_cold wake_cycles=15 |
| READY rise after VOUT settled, 20 pF | at least 0 us | 1.682 us | slow_cold wake_cycles=0 |
| READY rise after VOUT settled, 30 pF, WAKE_CYCLES = 0, 1.32 V (core deck) | at least 0 us | 1.445 us | low_current cload=30p vdd=1.32 wake_cycles=0 |
| VOUT overshoot on wake-up, 20 pF | at most 10 % | 0.2641 % | high_current wake_cycles=0 |
| VOUT overshoot on wake-up, 5 and 30 pF (core deck) | at most 10 % | 3.782 % | slow_cold cload=5p wake_cycles=0 |
| EN to VOUT settled, 5 and 30 pF (core deck) | at most 20 us | 17.12 us | tt cload=5p wake_cycles=15 |
| READY rise after VOUT settled, 5 and 30 pF (core deck) | at least 0 us | 1.117 us | low_current cload=30p wake_cycles=0 |
| EN to VOUT settled, 30 mismatch samples, WAKE_CYCLES = 0 (core deck) | at most 20 us | 5.951 us | tt cload=20p wake_cycles=0 sample 8 |
| READY rise after VOUT settled, 30 mismatch samples (core deck) | at least 0 us | 4.033 us | tt cload=20p wake_cycles=0 sample 8 |
| Enabled VDDA current | at most 30 uA | 28.3 uA | tt wake_cycles=8 |
| Enabled VDDA current, stretch | at most 15 uA, stretch | 28.3 uA, missed | tt wake_cycles=8 |
| OTA open-loop gain | at least 60 dB | 66.86 dB | high_current |
| OTA open-loop gain, fast leg on | at least 60 dB | 64.36 dB | high_current cload=20p fast=1 |
| OTA open-loop gain with 3 dB to spare, fast leg off and on | at least 63 dB | 64.36 dB | high_current cload=20p fast=1 |
| OTA gain, every one of 30 mismatch samples at high_current and fast_hot | at least 60 dB | 65.65 dB | high_current cload=20p fast=0 sample 7 |
| Unity-gain bandwidth, 20 pF, fast leg off | at least 500 kHz | 599.5 kHz | low_current cload=20p fast=0 |
| Unity-gain bandwidth, every one of 30 mismatch samples | at least 500 kHz | 555.9 kHz | low_current cload=20p fast=0 sample 19 |
| Phase margin, 5 to 30 pF, fast leg off and on | at least 60 deg | 66.05 deg | fast_hot cload=5p fast=1 |
| Phase margin, 5 pF, fast leg on, every one of 30 mismatch samples | at least 60 deg | 65.41 deg | fast_hot cload=5p fast=1 sample 23 |
| VDDA ripple rejection at 1 kHz, stretch | at least 40 dB, stretch | 58.17 dB | low_current |
| VDDA ripple rejection at 1 kHz | at least 40 dB | 58.17 dB | low_current |
| Offset sigma, 30 mismatch samples | at most 4 mV | 0.6202 mV | tt, sigma of 30 samples |
| Output error, every one of 30 mismatch samples at low_current and fast_hot | within ±6 mV | -2.814 mV | fast_hot sample 20 |
| Output noise, 0.5 to 150 Hz, 20 pF | at most 3 uV | 7.505 uV, missed | slow_cold |
| Output noise, 0.5 Hz to 100 MHz, 20 pF (estimate from .noise) | at most 50 uV | 42.32 uV | fast_hot |
| Recovery from a 2 pF sampling kick to within 0.1 % | at most 1.5 us | 1.205 us | low_current |
| Power-down VDDA current | at most 100 nA | 42.71 nA | fast_hot |
| Power-down VDDA current, half the limit | at most 50 nA | 42.71 nA | fast_hot |
| Start-up to 90 % of bias current, from ground | at most 10 us | 1.54 us | low_current |
| Start-up to 90 % of bias current, from supply | at most 10 us | 3.292 us | slow_cold |
| Start-up to 90 % of bias current, from the parked state | at most 10 us | 1.569 us | low_current |
| Bias current after a 1 ms ramp over its normal value | 0.9 to 1.1 | 1 to 1 | every corner |
| Current source loop phase margin | at least 45 deg | 94.78 deg | slow_cold |
| Bias current at the rise of bias_ok over its normal value | 0.5 to 0.9 | 0.558 to 0.8224 | every corner |
| Bias current at the fall of bias_ok over its normal value | 0.3 to 0.9 | 0.558 to 0.7703 | every corner |
| Model against transistors, en_a to the first entry of VOUT into 0.1 % | at most 10 % | 2.393 % | tt |
| Sequencer bench failures, RTL around the model | at most 0 | 0 | tt |
| Unknown sequencer outputs after reset in Icarus | at most 0 | 0 | tt |
| Route and antenna violations of the routed sequencer | at most 0 | 0 | tt |
| Setup slack of the sequencer, 5 % derate, slow corner | at least 0 ns | 8.942 ns | tt |
| Hold slack of the sequencer, 5 % derate, fast corner | at least 0 ns | 0.135 ns | tt |
| Saturation margin of the OTA and bias devices, fast leg off and on | at least 50 mV | 56.62 mV | low_current, schematic (signoff/refbuf_margin.toml) |
| Folded branch current over its folding source current | at least 40 % | 53.93 % | fast_hot, schematic (signoff/refbuf_margin.toml) |

signoff/refbuf.toml ends with SIGNOFF OPEN. Its one failing row, the
in-band noise, is missed after three recorded attempts and stands in
signoff/pending with its figure, beside the enabled-current stretch target,
which gates nothing. Every planted fault is caught. The two drawn blocks
each end with SIGNOFF PASS, with DRC and LVS (the OTA's with a planted
layout fault caught), beside the project's own measurement of LU.b and the
wide-metal spacing, and so does signoff/refbuf_margin.toml. The datasheet
gives every row at each corner with its view, the noise budget, the vmid
filter and kickback, the loads and mismatch, the model, the sequencer's
verification, the layouts, the areas and the crossings of the supply and
temperature ranges beyond the five corners, which are kept in Reference
buffer results at crossings.

## 3 Use

| Command          | What it does |
|------------------|--------------|
| `make`           | synthesises the sequencer into build/syn/refbuf_seq.spice, draws the OTA and the cascode bias generator, and runs one wake-up of the macro at the typical corner (WAKE_CYCLES = 8, 20 pF) |
| `make layout`    | runs the Magic Tcl scripts in layout/ and writes build/layout/refbuf_ota.gds and refbuf_cbias.gds, then extracts them with `signoff extract` (layout/extract.toml) and writes the netlists that the benches simulate, with parallel fingers merged, to build/merged/ (scripts/merge_fingers.tcl) |
| `make rules`     | measures LU.b and the wide-metal spacing on each drawn block with scripts/layout_rules.tcl |
| `make test`      | runs the unit tests (waveform and model measurements, core wake READY, mismatch table, datasheet tables, edge check, rule measurement, area estimate, flow report reading, sequencer testbench on RTL and netlist), `make rules`, then `signoff run` on every configuration in signoff/, which includes the model, seq and flow benches |
| `make crossings` | runs every short bench at the 40 crossings and the wake bench at eight of them, outside CI, and writes the tables in doc/ |
| `make mismatch`  | runs the offset bench over 300 mismatch samples at tt and low_current, outside CI, and writes doc/mismatch.rst with scripts/mismatch_table.tcl (`SAMPLES=10` for a short trial, `JOBS` parallel runs, 3 by default) |
| `make model-params` | runs the model bench at tt, slow_cold and fast_hot, outside CI, and writes the parameter sets in model/params that the seq bench uses |
| `make figures`   | writes the datasheet's per-corner table, kick and noise tables, area table, wake-up, loop and noise plots and layout plots from the last `signoff run` |

The project needs ngspice, Yosys with read_slang, Icarus Verilog, Magic,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, tclsh with tcllib, a
Python with the klayout module in `$PYTHON_EXE`, the IHP SG13G2 PDK under
`$PDK_ROOT`, gnuplot for `make figures`, and two checks. The first is the `signoff`
sign-off command: only a last line of SIGNOFF PASS from `signoff run` is
signed off, and SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason. The second is the project's own
measurement of LU.b and the wide-metal spacing rules, scripts/layout_rules.tcl,
which runs beside the kit's DRC deck because that deck codes both rules only
in part. Its last lines give the violations of each rule, and it exits with
1 on a violation and 2 on any input that it cannot measure exactly.

## 4 Layout of the repository

| Folder     | Contents |
|------------|----------|
| cells/     | one SPICE subcircuit per analog block, refbuf_core and the macro refbuf |
| rtl/       | refbuf_seq.sv, the wake-up sequencer |
| model/     | real-number SystemVerilog model of the core, its parameter bench and parameter sets |
| syn/       | Yosys Tcl script that maps the sequencer onto sg13g2_stdcell |
| flow/      | stock OpenROAD flow settings, constraints and bench script of the sequencer |
| benches/   | ngspice decks, one per bench of signoff/refbuf.toml, the model's decks and the sequencer bench around the model |
| layout/    | Magic Tcl scripts of the drawn OTA and cascode bias generator, and the configuration that extracts them |
| scripts/   | Tcl measurements of the wake, core wake and model benches, the mismatch table, the layout-rule measurement, area estimate, crossing and datasheet scripts |
| signoff/   | sign-off configurations (the macro, the two drawn blocks, and the saturation margin on the schematics), locked limits copies and the pending list |
| tests/     | unit tests, sequencer testbench, planted faults, test cases |
| doc/       | datasheet, design review, design failures, crossings, plots |

## 5 Continuous integration

`.ci/run` checks the tools, installs the Debian packages that it needs and
runs `make test`. Beside it, `make` runs on a clean clone of the same commit,
so that the README's first command is tried as a new user would type it. It
prints signoff/pending first. On this machine (8 cores) the whole run took
875 s of wall time in the fresh-clone run of 2026-12-26 at commit 8e0f6c0
that made the figures above. It ends with SIGNOFF OPEN for signoff/refbuf.toml, whose
only failing row, the in-band noise, stands in signoff/pending, with
SIGNOFF PASS for the two drawn blocks and the saturation margin, and with
exit status 0.
