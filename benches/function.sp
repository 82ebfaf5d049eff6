* ARKOS whole circuit: wake, transmit on channel 2, its echo, then channel 5 and its echo

.include ../spice/channel.spice
.include ../spice/arkos.spice
.include lib/fixture.spice
.include lib/sequencer_cosim.spice
.include lib/whole_macro.spice
.include lib/step_limit.spice
.param vddh=5.0

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* clock, reset and requests; sel moves from 2 to 5 at 3.2 us
* the clock's 0.5 ns edges (10 to 90 %) come from tanh, so they set no breakpoints
bclk clk 0 v = {vdd} * 0.5 * (1 + tanh(14 * sin(2 * pi * 50e6 * (time - 0.25n))))
vrst rst_n 0 pwl(0 0 100n 0 100.5n {vdd})
vpd pd 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
vsel0 sel_0 0 pwl(0 0 3200n 0 3200.5n {vdd})
vsel1 sel_1 0 pwl(0 {vdd} 3200n {vdd} 3200.5n 0)
vsel2 sel_2 0 pwl(0 0 3200n 0 3200.5n {vdd})
vreq tx_req 0 pwl(0 0 1200n 0 1200.5n {vdd} 1458n {vdd} 1458.5n 0)

* pulse: 0 to 4.5 V open circuit, 38 ns between 50% points, 2 ns edges
vpulse pulse_source 0 pulse(0 4.5 1400n 2n 2n 36n 1)
xstep_limit step_limit start=1399n

* pulser through 50 ohm and the cable
rpulser pulse_source cable_near 50
xcable cable_near txin cable

* echoes: six cycles of 13 MHz in the motional branch of element 2, then of element 5
becho_2 echo_2 0 v = 1.1 * sin(2 * pi * 13e6 * (time - 2650n)) * (time > 2650n) * (time < 2650n + 6 / 13e6)
becho_5 echo_5 0 v = 1.1 * sin(2 * pi * 13e6 * (time - 3400n)) * (time > 3400n) * (time < 3400n + 6 / 13e6)
vecho_0 echo_0 0 0
vecho_1 echo_1 0 0
vecho_3 echo_3 0 0
vecho_4 echo_4 0 0
vecho_6 echo_6 0 0
vecho_7 echo_7 0 0

* gear integration damps the cable ladder's modes near its cutoff, which set the trapezoidal step, and
* device bypass skips the idle channels' devices; every figure of this deck moved by under 0.2 % of its limit against trapezoidal at tt and ff_hot (design notes)
.options method=gear bypass=1
.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE model is in it;
* its models here are digital and its bridges only ramp, so we keep the default of the other decks
set xtrtol=7
set filetype=binary
save v(rx) v(el_2) v(el_5) v(echo_2) v(echo_5) v(tx_req) v(rx_enable_2) v(rx_enable_5) v(ready)
tran 0.1n 3.9u 0 1n
meas tran tx_peak max v(el_2) from=1.3u to=1.6u
let tx_pct = 100 * tx_peak / 4.5
print tx_pct
meas tran receive_2 when v(rx_enable_2)=0.9 rise=2
meas tran receive_5 when v(rx_enable_5)=0.9 rise=1
write function.raw
.endc
.end
