# nor8t build and verification

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
ARRAY := spice/nor8t_column.spice spice/nor8t_macro.spice spice/ic_pattern.spice spice/ic_active.spice \
    spice/ic_standby_ones.spice spice/ic_standby_zeros.spice
SEQUENCER := rtl/nor8t_sequencer.sv
CORES := build/sim/pattern_core.vvp build/sim/pattern_clocked.vvp build/sim/active_clocked.vvp
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
# one sign-off job for each 3.5 GB available: a macro transient holds about 2.2 GB
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ {jobs = int($$2 / 3500000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)
VDD ?=
TEMP ?=

.PHONY: all netlists array rtl logic flow tcltest margins mc macro plots signoff test
all: netlists array rtl

# leaf cells
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@

xschem/nor8t_row_decoder.sch: xschem/gen_row_decoder.tcl
	tclsh $<

# column, macro and their initial conditions
array: $(ARRAY)

$(ARRAY) &: spice/gen_array.tcl
	tclsh $<

# sequencer: synthesis, transistor netlist, bench cores for d_cosim
rtl: build/synth/nor8t_sequencer.spice $(CORES)

build/synth/nor8t_sequencer.v: synth/synth.tcl $(SEQUENCER)
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c synth/synth.tcl

build/synth/nor8t_sequencer.spice: synth/to_spice.tcl build/synth/nor8t_sequencer.v
	tclsh synth/to_spice.tcl

build/sim/%_core.vvp: benches/%_core.sv $(SEQUENCER)
	@mkdir -p build/sim
	iverilog -g2012 -Wall -o $@ -s nor8t_$*_core $(SEQUENCER) $<

build/sim/pattern_clocked.vvp: benches/pattern_core.sv benches/clocked_core.sv $(SEQUENCER)
	@mkdir -p build/sim
	iverilog -g2012 -Wall -DCORE=nor8t_pattern_core -o $@ -s nor8t_clocked_core $(SEQUENCER) $< benches/clocked_core.sv

build/sim/active_clocked.vvp: benches/active_core.sv benches/clocked_core.sv $(SEQUENCER)
	@mkdir -p build/sim
	iverilog -g2012 -Wall -DCORE=nor8t_active_core -DLANE_SWITCH -o $@ -s nor8t_clocked_core $(SEQUENCER) $< benches/clocked_core.sv

logic:
	tclsh benches/logic/run.tcl

# sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh flow/run.tcl

# tcl tests of the project's measurements
tcltest:
	@for test in tests/*.test; do tclsh $$test || exit 1; done

# cell margins at one corner: make margins CORNER=ss VDD=1.6 TEMP=-40
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
margins: all
	signoff sim signoff/nor8t.toml hold_snm write_margin --corner $(CORNER) $(AT) --samples 0

mc: all
	signoff sim signoff/nor8t.toml hold_snm write_margin --corner $(CORNER) $(AT) --samples 300 --out build/signoff/mc

# whole array on transistors: make macro CORNER=ff VDD=1.98 TEMP=85
macro: all
	signoff sim signoff/nor8t.toml pattern --corner $(CORNER) $(AT)

# datasheet plots in doc/, from a typical-corner run
plots: all
	tclsh tcl/plots.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

test: all tcltest signoff
	@echo "signoff/pending:"; cat signoff/pending
