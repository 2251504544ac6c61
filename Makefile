# ---------------------------------------------------------------------------
# Makefile  build, typical wake run and sign-off of the reference buffer
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
YOSYS   ?= yosys
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/refbuf_*.tcl))

export TMPDIR := /tmp

.PHONY: all netlist wake layout rules crossings figures test unit signoff clean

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
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl $(wildcard layout/*.py)
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@ || { echo "layout: $< wrote no $@" >&2; exit 1; }

rules: $(LAYOUTS)
	@test -n "$(LAYOUTS)" || { echo "rules: no drawn block" >&2; exit 1; }
	@status=0; for gds in $(LAYOUTS); do \
	    tclsh scripts/layout_rules.tcl $$gds || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Crossings, outside CI
# ---------------------------------------------------------------------------
# Every short bench at the 40 crossings, then the wake deck at the
# crossings where they showed the worst figures.
WAKE_CROSSINGS := ss_0c_1v08_wcs,ss_0c_1v32_bcs,sf_0c_1v08_wcs,fs_85c_1v08_wcs,sf_85c_1v08_bcs,ff_85c_1v32_bcs,fs_0c_1v32_bcs,tt_85c_1v08_wcs

crossings: netlist $(LAYOUTS)
	tclsh scripts/crossings.tcl -table build/crossings/short.txt \
	    -rst doc/crossings_short.rst loop psrr pd startup bias_loop biasok
	tclsh scripts/crossings.tcl -table build/crossings/wake.txt \
	    -rst doc/crossings_wake.rst -corners $(WAKE_CROSSINGS) wake

# ---------------------------------------------------------------------------
# Typical wake-up run
# ---------------------------------------------------------------------------
wake: netlist
	$(SIGNOFF) sim signoff/refbuf.toml wake --corner tt

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: netlist unit rules signoff

unit: netlist
	tclsh tests/run.tcl
	tclsh tests/run_rules.tcl
	tclsh tests/run_area.tcl
	tclsh tests/run_flow.tcl

signoff: netlist $(LAYOUTS)
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Datasheet tables and plots from the last sign-off run
# ---------------------------------------------------------------------------
RUN ?= signoff run of make test on $(shell date -u +%Y-%m-%d)

figures: $(LAYOUTS)
	tclsh scripts/datasheet_figures.tcl signoff/refbuf.toml \
	    build/signoff/refbuf/spec/values.csv doc/figures.rst "$(RUN)"
	for gds in $(LAYOUTS); do \
	    $(PYTHON_EXE) scripts/layout_png.py $$gds doc/plots/$$(basename $$gds .gds).png || exit 1; \
	done

clean:
	rm -rf build spec
