* ARKOS abort: reset falls during a transmit on channel 3, while the pulse is high

.include ../spice/channel.spice
.include ../spice/arkos.spice
.include lib/fixture.spice
.include lib/sequencer_cosim.spice
.include lib/whole_macro.spice
.include lib/step_limit.spice
.include ../build/benches/transmit_saves.spice
.param vddh=5.0

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* clock, reset and requests
* the clock's 0.5 ns edges (10 to 90 %) come from tanh, so they set no breakpoints
bclk clk 0 v = {vdd} * 0.5 * (1 + tanh(14 * sin(2 * pi * 50e6 * (time - 0.25n))))
vrst rst_n 0 pwl(0 0 100n 0 100.5n {vdd} 1425n {vdd} 1425.5n 0)
vpd pd 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
vsel0 sel_0 0 {vdd}
vsel1 sel_1 0 {vdd}
vsel2 sel_2 0 0
vreq tx_req 0 pwl(0 0 1200n 0 1200.5n {vdd})
* the leg's gates switch at transmit entry, where a 1.8 V device sees its largest voltage at the hot corners
xentry_limit step_limit start=1295n

* pulse: 0 to 4.5 V open circuit, 38 ns between 50% points, 2 ns edges
vpulse pulse_source 0 pulse(0 4.5 1400n 2n 2n 36n 1)
xstep_limit step_limit start=1399n

* pulser through 50 ohm and the cable
rpulser pulse_source cable_near 50
xcable cable_near txin cable

* no echoes
vecho_0 echo_0 0 0
vecho_1 echo_1 0 0
vecho_2 echo_2 0 0
vecho_3 echo_3 0 0
vecho_4 echo_4 0 0
vecho_5 echo_5 0 0
vecho_6 echo_6 0 0
vecho_7 echo_7 0 0

* gear integration damps the cable ladder's modes near its cutoff, which set the trapezoidal step;
* every figure of this deck moved by under 0.2 % of its limit against trapezoidal at ff_hot and ss_hot (design notes)
.options method=gear
.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE model is in it;
* its models here are digital and its bridges only ramp, so we keep the default of the other decks
set xtrtol=7
set filetype=binary
tran 0.1n 1.8u 1.15u 1n
write abort_reset.raw
.endc
.end
