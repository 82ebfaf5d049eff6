* ARKOS transmit on channel 3: a 38 ns, 4.5 V pulse through the sequencer-run macro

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
vrst rst_n 0 pwl(0 0 100n 0 100.5n {vdd})
vpd pd 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
vsel0 sel_0 0 {vdd}
vsel1 sel_1 0 {vdd}
vsel2 sel_2 0 0
vreq tx_req 0 pwl(0 0 1200n 0 1200.5n {vdd} 1458n {vdd} 1458.5n 0)
* the leg's gates switch at transmit entry, where a 1.8 V device sees its largest voltage at the hot corners
xentry_limit step_limit start=1295n decay=1.2e8

* pulse: 0 to 4.5 V open circuit, 38 ns between 50% points, 2 ns edges
vpulse pulse_source 0 pulse(0 4.5 1400n 2n 2n 36n 1)
xstep_limit step_limit start=1399n decay=1.2e8

* the leg switches again at the return to receive, near 2561 ns: at the cable's 0.27 ns step the
* shunt driver's peak read 2.23 V there at ff_hot, and 2.05 V with the step held
xreturn_limit step_limit start=2535n decay=1.2e8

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

* device bypass skips the idle channels' devices; with the tanh clock and the 40 ns windows every
* figure moved by under 0.5 % of its limit against the run before at tt, ff_hot and ss_cold (design notes)
.options bypass=1
.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE model is in it;
* its models here are digital and its bridges only ramp, so we keep the default of the other decks
set xtrtol=7
set filetype=binary
tran 0.1n 2.85u 1.15u 1n
meas tran element_peak max v(el_3) from=1.3u to=1.6u
let element_pct = 100 * element_peak / 4.5
print element_pct
write pulse.raw
.endc
.end
