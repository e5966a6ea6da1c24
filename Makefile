# ---------------------------------------------------------------------------
# Makefile    build, benches and tests of tayra-duty
# ---------------------------------------------------------------------------

PDK        := ihp-sg13g2
KIT        := $(PDK_ROOT)/$(PDK)
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := tayra_bias tayra_bjt tayra_capbank tayra_switches tayra_comparator tayra_ls
CORNERS    := tt ss ff

NETLISTS   := $(CELLS:%=$(BUILD)/xschem/%.spice)
HEADERS    := $(CORNERS:%=$(BUILD)/kit/%.spice)

export PDK

.PHONY: all netlists kit ctrl blocks test check conversion clean
all: netlists kit ctrl

# ---------------------------------------------------------------------------
# Leaf cells, netlisted from their schematics
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and runs started together need undo in memory
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(abspath $(@D))' $*.sch >/dev/null
	@test -s $@ || { echo "netlist of $* not written" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Conversion control for d_cosim
# ---------------------------------------------------------------------------

RTL      := rtl/tayra_ctrl.sv rtl/tayra_ctrl_cosim.sv
COSIM    := $(BUILD)/ctrl/tayra_ctrl_cosim.so

ctrl: $(COSIM)

# vlnggen names the library after its one .v source, so the RTL is joined
# into one file first; Verilator reads it as SystemVerilog.
$(COSIM): $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	cat $(RTL) > $(@D)/tayra_ctrl_cosim.v
	cd $(@D) && ngspice vlnggen tayra_ctrl_cosim.v < /dev/null > vlnggen.log 2>&1
	@test -s $@ || { tail -20 $(@D)/vlnggen.log >&2; echo "d_cosim library not built" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Drawn cells, from their Magic scripts
# ---------------------------------------------------------------------------

MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := $(BUILD)/layout/tayra_capbank.gds $(BUILD)/layout/tayra_switches.gds $(BUILD)/layout/tayra_bjt.gds

.PHONY: layout
all: layout
layout: $(LAYOUTS)

# Pictures of the drawn cells for the documents, made by scripts/layout_png.py
# from the GDS; the widths give each picture under 150 kB.
PYTHON_EXE ?= python3
PICTURES   := doc/tayra_capbank_layout.png doc/tayra_switches_layout.png doc/tayra_bjt_layout.png

.PHONY: pictures
pictures: $(PICTURES)

WIDTH      := 800
doc/tayra_switches_layout.png: WIDTH := 1600
doc/tayra_bjt_layout.png:      WIDTH := 1300

doc/%_layout.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $* $@ $(WIDTH)

$(BUILD)/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p $(@D) && rm -f $@
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1 \
	  || { tail -20 $(@D)/$*.log >&2; echo "layout of $* failed" >&2; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log >&2; echo "layout of $* not written" >&2; exit 1; }

# The array as Magic extracts it (signoff extract, which matches it against
# its schematic first), with the schematic's selft=0 put back on each
# npn13G2 and the shorted dummy units left out by scripts/array_netlist.py;
# both sign-off configurations simulate it. The switches and the capacitor
# bank are extracted for `make conversion`, which runs outside the sign-off.
ARRAY     := $(BUILD)/extracted/tayra_bjt_sim.spice
EXTRACTED := $(ARRAY) $(BUILD)/extracted/tayra_switches.spice $(BUILD)/extracted/tayra_capbank.spice

.PHONY: extracted
all: extracted
extracted: $(EXTRACTED)

$(BUILD)/extracted/tayra_switches.spice $(BUILD)/extracted/tayra_capbank.spice: \
  $(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice
	@rm -f $@
	signoff extract signoff/$*.toml $* --out $(BUILD)/signoff/extract-$*
	@test -s $@ || { echo "extraction of $* not written" >&2; exit 1; }

$(ARRAY): $(BUILD)/layout/tayra_bjt.gds $(BUILD)/xschem/tayra_bjt.spice scripts/array_netlist.py
	@rm -f $@ $(BUILD)/extracted/tayra_bjt.spice
	signoff extract -D array= signoff/tayra_bjt.toml tayra_bjt
	python3 scripts/array_netlist.py $(BUILD)/extracted/tayra_bjt.spice $@

# ---------------------------------------------------------------------------
# Kit headers for the block testbenches (signoff brings its own)
# ---------------------------------------------------------------------------

kit: $(HEADERS) $(BUILD)/kit/.spiceinit

$(BUILD)/kit/.spiceinit: $(KIT)/libs.tech/ngspice/.spiceinit
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/kit/%.spice: scripts/kit_header.sh
	@mkdir -p $(@D)
	sh scripts/kit_header.sh $* > $@

# ---------------------------------------------------------------------------
# Block testbenches, one run folder each
# ---------------------------------------------------------------------------

BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
blocks: netlists kit
	@for deck in $(BLOCK_BENCHES); do \
	  name=$$(basename $$deck .sp); dir=$(BUILD)/blocks/$$name; \
	  mkdir -p $$dir && cp $(BUILD)/kit/.spiceinit $$dir/ && \
	  (cd $$dir && ngspice -b $(abspath $$deck) > run.log 2>&1) || { echo "$$name failed"; tail -20 $$dir/run.log; exit 1; }; \
	  grep -E '^[a-z_0-9]+ = ' $$dir/run.log | sed "s/^/$$name: /"; \
	done

# ---------------------------------------------------------------------------
# Block testbenches at the crossed corners, and the whole sensor at the two
# crossings of process against temperature and supply; not part of CI
# ---------------------------------------------------------------------------

.PHONY: crossings
crossings: netlists kit ctrl
	python3 scripts/crossings.py

# ---------------------------------------------------------------------------
# The trim row on the schematics of the drawn cells, at the three corners,
# beside the extracted figures of the sign-off; not part of CI
# ---------------------------------------------------------------------------

.PHONY: trim-schematic
trim-schematic: all
	signoff sim signoff/tayra.toml trim --schematic --corner tt,slow,fast \
	  --out $(BUILD)/signoff/trim-schematic

# ---------------------------------------------------------------------------
# Routed control logic by the stock ORFS flow, in build/flow; CI runs it
# through the flow bench of the sign-off
# ---------------------------------------------------------------------------

.PHONY: flow
flow:
	python3 scripts/flow.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

# pytest is installed when the machine lacks it
.PHONY: pytest
pytest:
	@python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

test: pytest
	python3 -m pytest -q tests

# pytest, then signoff on every configuration, then the open items
check: all pytest
	bash scripts/check.sh

# the Icarus reset test of tayra_ctrl alone
.PHONY: reset-test
reset-test:
	python3 scripts/logic_bench.py --reset-only

# the whole logic bench: the reset test, then the self-checking bench around
# the model in Icarus and Verilator, in build/logic/
.PHONY: logic
logic:
	python3 scripts/logic_bench.py

# one typical-corner conversion of the extracted core: duty, word and reading
conversion: all
	python3 scripts/conversion.py

clean:
	rm -rf $(BUILD)
