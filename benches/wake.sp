* ARKOS wake from power-down: ready time and boost capacitor charge on all eight channels

.include ../spice/channel.spice
.include ../spice/arkos.spice
.include lib/fixture.spice
.include lib/sequencer_cosim.spice
.include lib/whole_macro.spice
.param vddh=5.0

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* clock and reset; pd released at 80 ns
* the clock's 0.5 ns edges (10 to 90 %) come from tanh, so they set no breakpoints
bclk clk 0 v = {vdd} * 0.5 * (1 + tanh(14 * sin(2 * pi * 50e6 * (time - 0.25n))))
vrst rst_n 0 pwl(0 0 40n 0 40.5n {vdd})
vpd pd 0 pwl(0 {vdd} 80n {vdd} 80.5n 0)
vsel0 sel_0 0 0
vsel1 sel_1 0 0
vsel2 sel_2 0 0
vreq tx_req 0 0
vpulse pulse_source 0 0

* pulser at rest; no pulse travels here, so the cable is the lossless line
rpulser pulse_source cable_near 50
xcable cable_near txin cable_line

* no echoes
vecho_0 echo_0 0 0
vecho_1 echo_1 0 0
vecho_2 echo_2 0 0
vecho_3 echo_3 0 0
vecho_4 echo_4 0 0
vecho_5 echo_5 0 0
vecho_6 echo_6 0 0
vecho_7 echo_7 0 0

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE model is in it;
* its models here are digital and its bridges only ramp, so we keep the default of the other decks
set xtrtol=7
save v(ready) v(vddh) v(xdut.vbias) v(xdut.xchannel_0.xswitch_top) v(xdut.xchannel_0.xswitch_bot) v(xdut.xchannel_1.xswitch_top) v(xdut.xchannel_1.xswitch_bot) v(xdut.xchannel_2.xswitch_top) v(xdut.xchannel_2.xswitch_bot) v(xdut.xchannel_3.xswitch_top) v(xdut.xchannel_3.xswitch_bot) v(xdut.xchannel_4.xswitch_top) v(xdut.xchannel_4.xswitch_bot) v(xdut.xchannel_5.xswitch_top) v(xdut.xchannel_5.xswitch_bot) v(xdut.xchannel_6.xswitch_top) v(xdut.xchannel_6.xswitch_bot) v(xdut.xchannel_7.xswitch_top) v(xdut.xchannel_7.xswitch_bot)
tran 0.1n 1.1u 0 1n
meas tran ready_time when v(ready)=0.9 rise=1
let ready_ns = (ready_time - 80.25n) * 1e9
meas tran supply find v(vddh) at=ready_time
let charge_0 = v(xdut.xchannel_0.xswitch_top) - v(xdut.xchannel_0.xswitch_bot)
meas tran cap_0 find charge_0 at=ready_time
let charge_1 = v(xdut.xchannel_1.xswitch_top) - v(xdut.xchannel_1.xswitch_bot)
meas tran cap_1 find charge_1 at=ready_time
let charge_2 = v(xdut.xchannel_2.xswitch_top) - v(xdut.xchannel_2.xswitch_bot)
meas tran cap_2 find charge_2 at=ready_time
let charge_3 = v(xdut.xchannel_3.xswitch_top) - v(xdut.xchannel_3.xswitch_bot)
meas tran cap_3 find charge_3 at=ready_time
let charge_4 = v(xdut.xchannel_4.xswitch_top) - v(xdut.xchannel_4.xswitch_bot)
meas tran cap_4 find charge_4 at=ready_time
let charge_5 = v(xdut.xchannel_5.xswitch_top) - v(xdut.xchannel_5.xswitch_bot)
meas tran cap_5 find charge_5 at=ready_time
let charge_6 = v(xdut.xchannel_6.xswitch_top) - v(xdut.xchannel_6.xswitch_bot)
meas tran cap_6 find charge_6 at=ready_time
let charge_7 = v(xdut.xchannel_7.xswitch_top) - v(xdut.xchannel_7.xswitch_bot)
meas tran cap_7 find charge_7 at=ready_time
let lowest = min(min(min(min(min(min(min(cap_0, cap_1), cap_2), cap_3), cap_4), cap_5), cap_6), cap_7)
let cap_error_pct = 100 * (supply - lowest) / supply
print ready_ns cap_error_pct lowest
set filetype=binary
write wake.raw v(ready) v(xdut.vbias) v(xdut.xchannel_0.xswitch_top) v(xdut.xchannel_0.xswitch_bot)
.endc
.end
