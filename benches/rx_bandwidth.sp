* ARKOS receive bandwidth from a 50 ohm source at the element pad of channel 7 to rx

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

* 50 ohm source at the element pad, biased at the receive node's 0.9 V
vsource source 0 dc 0.9 ac 1
rsource source el_7 50
rtx txin 0 50
xload rx receive_load

.control
save v(rx) v(el_7)
op
ac dec 40 1meg 3g
meas ac gain_low_db find vdb(rx) at=1meg
let target = gain_low_db - 3
meas ac bw_hz when vdb(rx)=target fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz gain_low_db
set filetype=binary
write rx_bandwidth.raw v(rx) v(el_7)
.endc
.end
