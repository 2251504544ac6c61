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

RESULTS_TABLE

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
runs `make test`. CI_WALL_TIME
