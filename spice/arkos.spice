* ARKOS macro: eight channels on one transmit bus and one receive node

.subckt arkos txin
+ rx bias_pd el_0 el_1 el_2 el_3 el_4 el_5
+ el_6 el_7 pre_0 pre_1 pre_2 pre_3 pre_4 pre_5
+ pre_6 pre_7 boost_0 boost_1 boost_2 boost_3 boost_4 boost_5
+ boost_6 boost_7 iso_0 iso_1 iso_2 iso_3 iso_4 iso_5
+ iso_6 iso_7 dis_0 dis_1 dis_2 dis_3 dis_4 dis_5
+ dis_6 dis_7 hold_0 hold_1 hold_2 hold_3 hold_4 hold_5
+ hold_6 hold_7 rx_enable_0 rx_enable_1 rx_enable_2 rx_enable_3 rx_enable_4 rx_enable_5
+ rx_enable_6 rx_enable_7 vdd vddh vss

* transmit input and bus, with about 3 ohm of estimated wiring in eight segments
xtxpad txin vddh vss tx_pad
rbus_in txin txbus_0 0.6
cbus_in txin vss 150f
rbus_0 txbus_0 txbus_1 0.35
cbus_0 txbus_0 vss 60f
rbus_1 txbus_1 txbus_2 0.35
cbus_1 txbus_1 vss 60f
rbus_2 txbus_2 txbus_3 0.35
cbus_2 txbus_2 vss 60f
rbus_3 txbus_3 txbus_4 0.35
cbus_3 txbus_3 vss 60f
rbus_4 txbus_4 txbus_5 0.35
cbus_4 txbus_4 vss 60f
rbus_5 txbus_5 txbus_6 0.35
cbus_5 txbus_5 vss 60f
rbus_6 txbus_6 txbus_7 0.35
cbus_6 txbus_6 vss 60f
cbus_7 txbus_7 vss 60f

* channels
xchannel_0 txbus_0 el_0 rx vbias pre_0 boost_0 iso_0 dis_0 hold_0 rx_enable_0 vdd vddh vss channel
xchannel_1 txbus_1 el_1 rx vbias pre_1 boost_1 iso_1 dis_1 hold_1 rx_enable_1 vdd vddh vss channel
xchannel_2 txbus_2 el_2 rx vbias pre_2 boost_2 iso_2 dis_2 hold_2 rx_enable_2 vdd vddh vss channel
xchannel_3 txbus_3 el_3 rx vbias pre_3 boost_3 iso_3 dis_3 hold_3 rx_enable_3 vdd vddh vss channel
xchannel_4 txbus_4 el_4 rx vbias pre_4 boost_4 iso_4 dis_4 hold_4 rx_enable_4 vdd vddh vss channel
xchannel_5 txbus_5 el_5 rx vbias pre_5 boost_5 iso_5 dis_5 hold_5 rx_enable_5 vdd vddh vss channel
xchannel_6 txbus_6 el_6 rx vbias pre_6 boost_6 iso_6 dis_6 hold_6 rx_enable_6 vdd vddh vss channel
xchannel_7 txbus_7 el_7 rx vbias pre_7 boost_7 iso_7 dis_7 hold_7 rx_enable_7 vdd vddh vss channel

* receive node and bias wiring, estimated
crx_wire rx vss 250f
cvbias_wire vbias vss 300f

* bias, rail clamp and decoupling
xbias vbias bias_pd vdd vss bias_divider
xclamp vddh vss rail_clamp
* 18 pF on each rail, ten 30 um x 30 um MIM units
xdecap_vddh vddh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10
xdecap_vdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10

.ends arkos
