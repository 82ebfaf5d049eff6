* ARKOS macro with channel 7 under test; channels 0 to 6 stay unselected with their elements attached

xdut
+ txin rx bias_pd el_0 el_1 el_2 el_3 el_4
+ el_5 el_6 el_7 pre_0 pre_1 pre_2 pre_3 pre_4
+ pre_5 pre_6 pre_7 boost_0 boost_1 boost_2 boost_3 boost_4
+ boost_5 boost_6 boost_7 iso_0 iso_1 iso_2 iso_3 iso_4
+ iso_5 iso_6 iso_7 dis_0 dis_1 dis_2 dis_3 dis_4
+ dis_5 dis_6 dis_7 hold_0 hold_1 hold_2 hold_3 hold_4
+ hold_5 hold_6 hold_7 rx_enable_0 rx_enable_1 rx_enable_2 rx_enable_3 rx_enable_4
+ rx_enable_5 rx_enable_6 rx_enable_7 vdd vddh 0 arkos

* elements on the idle pads
xelement_0 el_0 0 element
xelement_1 el_1 0 element
xelement_2 el_2 0 element
xelement_3 el_3 0 element
xelement_4 el_4 0 element
xelement_5 el_5 0 element
xelement_6 el_6 0 element

* idle controls: unselected, through the logic driver's 200 ohm
vidle_high idle_high 0 {vdd}
ridle_pre_0 pre_0 idle_high 200
ridle_pre_1 pre_1 idle_high 200
ridle_pre_2 pre_2 idle_high 200
ridle_pre_3 pre_3 idle_high 200
ridle_pre_4 pre_4 idle_high 200
ridle_pre_5 pre_5 idle_high 200
ridle_pre_6 pre_6 idle_high 200
ridle_boost_0 boost_0 0 200
ridle_boost_1 boost_1 0 200
ridle_boost_2 boost_2 0 200
ridle_boost_3 boost_3 0 200
ridle_boost_4 boost_4 0 200
ridle_boost_5 boost_5 0 200
ridle_boost_6 boost_6 0 200
ridle_iso_0 iso_0 idle_high 200
ridle_iso_1 iso_1 idle_high 200
ridle_iso_2 iso_2 idle_high 200
ridle_iso_3 iso_3 idle_high 200
ridle_iso_4 iso_4 idle_high 200
ridle_iso_5 iso_5 idle_high 200
ridle_iso_6 iso_6 idle_high 200
ridle_dis_0 dis_0 0 200
ridle_dis_1 dis_1 0 200
ridle_dis_2 dis_2 0 200
ridle_dis_3 dis_3 0 200
ridle_dis_4 dis_4 0 200
ridle_dis_5 dis_5 0 200
ridle_dis_6 dis_6 0 200
ridle_hold_0 hold_0 idle_high 200
ridle_hold_1 hold_1 idle_high 200
ridle_hold_2 hold_2 idle_high 200
ridle_hold_3 hold_3 idle_high 200
ridle_hold_4 hold_4 idle_high 200
ridle_hold_5 hold_5 idle_high 200
ridle_hold_6 hold_6 idle_high 200
ridle_rx_enable_0 rx_enable_0 0 200
ridle_rx_enable_1 rx_enable_1 0 200
ridle_rx_enable_2 rx_enable_2 0 200
ridle_rx_enable_3 rx_enable_3 0 200
ridle_rx_enable_4 rx_enable_4 0 200
ridle_rx_enable_5 rx_enable_5 0 200
ridle_rx_enable_6 rx_enable_6 0 200
