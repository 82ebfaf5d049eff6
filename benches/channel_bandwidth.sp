* ARKOS channel alone: receive bandwidth from a 50 ohm source at its element pad into the receive load

.include ../spice/channel.spice
.include lib/fixture.spice
.param vddh=5.0

* supplies and bias
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vlow low 0 0
vhigh high 0 {vdd}
vbias vbias 0 0.9

* channel in receive
xchannel txbus el rx vbias pre boost iso dis hold rx_enable vdd vddh 0 channel
rpre pre high 200
rboost boost low 200
riso iso high 200
rdis dis low 200
rhold hold low 200
rrx rx_enable high 200
rtx txbus 0 50

* 50 ohm source at the element pad, biased at the receive node's 0.9 V
vsource source 0 dc 0.9 ac 1
rsource source el 50
xload rx receive_load

.control
save v(rx) v(el)
op
ac dec 40 1meg 3g
meas ac gain_low_db find vdb(rx) at=1meg
let target = gain_low_db - 3
meas ac bw_hz when vdb(rx)=target fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz gain_low_db
.endc
.end
