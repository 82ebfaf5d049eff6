* ARKOS boosted gate droop over 10 us on channel 7, transmit pad at 0 V and then at 4.5 V

.include ../spice/channel.spice
.include ../spice/arkos.spice
.include lib/fixture.spice
.include lib/one_channel.spice
.param vddh=5.0

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vlow low 0 0
vhigh high 0 {vdd}
rbias_pd bias_pd low 200

* channel 7: boosted at 0.52 us for 10.1 us, then precharged again and boosted at 11.3 us
vpre pre_drive 0 pwl(0 {vdd} 500n {vdd} 500.5n 0 10660n 0 10660.5n {vdd} 11280n {vdd} 11280.5n 0)
vboost boost_drive 0 pwl(0 0 520n 0 520.5n {vdd} 10620n {vdd} 10620.5n 0 11300n 0 11300.5n {vdd})
viso iso_drive 0 pwl(0 {vdd} 520n {vdd} 520.5n 0 10660n 0 10660.5n {vdd} 11300n {vdd} 11300.5n 0)
vdis dis_drive 0 pwl(0 0 10620n 0 10620.5n {vdd} 10660n {vdd} 10660.5n 0)
rpre pre_7 pre_drive 200
rboost boost_7 boost_drive 200
riso iso_7 iso_drive 200
rdis dis_7 dis_drive 200
rhold hold_7 high 200
rrx rx_enable_7 low 200
xelement_7 el_7 0 element

* transmit pad at 0 V, then held at 4.5 V from 11.4 us, through the pulser's 50 ohm
vtx tx_drive 0 pwl(0 0 11400n 0 11402n 4.5)
rtx txin tx_drive 50
xload rx receive_load

.control
save v(xdut.xchannel_7.xswitch_gate) v(xdut.txbus_7) v(el_7)
tran 5n 21.6u 0 50n
let vgs = v(xdut.xchannel_7.xswitch_gate) - min(v(xdut.txbus_7), v(el_7))
meas tran start_0v find vgs at=620n
meas tran end_0v find vgs at=10520n
meas tran start_4v5 find vgs at=11500n
meas tran end_4v5 find vgs at=21500n
let droop_0v_pct = 100 * (start_0v - end_0v) / start_0v
let droop_4v5_pct = 100 * (start_4v5 - end_4v5) / start_4v5
let droop_pct = max(droop_0v_pct, droop_4v5_pct)
print start_0v start_4v5 droop_0v_pct droop_4v5_pct droop_pct
.endc
.end
