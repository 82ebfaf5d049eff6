* ARKOS power-up in both rail orders, controls at their reset levels from inverters on the ramping vdd

.include ../spice/channel.spice
.include ../spice/arkos.spice
.include lib/fixture.spice
.param vddh=5.0

* vddh first (1 to 11 us, then vdd 15 to 25 us), both down (30 to 50 us), then vdd first (55 to 65 us, then vddh 70 to 80 us)
vvdd vdd 0 pwl(0 0 15u 0 25u {vdd} 30u {vdd} 40u 0 55u 0 65u {vdd})
vvddh vddh 0 pwl(0 0 1u 0 11u {vddh} 40u {vddh} 50u 0 70u 0 80u {vddh})

xdut
+ txin rx bias_pd el_0 el_1 el_2 el_3 el_4
+ el_5 el_6 el_7 pre_0 pre_1 pre_2 pre_3 pre_4
+ pre_5 pre_6 pre_7 boost_0 boost_1 boost_2 boost_3 boost_4
+ boost_5 boost_6 boost_7 iso_0 iso_1 iso_2 iso_3 iso_4
+ iso_5 iso_6 iso_7 dis_0 dis_1 dis_2 dis_3 dis_4
+ dis_5 dis_6 dis_7 hold_0 hold_1 hold_2 hold_3 hold_4
+ hold_5 hold_6 hold_7 rx_enable_0 rx_enable_1 rx_enable_2 rx_enable_3 rx_enable_4
+ rx_enable_5 rx_enable_6 rx_enable_7 vdd vddh 0 arkos

* reset levels: pre, boost, iso and rx low; dis and hold high; bias parked
xinverter_pre vdd 0 0 vdd vdd pre_driven sky130_fd_sc_hd__inv_2
xinverter_boost vdd 0 0 vdd vdd boost_driven sky130_fd_sc_hd__inv_2
xinverter_iso vdd 0 0 vdd vdd iso_driven sky130_fd_sc_hd__inv_2
xinverter_rx_enable vdd 0 0 vdd vdd rx_enable_driven sky130_fd_sc_hd__inv_2
xinverter_dis 0 0 0 vdd vdd dis_driven sky130_fd_sc_hd__inv_2
xinverter_hold 0 0 0 vdd vdd hold_driven sky130_fd_sc_hd__inv_2
xinverter_bias_pd 0 0 0 vdd vdd bias_pd_driven sky130_fd_sc_hd__inv_2
rdrive_pre_0 pre_0 pre_driven 200
rdrive_pre_1 pre_1 pre_driven 200
rdrive_pre_2 pre_2 pre_driven 200
rdrive_pre_3 pre_3 pre_driven 200
rdrive_pre_4 pre_4 pre_driven 200
rdrive_pre_5 pre_5 pre_driven 200
rdrive_pre_6 pre_6 pre_driven 200
rdrive_pre_7 pre_7 pre_driven 200
rdrive_boost_0 boost_0 boost_driven 200
rdrive_boost_1 boost_1 boost_driven 200
rdrive_boost_2 boost_2 boost_driven 200
rdrive_boost_3 boost_3 boost_driven 200
rdrive_boost_4 boost_4 boost_driven 200
rdrive_boost_5 boost_5 boost_driven 200
rdrive_boost_6 boost_6 boost_driven 200
rdrive_boost_7 boost_7 boost_driven 200
rdrive_iso_0 iso_0 iso_driven 200
rdrive_iso_1 iso_1 iso_driven 200
rdrive_iso_2 iso_2 iso_driven 200
rdrive_iso_3 iso_3 iso_driven 200
rdrive_iso_4 iso_4 iso_driven 200
rdrive_iso_5 iso_5 iso_driven 200
rdrive_iso_6 iso_6 iso_driven 200
rdrive_iso_7 iso_7 iso_driven 200
rdrive_rx_enable_0 rx_enable_0 rx_enable_driven 200
rdrive_rx_enable_1 rx_enable_1 rx_enable_driven 200
rdrive_rx_enable_2 rx_enable_2 rx_enable_driven 200
rdrive_rx_enable_3 rx_enable_3 rx_enable_driven 200
rdrive_rx_enable_4 rx_enable_4 rx_enable_driven 200
rdrive_rx_enable_5 rx_enable_5 rx_enable_driven 200
rdrive_rx_enable_6 rx_enable_6 rx_enable_driven 200
rdrive_rx_enable_7 rx_enable_7 rx_enable_driven 200
rdrive_dis_0 dis_0 dis_driven 200
rdrive_dis_1 dis_1 dis_driven 200
rdrive_dis_2 dis_2 dis_driven 200
rdrive_dis_3 dis_3 dis_driven 200
rdrive_dis_4 dis_4 dis_driven 200
rdrive_dis_5 dis_5 dis_driven 200
rdrive_dis_6 dis_6 dis_driven 200
rdrive_dis_7 dis_7 dis_driven 200
rdrive_hold_0 hold_0 hold_driven 200
rdrive_hold_1 hold_1 hold_driven 200
rdrive_hold_2 hold_2 hold_driven 200
rdrive_hold_3 hold_3 hold_driven 200
rdrive_hold_4 hold_4 hold_driven 200
rdrive_hold_5 hold_5 hold_driven 200
rdrive_hold_6 hold_6 hold_driven 200
rdrive_hold_7 hold_7 hold_driven 200
rdrive_bias_pd bias_pd bias_pd_driven 200

* elements, pulser at rest and receive load
xelement_0 el_0 0 element
xelement_1 el_1 0 element
xelement_2 el_2 0 element
xelement_3 el_3 0 element
xelement_4 el_4 0 element
xelement_5 el_5 0 element
xelement_6 el_6 0 element
xelement_7 el_7 0 element
vpulse pulse_source 0 0
rpulser pulse_source cable_near 50
xcable cable_near txin cable
xload rx receive_load

.control
save i(vvddh) v(xdut.xchannel_0.xswitch_gate) v(el_0) v(xdut.xchannel_1.xswitch_gate) v(el_1) v(xdut.xchannel_2.xswitch_gate) v(el_2) v(xdut.xchannel_3.xswitch_gate) v(el_3) v(xdut.xchannel_4.xswitch_gate) v(el_4) v(xdut.xchannel_5.xswitch_gate) v(el_5) v(xdut.xchannel_6.xswitch_gate) v(el_6) v(xdut.xchannel_7.xswitch_gate) v(el_7)
tran 5n 90u 0 50n
meas tran gate_0 max v(xdut.xchannel_0.xswitch_gate) from=0 to=90u
meas tran element_0 max v(el_0) from=0 to=90u
meas tran gate_1 max v(xdut.xchannel_1.xswitch_gate) from=0 to=90u
meas tran element_1 max v(el_1) from=0 to=90u
meas tran gate_2 max v(xdut.xchannel_2.xswitch_gate) from=0 to=90u
meas tran element_2 max v(el_2) from=0 to=90u
meas tran gate_3 max v(xdut.xchannel_3.xswitch_gate) from=0 to=90u
meas tran element_3 max v(el_3) from=0 to=90u
meas tran gate_4 max v(xdut.xchannel_4.xswitch_gate) from=0 to=90u
meas tran element_4 max v(el_4) from=0 to=90u
meas tran gate_5 max v(xdut.xchannel_5.xswitch_gate) from=0 to=90u
meas tran element_5 max v(el_5) from=0 to=90u
meas tran gate_6 max v(xdut.xchannel_6.xswitch_gate) from=0 to=90u
meas tran element_6 max v(el_6) from=0 to=90u
meas tran gate_7 max v(xdut.xchannel_7.xswitch_gate) from=0 to=90u
meas tran element_7 max v(el_7) from=0 to=90u
let gate_max_v = max(max(max(max(max(max(max(gate_0, gate_1), gate_2), gate_3), gate_4), gate_5), gate_6), gate_7)
let element_max_v = max(max(max(max(max(max(max(element_0, element_1), element_2), element_3), element_4), element_5), element_6), element_7)
meas tran vddh_after_first avg i(vvddh) from=27u to=30u
meas tran vddh_after_second avg i(vvddh) from=85u to=90u
let vddh_settled_ua = -min(vddh_after_first, vddh_after_second) * 1e6
print gate_max_v element_max_v vddh_settled_ua
.endc
.end
