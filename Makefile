# BOTLA: build everything from source, run the typical whole-chain test (make) or what CI runs (make check).
# Leaf cells are xschem schematics in xschem/; their SPICE netlists are written to build/xschem/.
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := botla_balun botla_lna botla_bias botla_injsw botla_det botla_comp
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
SEQ_VVP := build/seq/botla_seq.vvp

.PHONY: all netlists rtl check tests pending clean
all: netlists rtl
	signoff sim signoff/botla.toml selftest --corner tt

netlists: $(NETLISTS)

# One xschem run a cell; HOME/.xschem must exist, and undo in memory lets runs start together.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(CURDIR)/build/xschem' -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not write .subckt $* (see build/xschem/$*.log)"; exit 1; }

rtl: $(SEQ_VVP)
$(SEQ_VVP): rtl/botla_seq.sv rtl/botla_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/botla_seq_cosim.sv rtl/botla_seq.sv

# What CI runs: the project's own tests, then signoff on each configuration, then the open items.
check: netlists rtl
	tclsh tests/run.tcl
	@status=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

tests:
	tclsh tests/run.tcl

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
