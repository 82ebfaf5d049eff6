# ARKOS build: netlists, sequencer, synthesis and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CELLS := tx_switch level_shifter rx_leg element_pad tx_pad rail_clamp bias_divider
BUILD := build

.PHONY: all deps xschem rtl synth routed benches layout pex model test signoff corners crossed model_burst model_scan datasheet-plots clean

all: xschem rtl synth routed layout pex model benches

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

# routed sequencer from the ORFS flow, as SPICE with each net's wire capacitance
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/arkos_sequencer/base
routed: $(BUILD)/routed/arkos_sequencer.spice

$(BUILD)/flow/figures.txt: flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/timing.tcl $(RTL)
	@mkdir -p $(dir $@)
	bash flow/run_flow.sh > $@.tmp
	@mv $@.tmp $@

$(BUILD)/routed/arkos_sequencer.cdl: $(BUILD)/flow/figures.txt flow/write_cdl.tcl
	@mkdir -p $(dir $@)
	ODB=$(FLOW_RESULTS)/6_final.odb CDL=$@ openroad -no_init -no_splash -exit flow/write_cdl.tcl \
		> $(BUILD)/routed/write_cdl.log 2>&1 || { tail -n 20 $(BUILD)/routed/write_cdl.log >&2; exit 1; }

$(BUILD)/routed/arkos_sequencer.spice: $(BUILD)/routed/arkos_sequencer.cdl scripts/routed_to_spice.py scripts/verilog_to_spice.py
	$(PYTHON) scripts/routed_to_spice.py $< $(FLOW_RESULTS)/6_final.spef $(FLOW_RESULTS)/1_2_yosys.v $@

# drawn channel: the leaf scripts, then the channel above them; any line on stderr fails,
# because the kit's generators report a clamped size only there
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := level_shifter tx_switch element_pad rx_leg channel
layout: $(BUILD)/layout/channel.gds

$(BUILD)/layout/channel.gds: layout/draw.tcl layout/shapes.tcl $(LAYOUT_CELLS:%=layout/%.tcl)
	@mkdir -p $(dir $@)
	@rm -f $@
	CELLS="$(LAYOUT_CELLS)" GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl \
		> $(BUILD)/layout/magic.log 2> $(BUILD)/layout/magic.err
	@if [ -s $(BUILD)/layout/magic.err ]; then cat $(BUILD)/layout/magic.err >&2; rm -f $@; exit 1; fi
	@test -s $@

# the channel's netlist for simulation: Magic's extraction with rs_int=0 on its kit diodes,
# made with pex set empty, since the configuration names the file that this writes
pex: $(BUILD)/pex/channel.spice

$(BUILD)/extracted/channel.spice: $(BUILD)/layout/channel.gds spice/channel.spice $(CELLS:%=$(BUILD)/xschem/%.spice)
	signoff extract signoff/channel.toml channel -D pex= -j 1 --out $(BUILD)/extract

$(BUILD)/pex/channel.spice: $(BUILD)/extracted/channel.spice arkos/extracted.py
	$(PYTHON) -m arkos.extracted $< $@

doc/channel_layout.png: $(BUILD)/layout/channel.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< channel $@ --width 900 --height 440

# datasheet curves from the last sign-off run's folders
datasheet-plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py $(BUILD)/signoff/arkos/spec --out doc

# channel model for ngspice, loaded through the configuration's osdi list
model: $(BUILD)/model/arkos_channel.osdi

$(BUILD)/model/arkos_channel.osdi: model/arkos_channel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@ > $(BUILD)/model/openvaf.log
	@test -s $@

# nodes that the transmit benches save
benches: $(BUILD)/benches/transmit_saves.spice

$(BUILD)/benches/transmit_saves.spice: benches/lib/whole_macro.spice spice/arkos.spice $(BUILD)/pex/channel.spice benches/lib/fixture.spice benches/lib/sequencer_cosim.spice $(CELLS:%=$(BUILD)/xschem/%.spice) arkos/saves.py arkos/netlist.py
	$(PYTHON) -m arkos.saves $@ $(filter %.spice,$^)

# Python packages of the measurement code and its tests
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps all
	$(PYTHON) -m pytest -q tests

# both configurations run whole, whatever the first one's verdict
signoff: deps all
	status=0; \
	signoff run signoff/arkos.toml || status=$$?; \
	signoff run signoff/channel.toml || status=$$?; \
	exit $$status

# Benches whose rows name fewer corners, run at all five outside CI; the README keeps the last results
FEWER_CORNERS := droop idle power_down powerup abort_pd abort_reset abort_timeout
corners: all
	set -o pipefail; signoff sim signoff/arkos.toml $(FEWER_CORNERS) --corner tt,ss_hot,ss_cold,ff_hot,fs_cold | tee $(BUILD)/corners.log

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSED_BENCHES := ron droop rx_bandwidth isolation leg_select idle powerup_channel wake
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_low_rc,ff_hot_high_rc,fs_cold_low_rc
crossed: all
	set -o pipefail; signoff sim signoff/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --samples 0 | tee $(BUILD)/crossed.log

# Records on the fitted model, outside CI: a burst of transmit phases and a scan of the eight
# channels. The model bench fits the model at RECORD_CORNER first.
RECORD_CORNER ?= ff_hot
RECORDS := $(BUILD)/records
model_burst model_scan: all
	signoff sim signoff/arkos.toml model --corner $(RECORD_CORNER) --samples 0 -j 1 --out $(RECORDS)/fit_$(RECORD_CORNER)
	set -o pipefail; $(PYTHON) -m arkos.records $(@:model_%=%) --folder $(RECORDS)/$(@:model_%=%)_$(RECORD_CORNER) \
		--card $(RECORDS)/fit_$(RECORD_CORNER)/spec/model/$(RECORD_CORNER)/arkos_fitted.spice \
		| tee $(RECORDS)/$(@:model_%=%)_$(RECORD_CORNER).log

clean:
	rm -rf $(BUILD)
