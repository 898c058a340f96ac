# ----------------------------------------------------------------------------
# Makefile: Cuprix views, benches and sign-off
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := core bias buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VVP := build/rtl/cuprix_seq.vvp
PYTHON ?= python3

.PHONY: all main views netlists rtl layout extract plots typ check pydeps test signoff crossings clean
all: main

views: netlists rtl layout extract
netlists: $(NETLISTS)
rtl: $(VVP)

# xschem writes <cell>.spice into its -o folder; HOME needs a .xschem folder.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(@D)) $< >build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subckt $* (see build/netlist/$*.log)"; exit 1; }

# Core layout: Magic draws it, then KLayout adds rppd's EXTBlock, which Magic does not write.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl tools/rppd_block.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl >magic.log 2>&1 </dev/null
	@test -s build/layout/core_magic.gds || { echo "Magic wrote no GDS (see build/layout/magic.log)"; exit 1; }
	$(PYTHON_EXE) tools/rppd_block.py build/layout/core_magic.gds $@

# Extraction for the benches: signoff's extractor, then the MOS fingers joined into devices.
EXTRACTED := build/extracted/core_merged.spice
extract: $(EXTRACTED)

$(EXTRACTED): build/layout/core.gds build/netlist/core.spice tools/merge_fingers.py
	signoff extract signoff/core.toml core
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice $@

# Plots for the documents: the layout, and the tuning map of the last `signoff run signoff/cuprix.toml`
plots: doc/core_layout.png
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_tuning.py build/signoff/cuprix doc/tuning.png

doc/core_layout.png: build/layout/core.gds tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@

$(VVP): rtl/cuprix_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The main job: the whole circuit (sequencer, bias, core, buffer, mixer load) at typical.
main: views
	signoff sim signoff/cuprix.toml wakeup --corner typ

# Every bench at typical.
typ: views
	for b in wakeup lowband highband pdown startup; do signoff sim signoff/cuprix.toml $$b --corner typ || exit 1; done

# Python packages that the tests and post scripts import
pydeps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy 'pytest>=7'

test: pydeps
	$(PYTHON) -m pytest -q tests

signoff: views
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

# The README's test command: the tests, then every configuration in signoff/
check: test signoff

# The shortest benches at the corner crossings, outside CI: writes doc/crossings.md.
CROSSINGS_JOBS ?= 3
crossings: views
	$(PYTHON) tools/crossings.py --jobs $(CROSSINGS_JOBS)

clean:
	rm -rf build

# The sequencer through the kit's OpenROAD flow, routed and timed at slow and fast: build/flow/
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# The sequencer's self-checking bench around the VCO model, and its reset test: build/seqtest/
.PHONY: seqtest
seqtest: rtl
	$(PYTHON) benches/seqtest/seqtest.py

# doc/datasheet.md from its template and the last `signoff run signoff/cuprix.toml`.
# DATASHEET_COMMIT names the commit that the run built (default HEAD).
DATASHEET_COMMIT ?= $(shell git rev-parse --short HEAD)
.PHONY: datasheet
datasheet:
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) tools/datasheet.py --report build/signoff/cuprix --commit $(DATASHEET_COMMIT)
