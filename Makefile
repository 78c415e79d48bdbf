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

.PHONY: all netlists sim signoff test crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and parallel runs keep undo in memory
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(NETLIST_DIR)) $< >/dev/null
	@test -s $@

# whole circuit at tt, then its code cycle by cycle
sim: netlists
	signoff sim $(CONFIG) monitor --corner tt
	SIGNOFF_VREF=1.2 tclsh benches/monitor_check.tcl $(MONITOR_RUN)/monitor.txt

signoff: netlists
	signoff run $(CONFIG)

test: netlists
	tclsh tests/monitor_check.test
	$(PYTHON) tests/kit_rules_test.py

# each block's shortest bench once at the crossings of the specification's ranges
crossings: netlists
	signoff sim benches/crossings.toml preamp latch bias clkgen ladder recovery -j 4 --out build/crossings

clean:
	rm -rf build
