* ARKOS idle current, channel 7 selected in receive, logic excluded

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

* channel 7 in receive
rpre pre_7 high 200
rboost boost_7 low 200
riso iso_7 high 200
rdis dis_7 low 200
rhold hold_7 low 200
rrx rx_enable_7 high 200
xelement_7 el_7 0 element

* pulser at rest, receive load
vtx tx_drive 0 0
rtx txin tx_drive 50
xload rx receive_load

.control
save i(vvdd) i(vvddh)
tran 5n 3u 0 20n
meas tran vdd_average avg i(vvdd) from=2u to=3u
meas tran vddh_average avg i(vvddh) from=2u to=3u
let current_ua = -(vdd_average + vddh_average) * 1e6
let vdd_current_ua = -vdd_average * 1e6
let vddh_current_ua = -vddh_average * 1e6
print current_ua vdd_current_ua vddh_current_ua
.endc
.end
