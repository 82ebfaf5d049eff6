# Sequencer through the stock ORFS flow on sky130hd

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = arkos_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/arkos_clock_gate.sv $(ROOT)/rtl/arkos_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ROOT)/flow/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The tree is built on the gated clock alone. By default CTS also buffers clk up to the gate and
# the pd synchroniser and balances it against the gated side, and those buffers toggle at 50 MHz
# through power-down (about 2.7 uA at ff_hot for one clkbuf_4).
export CTS_ARGS = -sink_clustering_enable -clk_nets clock_gate.gate_out

export OR_SEED = 1
export NUM_CORES ?= 2
