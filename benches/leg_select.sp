* ARKOS receive node move when one channel is selected for receive, logic-level controls, no cable

.include ../spice/channel.spice
.include lib/fixture.spice
.param vddh=5.0

* supplies and bias
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vlow low 0 0
vhigh high 0 {vdd}
xbias vbias bias_pd vdd 0 bias_divider
rbias_pd bias_pd low 200

* channel under test: unselected, then hold falls at 200 ns and rx rises at 220 ns
vhold hold_source 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
vrx rx_source 0 pwl(0 0 220n 0 220.5n {vdd})
xchannel txbus el rx vbias pre boost iso dis hold rx_enable vdd vddh 0 channel
rpre pre high 200
rboost boost low 200
riso iso high 200
rdis dis low 200
rhold hold hold_source 200
rrx rx_enable rx_source 200
rtx txbus 0 25
xelement el 0 element

* seven unselected legs on rx, from their schematic; 0.8 pF stands for each one's pad and element,
* held at vbias through iso and hold
viso_high iso_high 0 {vddh}
xleg_0 core_0 rx vbias iso_high low low high low vdd vddh 0 rx_leg
xleg_1 core_1 rx vbias iso_high low low high low vdd vddh 0 rx_leg
xleg_2 core_2 rx vbias iso_high low low high low vdd vddh 0 rx_leg
xleg_3 core_3 rx vbias iso_high low low high low vdd vddh 0 rx_leg
xleg_4 core_4 rx vbias iso_high low low high low vdd vddh 0 rx_leg
xleg_5 core_5 rx vbias iso_high low low high low vdd vddh 0 rx_leg
xleg_6 core_6 rx vbias iso_high low low high low vdd vddh 0 rx_leg
cidle_0 core_0 0 0.8p
cidle_1 core_1 0 0.8p
cidle_2 core_2 0 0.8p
cidle_3 core_3 0 0.8p
cidle_4 core_4 0 0.8p
cidle_5 core_5 0 0.8p
cidle_6 core_6 0 0.8p

xload rx receive_load

.control
save v(rx) v(hold) v(rx_enable)
tran 0.1n 420n 0 0.5n
meas tran rx_before avg v(rx) from=170n to=195n
meas tran rx_high max v(rx) from=195n to=420n
meas tran rx_low min v(rx) from=195n to=420n
meas tran rx_after avg v(rx) from=400n to=420n
let rx_move_mv = max(rx_high - rx_before, rx_before - rx_low) * 1e3
let rx_settled_mv = abs(rx_after - rx_before) * 1e3
print rx_move_mv rx_settled_mv rx_before
.endc
.end
