* ARKOS off-isolation at 16 MHz from unselected element 0 to rx, with channel 7 in receive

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

* channel 7 in receive with its element
rpre pre_7 high 200
rboost boost_7 low 200
riso iso_7 high 200
rdis dis_7 low 200
rhold hold_7 low 200
rrx rx_enable_7 high 200
xelement_7 el_7 0 element

* signal on element 0 through its own impedance, here a 50 ohm source beside the element
vsource source 0 dc 0.9 ac 1
rsource source el_0 50
rtx txin 0 50
xload rx receive_load

.control
save v(rx) v(el_0)
op
ac lin 1 16meg 16meg
let attenuation_db = -db(v(rx) / v(el_0))
print attenuation_db
.endc
.end
