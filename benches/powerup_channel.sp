* ARKOS power-up of one channel in both rail orders, for mismatch samples of the level shifters' power-up state

.include ../spice/channel.spice
.include lib/fixture.spice
.param vddh=5.0

* vddh first (1 to 11 us, then vdd 15 to 25 us), both down (30 to 50 us), then vdd first (55 to 65 us, then vddh 70 to 80 us)
vvdd vdd 0 pwl(0 0 15u 0 25u {vdd} 30u {vdd} 40u 0 55u 0 65u {vdd})
vvddh vddh 0 pwl(0 0 1u 0 11u {vddh} 40u {vddh} 50u 0 70u 0 80u {vddh})

xchannel txbus el rx vbias pre boost iso dis hold rx_enable vdd vddh 0 channel

* reset levels: pre, boost, iso and rx low; dis and hold high; vbias parked
xinverter_pre vdd 0 0 vdd vdd pre_driven sky130_fd_sc_hd__inv_2
xinverter_boost vdd 0 0 vdd vdd boost_driven sky130_fd_sc_hd__inv_2
xinverter_iso vdd 0 0 vdd vdd iso_driven sky130_fd_sc_hd__inv_2
xinverter_rx_enable vdd 0 0 vdd vdd rx_enable_driven sky130_fd_sc_hd__inv_2
xinverter_dis 0 0 0 vdd vdd dis_driven sky130_fd_sc_hd__inv_2
xinverter_hold 0 0 0 vdd vdd hold_driven sky130_fd_sc_hd__inv_2
rpre pre pre_driven 200
rboost boost boost_driven 200
riso iso iso_driven 200
rrx rx_enable rx_enable_driven 200
rdis dis dis_driven 200
rhold hold hold_driven 200
rvbias vbias 0 200

* element, pulser at rest and receive load
xelement el 0 element
rtx txbus 0 25
xload rx receive_load

.control
save v(xchannel.xswitch_gate) v(el) v(xchannel.boost_h) v(xchannel.pre_h) v(xchannel.iso_h)
tran 5n 90u 0 50n
meas tran gate_max_v max v(xchannel.xswitch_gate) from=0 to=90u
meas tran element_max_v max v(el) from=0 to=90u
meas tran boost_early_v max v(xchannel.boost_h) from=11u to=15u
meas tran pre_early_v max v(xchannel.pre_h) from=11u to=15u
meas tran iso_early_v max v(xchannel.iso_h) from=11u to=15u
print gate_max_v element_max_v boost_early_v pre_early_v iso_early_v
.endc
.end
