# Punctra build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
CELLS := punctra_rtrim punctra_core punctra_predrv punctra_cmbuf punctra_outbuf
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

.PHONY: all netlists rtl layout layout-png test tcltest signoff signoff-filter signoff-core clean trim-transistors crossings powerup routed-delays

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem, and CI runs with an empty one
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

rtl: $(BUILD)/rtl/punctra_phasegen.vvp

$(BUILD)/rtl/punctra_phasegen.vvp: rtl/punctra_phasegen.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The core layout takes about a second, so it is drawn again on every call.
# Magic exits with 0 even when the script stops on a Tcl error, so the old GDS
# is removed first and the recipe checks that a new one was written.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@mkdir -p $(BUILD)/layout
	@rm -f $(BUILD)/layout/punctra_core.gds
	magic -rcfile $(MAGICRC) -dnull -noconsole layout/punctra_core.tcl </dev/null >$(BUILD)/layout/punctra_core.log 2>&1
	@test -s $(BUILD)/layout/punctra_core.gds || { cat $(BUILD)/layout/punctra_core.log; echo "no layout of punctra_core"; exit 1; }

layout-png: layout
	klayout -zz -r layout/punctra_core_png.py -rd gds=$(BUILD)/layout/punctra_core.gds \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/punctra_core_layout.png
	@test -s doc/punctra_core_layout.png

tcltest:
	tclsh tests/tcl/all.tcl

# The whole filter first, then the drawn core alone
signoff: signoff-filter signoff-core

signoff-filter: all
	signoff run signoff/punctra.toml

signoff-core: all
	signoff run signoff/punctra_core.toml

test: all tcltest signoff

clean:
	rm -rf $(BUILD)

# Production trim run on the transistor filter at typical, outside CI (about
# 20 whole-filter runs). Its figures are recorded in doc/records.md.
trim-transistors: all
	signoff sim signoff/punctra.toml trim_transistors --corner typ --samples 0 \
	  --out $(BUILD)/signoff/trim_transistors

# Block benches at the crossings of the ranges (fast and hot at low supply,
# slow and cold at high supply, passives against transistors), outside CI
crossings: all
	signoff sim tests/cases/crossings.toml rtrim switch_rsw phase_gap cmbuf_loop outbuf \
	  --corner fast_hot_low,slow_cold_high,ss_low_passives,ff_high_passives --samples 0 \
	  --out $(BUILD)/signoff/crossings

# Power-up at slow_cold, outside CI: supply ramp with the capacitors
# discharged, reset released after the ramp. Recorded in doc/records.md.
powerup: all
	signoff sim signoff/punctra.toml powerup --corner slow_cold --samples 0 \
	  --out $(BUILD)/signoff/powerup

# Routed arrivals of the phases for the model, from the stock flow (about a
# minute). Commit model/routed_delays.params after the RTL or the flow setup
# changes, because logic_flow fails once its arrivals drift from the file.
routed-delays:
	@mkdir -p $(BUILD)/routed_delays model
	SIGNOFF_DIR=$(abspath $(BUILD)/routed_delays) tclsh benches/logic_flow.tcl -write model/routed_delays.params \
	  >$(BUILD)/routed_delays/bench.log 2>&1 || { cat $(BUILD)/routed_delays/bench.log; exit 1; }
	@cat $(BUILD)/routed_delays/bench.log
