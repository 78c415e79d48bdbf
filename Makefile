PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(CELLS)))

CONFIG := signoff/droop_monitor.toml

.PHONY: all netlists sim signoff test clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and parallel runs keep undo in memory
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(NETLIST_DIR)) $< >/dev/null
	@test -s $@

sim: netlists
	signoff sim $(CONFIG) monitor --corner tt

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
