# ARKOS build: netlists, sequencer, synthesis and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SHELL := /bin/bash
PYTHON ?= python3
CELLS := tx_switch level_shifter rx_leg element_pad tx_pad rail_clamp bias_divider
BUILD := build

.PHONY: all xschem rtl synth benches test corners clean

all: xschem rtl synth benches

# leaf cells from xschem
xschem: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@

# sequencer for d_cosim
RTL := rtl/arkos_clock_gate.sv rtl/arkos_sequencer.sv
rtl: $(BUILD)/rtl/arkos_cosim.vvp

$(BUILD)/rtl/arkos_cosim.vvp: rtl/arkos_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# gate-level sequencer on sky130_fd_sc_hd, as Verilog and as SPICE
synth: $(BUILD)/synth/arkos_sequencer.spice

$(BUILD)/synth/arkos_sequencer.v: synth/arkos_sequencer.tcl $(RTL)
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -c synth/arkos_sequencer.tcl

$(BUILD)/synth/arkos_sequencer.spice: $(BUILD)/synth/arkos_sequencer.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# nodes that the transmit benches save
benches: $(BUILD)/benches/transmit_saves.spice

$(BUILD)/benches/transmit_saves.spice: benches/lib/whole_macro.spice spice/arkos.spice spice/channel.spice benches/lib/fixture.spice benches/lib/sequencer_cosim.spice $(CELLS:%=$(BUILD)/xschem/%.spice) arkos/saves.py arkos/netlist.py
	$(PYTHON) -m arkos.saves $@ $(filter %.spice,$^)

test: all
	$(PYTHON) -m pytest -q tests

# Benches whose rows name fewer corners, run at all five outside CI; the README keeps the last results
FEWER_CORNERS := droop idle power_down powerup abort_pd abort_reset abort_timeout
corners: all
	set -o pipefail; signoff sim signoff/arkos.toml $(FEWER_CORNERS) --corner tt,ss_hot,ss_cold,ff_hot,fs_cold | tee $(BUILD)/corners.log

clean:
	rm -rf $(BUILD)
