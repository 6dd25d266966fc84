# BOTLA: build everything from source, run the typical whole-chain test (make) or what CI runs (make check).
# Leaf cells are xschem schematics in xschem/; their SPICE netlists are written to build/xschem/.
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := botla_balun botla_lna botla_bias botla_injsw botla_det botla_comp
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
SEQ_VVP := build/seq/botla_seq.vvp

.PHONY: all netlists rtl layout extracted check tests pending clean sweeps
# The whole-chain gain test at tt; the last line says what it decided and which rows it missed.
all: netlists rtl layout extracted
	@mkdir -p build
	signoff sim signoff/botla.toml selftest --corner tt --out build/make_all 2>&1 | tee build/make_all.log
	@tclsh scripts/make_summary.tcl build/make_all.log

netlists: $(NETLISTS)

# One xschem run a cell; HOME/.xschem must exist, and undo in memory lets runs start together.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(CURDIR)/build/xschem' -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not write .subckt $* (see build/xschem/$*.log)"; exit 1; }

# Drawn blocks: Magic runs the block's script layout/CELL.tcl in batch in build/layout/ (writing
# CELL.mag, its device cells and CELL.gds there), then EXTBlock, which Magic leaves out of the kit's
# poly resistors, is added to the GDS. `make layout` builds every block whose script exists.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := botla_lna botla_bias botla_injsw botla_det botla_comp
LAYOUTS := $(foreach c,$(LAYOUT_CELLS),$(if $(wildcard layout/$(c).tcl),build/layout/$(c).gds))
layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl layout/add_extblock.py
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@ (see build/layout/$*.magic.log)"; exit 1; }
	$(or $(PYTHON_EXE),python3) layout/add_extblock.py $@

# The drawn blocks' extracted netlists for the whole chain: Magic's extraction through each block's
# own analog configuration (`signoff extract`), then its parallel fingers joined into m-fold
# instances (scripts/merge_extracted.tcl), with couplings under 0.01 fF lumped to vss; signoff/botla.toml
# names the results as `extracted`. A block whose own configuration signs off on its merged
# netlist names it there too, so Magic's extraction runs from a copy without that key.
MERGED := $(foreach c,$(LAYOUT_CELLS),$(if $(wildcard layout/$(c).tcl),build/extracted/merged/$(c).spice))
extracted: $(MERGED)
build/extracted/merged/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml scripts/merge_extracted.tcl
	@mkdir -p build/extracted/merged
	sed '/^extracted = /d' signoff/$*.toml > build/extracted/$*.extract.toml
	signoff extract build/extracted/$*.extract.toml $*
	tclsh scripts/merge_extracted.tcl -lump 1e-17 build/extracted/$*.spice $@ build/xschem/$*.spice

rtl: $(SEQ_VVP)
$(SEQ_VVP): rtl/botla_seq.sv rtl/botla_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/botla_seq_cosim.sv rtl/botla_seq.sv

# What CI runs: the project's own tests, then signoff on each configuration, then the open items.
check: netlists rtl layout extracted
	tclsh tests/run.tcl
	@status=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml|*.cells.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# Crossings outside CI: each block's shortest bench at the corners of crossings/botla_crossings.toml,
# and the noise figure with the LNA in the kit's RF MOS mode; doc/crossings.md is written from the logs.
CROSS_JOBS ?= 4
CROSS_CORNERS := ss_cold_hv ff_hot_lv ff_cold_wcs ss_hot_bcs
CROSS_BENCHES := rx_ac rx_noise rx_stab bias_startup injsw_ratio det_read comp_offset selftest
CROSS_LOGS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(b).$(c).log)) \
  build/crossings/rx_noise.tt_rfmode.log build/crossings/rx_noise.ss_hot_rfmode.log
crossings: netlists rtl layout extracted
	@rm -rf build/crossings; mkdir -p build/crossings/rf
	cp build/xschem/*.spice build/crossings/rf/
	cp build/extracted/merged/*.spice build/crossings/rf/
	sed -i 's/^\(X\S* .* sg13_lv_nmos .*\)$$/\1 rfmode=1/' build/crossings/rf/botla_lna.spice
	$(MAKE) --no-print-directory -j$(CROSS_JOBS) $(CROSS_LOGS)
	tclsh scripts/crossings_doc.tcl build/crossings > doc/crossings.md

build/crossings/%.log:
	@b=$$(echo $* | cut -d. -f1); c=$$(echo $* | cut -d. -f2); cfg=crossings/botla_crossings.toml; \
	case $$c in *_rfmode) cfg=crossings/botla_rfmode.toml; c=$${c%_rfmode};; esac; \
	cmd="signoff sim $$cfg $$b --corner $$c --samples 0 --out build/crossings/run.$*"; \
	echo "# command: $$cmd" > $@; $$cmd >> $@ 2>&1 || echo "# the run exited non-zero" >> $@

# The sequencer through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc), in
# build/seq_flow: figures as "name = number" (also the bench seq_flow); the routed layout's plot for
# the datasheet from its GDS (not in CI).
.PHONY: seq_flow
FLOW_HOME ?= /opt/orfs/flow
SEQ_GDS := build/seq_flow/results/ihp-sg13g2/botla_seq/base/6_final.gds
seq_flow:
	tclsh flow/seq_flow.tcl
$(SEQ_GDS): rtl/botla_seq.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/seq_flow.tcl flow/seq_sta.tcl
	tclsh flow/seq_flow.tcl
doc/layout_botla_seq.png: $(SEQ_GDS) flow/layout_png.py
	$(or $(PYTHON_EXE),python3) flow/layout_png.py $(SEQ_GDS) $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp $@

# Records too long for CI, on the real-number model: the model bench at each corner (two at a
# time), then the gain test's decision swept against gain and tone level on each corner's fitted
# parameters: doc/decision_sweep.md and build/sweeps/decision_sweep.csv.
SWEEP_CORNERS := tt ss_hot ss_cold ff_cold
sweeps: netlists rtl layout extracted
	@rm -rf build/sweeps; mkdir -p build/sweeps
	$(MAKE) --no-print-directory -j2 $(patsubst %,build/sweeps/%.log,$(SWEEP_CORNERS))
	tclsh scripts/model_sweep.tcl build/sweeps $(SWEEP_CORNERS) > doc/decision_sweep.md

build/sweeps/%.log:
	@cmd="signoff sim signoff/botla.toml model --corner $* --out build/sweeps/$*"; \
	echo "# command: $$cmd" > $@; $$cmd >> $@ 2>&1 || echo "# the run exited non-zero" >> $@

# The datasheet's curves (not in CI): the gain test at tt (the longest, first) and the four receive
# benches at the four corners, three at a time, each into build/plots/BENCH_CORNER (its output,
# after the command, in build/plots/BENCH_CORNER.log); then scripts/datasheet_plots.py draws
# doc/plot_*.png from the tables the benches write there, and from the model's decision sweep
# where `make sweeps` has written build/sweeps/decision_sweep.csv. matplotlib is installed for it
# in a venv of its own, build/plotenv.
.PHONY: plots
PLOT_CORNERS := tt ss_hot ss_cold ff_cold
PLOT_BENCHES := rx_ac rx_noise rx_stab rx_p1db
PLOT_LOGS := build/plots/selftest_tt.log $(foreach b,$(PLOT_BENCHES),$(foreach c,$(PLOT_CORNERS),build/plots/$(b)_$(c).log))
PLOT_PY := build/plotenv/bin/python
plots: netlists rtl layout extracted $(PLOT_PY)
	@rm -rf build/plots; mkdir -p build/plots
	$(MAKE) --no-print-directory -j3 $(PLOT_LOGS)
	$(PLOT_PY) scripts/datasheet_plots.py build/plots doc $(if $(wildcard build/sweeps/decision_sweep.csv),--sweep build/sweeps/decision_sweep.csv)

$(PLOT_PY):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install matplotlib

build/plots/%.log:
	@run=$*; bench=; for c in $(PLOT_CORNERS); do case $$run in *_$$c) corner=$$c; bench=$${run%_$$c};; esac; done; \
	test -n "$$bench" || { echo "build/plots: $$run names no corner of $(PLOT_CORNERS)"; exit 1; }; \
	cmd="signoff sim signoff/botla.toml $$bench --corner $$corner --samples 0 --out build/plots/$$run"; \
	echo "# command: $$cmd" > $@; $$cmd >> $@ 2>&1 || echo "# the run exited non-zero" >> $@

tests:
	tclsh tests/run.tcl

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
