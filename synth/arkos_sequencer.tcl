# Sequencer onto sky130_fd_sc_hd, run from the project folder with yosys -c
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# kit cells as black boxes, for the clock gate
yosys read_liberty -lib $liberty

yosys read_slang -D SYNTHESIS rtl/arkos_clock_gate.sv rtl/arkos_sequencer.sv
yosys hierarchy -check -top arkos_sequencer
yosys synth -flatten -top arkos_sequencer

# flops and gates, without the low-power cells that need their own supplies or sleep controls
yosys dfflibmap -dont_use *lpflow* -liberty $liberty
yosys abc -dont_use *lpflow* -liberty $liberty

# one tie cell for the constants, then drop unused cells and wires
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# netlist
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/synth/arkos_sequencer.v
