* ARKOS transmit on-resistance, transmit pad to element pad of channel 7

.include ../spice/channel.spice
.include ../spice/arkos.spice
.include lib/fixture.spice
.include lib/one_channel.spice
.param vddh=5.0

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vbias_pd bias_pd_drive 0 0
rbias_pd bias_pd bias_pd_drive 200

* channel 7: precharge until 500 ns, pre falls, boost rises and iso falls one clock later
vpre pre_drive 0 pwl(0 {vdd} 500n {vdd} 500.5n 0)
vboost boost_drive 0 pwl(0 0 520n 0 520.5n {vdd})
viso iso_drive 0 pwl(0 {vdd} 520n {vdd} 520.5n 0)
rpre pre_7 pre_drive 200
rboost boost_7 boost_drive 200
riso iso_7 iso_drive 200
rdis dis_7 0 200
rhold hold_7 hold_drive 200
vhold hold_drive 0 {vdd}
rrx rx_enable_7 0 200

* transmit pad held at 0, 1.5, 3 and 4.5 V through the pulser's 50 ohm
vtx tx_drive 0 pwl(0 0 700n 0 900n 1.5 1100n 1.5 1300n 3 1500n 3 1700n 4.5 1900n 4.5)
rtx txin tx_drive 50

* +-0.5 mA into the element pad on each level
itest 0 el_7 pwl(0 0
+ 580n 0 582n 0.5m 630n 0.5m 632n -0.5m 680n -0.5m 682n 0
+ 930n 0 932n 0.5m 1000n 0.5m 1002n -0.5m 1070n -0.5m 1072n 0
+ 1330n 0 1332n 0.5m 1400n 0.5m 1402n -0.5m 1470n -0.5m 1472n 0
+ 1730n 0 1732n 0.5m 1800n 0.5m 1802n -0.5m 1870n -0.5m 1872n 0)
xelement_7 el_7 0 element
xload rx receive_load

.control
save v(txin) v(el_7)
tran 1n 1.9u 0 5n
let drop = v(el_7) - v(txin)
meas tran up_0 find drop at=628n
meas tran down_0 find drop at=678n
meas tran up_1 find drop at=998n
meas tran down_1 find drop at=1068n
meas tran up_2 find drop at=1398n
meas tran down_2 find drop at=1468n
meas tran up_3 find drop at=1798n
meas tran down_3 find drop at=1868n
let ron_0v_ohm = (up_0 - down_0) / 1m
let ron_1v5_ohm = (up_1 - down_1) / 1m
let ron_3v_ohm = (up_2 - down_2) / 1m
let ron_4v5_ohm = (up_3 - down_3) / 1m
let max_ohm = max(max(ron_0v_ohm, ron_1v5_ohm), max(ron_3v_ohm, ron_4v5_ohm))
print ron_0v_ohm ron_1v5_ohm ron_3v_ohm ron_4v5_ohm max_ohm
.endc
.end
