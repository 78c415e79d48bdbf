PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(CELLS)))

CONFIG := signoff/droop_monitor.toml
PYTHON ?= $(or $(PYTHON_EXE),python3)
MONITOR_RUN := build/signoff/droop_monitor.sim.monitor/spec/monitor/tt
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists sim signoff test crossings offset-budget power-split layout kit-rules layout-png clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and parallel runs keep undo in memory
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(NETLIST_DIR)) $< >/dev/null
	@test -s $@

# the clock generator's netlist carries its two sub-cells
$(NETLIST_DIR)/clkgen.spice: xschem/level_shifter.sch xschem/well_selector.sch

# whole circuit at tt, then its code cycle by cycle
sim: netlists layout
	signoff sim $(CONFIG) monitor --corner tt
	SIGNOFF_VREF=1.2 tclsh benches/monitor_check.tcl $(MONITOR_RUN)/monitor.txt

signoff: netlists layout
	signoff run $(CONFIG)

test: netlists
	tclsh tests/monitor_check.test
	$(PYTHON) tests/kit_rules_test.py

# each block's shortest bench once at the crossings of the specification's ranges
crossings: netlists
	signoff sim benches/crossings.toml preamp latch bias clkgen ladder recovery sleep -j 4 --out build/crossings

# offset per stage at tt: the offset bench's own decks, with the kit's mismatch on in one stage at a time
BUDGET_DIR := build/budget
offset-budget: netlists
	signoff sim $(CONFIG) offset --corner tt --samples 2 -j 2 --out $(BUDGET_DIR)/source
	$(PYTHON) scripts/offset_budget.py $(BUDGET_DIR)/source/spec/offset/tt_sample_1 $(BUDGET_DIR)/stages -j 2

# current of each block asleep and power of each block running, at tt
power-split: netlists layout
	signoff sim $(CONFIG) power_split --corner tt

# the comparator array, drawn from nothing by its Magic script; the script stops on a device size that
# differs from the schematic, and Magic exits cleanly even then, so the log is checked
layout: $(LAYOUT_DIR)/comparator_array.gds

$(LAYOUT_DIR)/comparator_array.gds: layout/comparator_array.tcl $(NETLIST_DIR)/sampler.spice $(NETLIST_DIR)/preamp.spice $(NETLIST_DIR)/latch.spice
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator_array.tcl </dev/null >$(LAYOUT_DIR)/magic.log 2>&1
	@grep -q '^comparator_array: ' $(LAYOUT_DIR)/magic.log || { grep -i -B2 -A2 error $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $@

# the project's own measure of LU.b and the wide-metal spacing on the built array
kit-rules: layout
	$(PYTHON) scripts/kit_rules.py $(LAYOUT_DIR)/comparator_array.gds comparator_array

# a small picture of the array, committed with the documents
layout-png: doc/comparator_array_layout.png

doc/comparator_array_layout.png: layout/render.py $(LAYOUT_DIR)/comparator_array.gds
	$(PYTHON) layout/render.py $(LAYOUT_DIR)/comparator_array.gds $@

clean:
	rm -rf build
