# ---------------------------------------------------------------------------
# Makefile  build, typical wake run and sign-off of the reference buffer
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
YOSYS   ?= yosys
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/refbuf_*.tcl))
MERGED  := $(patsubst build/layout/%.gds,build/merged/%.spice,$(LAYOUTS))

export TMPDIR := /tmp
comma := ,

.PHONY: all netlist wake layout rules crossings mismatch model-params figures test unit signoff clean

all: netlist wake

# ---------------------------------------------------------------------------
# Sequencer netlist
# ---------------------------------------------------------------------------
netlist: build/syn/refbuf_seq.spice

build/syn/refbuf_seq.spice: rtl/refbuf_seq.sv syn/refbuf_seq.tcl
	@mkdir -p build/syn
	$(YOSYS) -q -c syn/refbuf_seq.tcl

# ---------------------------------------------------------------------------
# Drawn blocks and the project's own rule measurement
# ---------------------------------------------------------------------------
layout: $(LAYOUTS) $(MERGED)

build/layout/%.gds: layout/%.tcl layout/draw.tcl $(wildcard layout/*.py)
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@ || { echo "layout: $< wrote no $@" >&2; exit 1; }

# The benches simulate each drawn block from Magic's extraction with its
# parallel fingers merged into one device each (scripts/merge_fingers.tcl).
build/merged/%.spice: build/layout/%.gds cells/%.spice scripts/merge_fingers.tcl layout/extract.toml
	@mkdir -p build/merged
	$(SIGNOFF) extract layout/extract.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice cells/$*.spice $@

rules: $(LAYOUTS)
	@test -n "$(LAYOUTS)" || { echo "rules: no drawn block" >&2; exit 1; }
	@status=0; for gds in $(LAYOUTS); do \
	    tclsh scripts/layout_rules.tcl $$gds || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Crossings, outside CI
# ---------------------------------------------------------------------------
# Every short bench and the saturation margin at the 40 crossings, then
# the wake deck at the crossings where they showed the worst figures.
WAKE_CROSSINGS := ss_0c_1v08_wcs,ss_0c_1v32_bcs,sf_0c_1v08_wcs,fs_85c_1v08_wcs,sf_85c_1v08_bcs,ff_85c_1v32_bcs,fs_0c_1v32_bcs,tt_85c_1v08_wcs

crossings: netlist $(LAYOUTS) $(MERGED)
	tclsh scripts/crossings.tcl -table build/crossings/short.txt \
	    -rst doc/crossings_short.rst loop psrr pd startup bias_loop biasok
	tclsh scripts/crossings.tcl -table build/crossings/margin.txt \
	    -rst doc/crossings_margin.rst -config signoff/refbuf_margin.toml margin
	tclsh scripts/crossings.tcl -table build/crossings/wake.txt \
	    -rst doc/crossings_wake.rst -corners $(WAKE_CROSSINGS) wake

# ---------------------------------------------------------------------------
# Offset tails over many mismatch samples, outside CI
# ---------------------------------------------------------------------------
# SAMPLES=10 gives a short trial of the target, JOBS the parallel runs.
SAMPLES          ?= 300
JOBS             ?= 3
MISMATCH_CORNERS := tt,low_current
MISMATCH_RUN     ?= signoff sim signoff/refbuf.toml offset --corner $(MISMATCH_CORNERS) --samples $(SAMPLES) (make mismatch) on $(shell date -u +%Y-%m-%d) at commit $(shell git describe --always --dirty)

mismatch: netlist $(LAYOUTS) $(MERGED)
	@status=0; \
	$(SIGNOFF) sim signoff/refbuf.toml offset --corner $(MISMATCH_CORNERS) \
	    --samples $(SAMPLES) -j $(JOBS) --out build/mismatch || status=1; \
	tclsh scripts/mismatch_table.tcl build/mismatch/spec doc/mismatch.rst "$(MISMATCH_RUN)" || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Model parameter sets for the sequencer bench, outside CI
# ---------------------------------------------------------------------------
MODEL_CORNERS := tt slow_cold fast_hot

# The model row is judged at tt alone, so a miss at the other corners still
# writes their parameter sets, and the target then exits with the status
# of the runs.
model-params: netlist $(LAYOUTS) $(MERGED)
	@status=0; \
	$(SIGNOFF) sim signoff/refbuf.toml model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) \
	    -j 3 --out build/model_params || status=1; \
	for corner in $(MODEL_CORNERS); do \
	    params=build/model_params/spec/model/$$corner/model.params; \
	    test -s $$params || { echo "model-params: no $$params" >&2; exit 1; }; \
	    { echo "# $$corner.params  model parameters at the $$corner corner"; \
	      echo "# Written by model/model_bench.tcl through make model-params on $$(date -u +%Y-%m-%d)"; \
	      cat $$params; } > model/params/$$corner.params; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Typical wake-up run
# ---------------------------------------------------------------------------
# One wake-up of the macro at its default settings. Every --at fixes one
# parameter, so the rows of the wake bench collapse onto a single run.
WAKE_AT := --at wake_cycles=8 --at cload=20p --at vdd=1.2

wake: netlist $(LAYOUTS) $(MERGED)
	$(SIGNOFF) sim signoff/refbuf.toml wake --corner tt $(WAKE_AT)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: netlist unit rules signoff

unit: netlist
	tclsh tests/run.tcl
	tclsh tests/run_core.tcl
	tclsh tests/run_mismatch.tcl
	tclsh tests/run_rules.tcl
	tclsh tests/run_area.tcl
	tclsh tests/run_flow.tcl
	tclsh tests/run_figures.tcl

# The drawn blocks and the margin deck are short, so they run beside the
# macro's configuration, each into a log of its own that is printed after.
SIDE_CONFIGS := $(filter-out signoff/refbuf.toml,$(CONFIGS))

signoff: netlist $(LAYOUTS) $(MERGED)
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	    $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run signoff/refbuf.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Datasheet tables and plots from the last sign-off run
# ---------------------------------------------------------------------------
RUN      ?= signoff run of make test on $(shell date -u +%Y-%m-%d)
SPEC     := build/signoff/refbuf/spec
FLOW_LOG := $(SPEC)/flow/tt/logs/ihp-sg13g2/refbuf_seq/base/6_report.log

figures: $(LAYOUTS)
	@test -s $(SPEC)/values.csv || { echo "figures: no $(SPEC)/values.csv; run make test first" >&2; exit 1; }
	tclsh scripts/datasheet_figures.tcl signoff/refbuf.toml \
	    $(SPEC)/values.csv doc/figures.rst "$(RUN)"
	gnuplot -c scripts/datasheet_plots.gp $(SPEC) doc/plots "$(RUN)"
	tclsh scripts/area_estimate.tcl cells doc/area.rst "$(RUN)" \
	    refbuf_ota=build/signoff/refbuf_ota/report.json \
	    refbuf_cbias=build/signoff/refbuf_cbias/report.json \
	    refbuf_seq=$(FLOW_LOG) -- refbuf_div refbuf_ibias refbuf_park
	for gds in $(LAYOUTS); do \
	    $(PYTHON_EXE) scripts/layout_png.py $$gds doc/plots/$$(basename $$gds .gds).png || exit 1; \
	done

clean:
	rm -rf build spec
