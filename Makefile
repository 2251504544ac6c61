# ---------------------------------------------------------------------------
# Makefile  build, typical wake run and sign-off of the reference buffer
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
YOSYS   ?= yosys
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.PHONY: all netlist wake test unit signoff clean

all: netlist wake

# ---------------------------------------------------------------------------
# Sequencer netlist
# ---------------------------------------------------------------------------
netlist: build/syn/refbuf_seq.spice

build/syn/refbuf_seq.spice: rtl/refbuf_seq.sv syn/refbuf_seq.tcl
	@mkdir -p build/syn
	$(YOSYS) -q -c syn/refbuf_seq.tcl

# ---------------------------------------------------------------------------
# Typical wake-up run
# ---------------------------------------------------------------------------
wake: netlist
	$(SIGNOFF) sim signoff/refbuf.toml wake --corner tt

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: netlist unit signoff

unit: netlist
	tclsh tests/run.tcl

signoff: netlist
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
