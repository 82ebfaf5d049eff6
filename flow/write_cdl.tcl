# Routed sequencer as CDL, with the pin order of the kit's SPICE cells
read_db $::env(ODB)
write_cdl -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $::env(CDL)
