# fumrefbuf: mid-supply reference buffer for IHP SG13G2

fumrefbuf is a hard macro that holds half of its analog supply on the ADC
sampling node of a wearable ECG and activity-monitor chip. An rhigh divider
halves VDDA, and an NMOS-input folded-cascode OTA in unity-gain feedback
copies the midpoint onto VOUT, which drives 5 to 30 pF. A
threshold-referenced self-biased current source (I = VGS/R on rhigh) sets
every bias current through a wide-swing cascode bias generator and flags
bias_ok once its current is up. A wake-up sequencer on its own logic supply
synchronises EN, holds a second OTA tail leg on for WAKE_CYCLES cycles of the
1 MHz clock, and raises READY once both the count and the bias flag allow. In
power-down every node is parked at a rail.

All circuits are hand-written SPICE on sg13_lv devices, rhigh and cap_cmim
of the PDK, and the sequencer is synthesisable SystemVerilog mapped onto
sg13g2_stdcell. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

```
 VDDA ──┬─────────────────────────────────────────────┐              VDDD
        │ refbuf_div  rhigh 2 x 2 MOhm     vmid        │                │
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

The figures below come from the schematic view, in the `signoff run
signoff/refbuf.toml` that `make test` made in the CI run of .ci/run on a
fresh clone on 2026-12-25. Each is the worst over the five corners of
signoff/refbuf.limits.toml and every setting that its row runs, unless the
row names one corner. Nothing is drawn yet, so no figure comes from an
extracted layout.

| Figure | Limit | Worst | Where |
|--------|-------|-------|-------|
| VOUT error after READY, typical corner | at most 4 mV | 0.31 mV | tt |
| VOUT error after READY | at most 4 mV | 0.75 mV | fast_hot |
| EN to VOUT settled within 0.1 % | at most 20 us | 16.98 us | low_current, WAKE_CYCLES = 15 |
| EN to READY | at most 20 us | 18.20 us | slow_cold, WAKE_CYCLES = 15 |
| READY rise after VOUT settled | at least 0 us | 1.23 us | low_current, WAKE_CYCLES = 15 |
| READY rise after VOUT settled, 30 pF, WAKE_CYCLES = 0, 1.32 V | at least 0 us | 1.59 us | low_current |
| Enabled VDDA current | at most 30 uA | 16.05 uA | tt |
| Enabled VDDA current, stretch | at most 15 uA | 16.05 uA, missed | tt |
| OTA open-loop gain | at least 60 dB | 60.39 dB | fast_hot |
| Unity-gain bandwidth, 20 pF, fast leg off | at least 500 kHz | 563 kHz | low_current |
| Phase margin, 5 to 30 pF, fast leg off and on | at least 60° | 74.4° | fast_hot, 30 pF, fast leg on |
| VDDA ripple rejection at 1 kHz, stretch | at least 40 dB | 57.5 dB | slow_cold |
| Offset sigma, 30 mismatch samples | at most 4 mV | 1.75 mV | tt |
| Power-down VDDA current | at most 100 nA | 51.4 nA | fast_hot |
| Start-up to 90 % of bias current, preset to ground | at most 10 us | 1.09 us | low_current |
| Start-up to 90 % of bias current, preset to supply | at most 10 us | 1.09 us | low_current |
| Bias current after a 1 ms ramp over its normal value | 0.9 to 1.1 | 1.00 | every corner |
| Current source loop phase margin | at least 45° | 90.9° | slow_cold |
| Bias current at the rise of bias_ok over its normal value | 0.5 to 0.9 | 0.57 to 0.83 | fast_hot, slow_cold |
| Bias current at the fall of bias_ok over its normal value | 0.3 to 0.9 | 0.56 to 0.78 | low_current, slow_cold |

Nine rows are not measured yet: the real-number model, the sequencer bench
around it and the OpenROAD flow of the sequencer. They stand in
signoff/pending with their reasons, as do the drawn OTA and cascode bias
generator, the project's own layout-rule check and three of the four planted
faults. `signoff run` therefore ends with SIGNOFF OPEN.

## 3 Use

| Command     | What it does |
|-------------|--------------|
| `make`      | synthesises the sequencer into build/syn/refbuf_seq.spice and runs the wake bench at the typical corner |
| `make test` | runs the unit tests (waveform measurements, sequencer testbench on RTL and netlist), then `signoff run` on every configuration in signoff/ |

The project needs ngspice, Yosys with read_slang, Icarus Verilog, tclsh, the
IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` sign-off command. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending with its reason.

## 4 Layout of the repository

| Folder     | Contents |
|------------|----------|
| cells/     | one SPICE subcircuit per analog block, refbuf_core and the macro refbuf |
| rtl/       | refbuf_seq.sv, the wake-up sequencer |
| syn/       | Yosys Tcl script that maps the sequencer onto sg13g2_stdcell |
| benches/   | ngspice decks, one per bench of signoff/refbuf.toml |
| scripts/   | Tcl waveform measurements of the wake bench |
| signoff/   | sign-off configuration, locked limits copy and the pending list |
| tests/     | unit tests, sequencer testbench, planted faults, test cases |
| doc/       | datasheet, design review, design failures |

## 5 Continuous integration

`.ci/run` checks the tools, installs the Debian packages that it needs and
runs `make test`. It prints signoff/pending first. On this machine (8
cores) the whole run took 533 s of wall time in the fresh-clone run of
2026-12-25 that made the figures above, and it ends with SIGNOFF OPEN and
exit status 0.
