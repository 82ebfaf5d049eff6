* ARKOS macro run by the sequencer through d_cosim, with eight elements and the receive load; each deck adds the pulser and its cable

xdut
+ txin rx bias_pd el_0 el_1 el_2 el_3 el_4
+ el_5 el_6 el_7 pre_0 pre_1 pre_2 pre_3 pre_4
+ pre_5 pre_6 pre_7 boost_0 boost_1 boost_2 boost_3 boost_4
+ boost_5 boost_6 boost_7 iso_0 iso_1 iso_2 iso_3 iso_4
+ iso_5 iso_6 iso_7 dis_0 dis_1 dis_2 dis_3 dis_4
+ dis_5 dis_6 dis_7 hold_0 hold_1 hold_2 hold_3 hold_4
+ hold_5 hold_6 hold_7 rx_enable_0 rx_enable_1 rx_enable_2 rx_enable_3 rx_enable_4
+ rx_enable_5 rx_enable_6 rx_enable_7 vdd vddh 0 arkos

* elements, each with its echo input
xelement_0 el_0 echo_0 element
xelement_1 el_1 echo_1 element
xelement_2 el_2 echo_2 element
xelement_3 el_3 echo_3 element
xelement_4 el_4 echo_4 element
xelement_5 el_5 echo_5 element
xelement_6 el_6 echo_6 element
xelement_7 el_7 echo_7 element

* next stage
xload rx receive_load

* sequencer
xsequencer
+ clk rst_n pd sel_0 sel_1 sel_2 tx_req logic_pre_0
+ logic_pre_1 logic_pre_2 logic_pre_3 logic_pre_4 logic_pre_5 logic_pre_6 logic_pre_7 logic_boost_0
+ logic_boost_1 logic_boost_2 logic_boost_3 logic_boost_4 logic_boost_5 logic_boost_6 logic_boost_7 logic_iso_0
+ logic_iso_1 logic_iso_2 logic_iso_3 logic_iso_4 logic_iso_5 logic_iso_6 logic_iso_7 logic_dis_0
+ logic_dis_1 logic_dis_2 logic_dis_3 logic_dis_4 logic_dis_5 logic_dis_6 logic_dis_7 logic_hold_0
+ logic_hold_1 logic_hold_2 logic_hold_3 logic_hold_4 logic_hold_5 logic_hold_6 logic_hold_7 logic_rx_0
+ logic_rx_1 logic_rx_2 logic_rx_3 logic_rx_4 logic_rx_5 logic_rx_6 logic_rx_7 logic_ready
+ logic_armed logic_bias_pd sequencer_cosim

* logic outputs drive the macro's inputs through 200 ohm
rlogic_pre_0 logic_pre_0 pre_0 200
rlogic_pre_1 logic_pre_1 pre_1 200
rlogic_pre_2 logic_pre_2 pre_2 200
rlogic_pre_3 logic_pre_3 pre_3 200
rlogic_pre_4 logic_pre_4 pre_4 200
rlogic_pre_5 logic_pre_5 pre_5 200
rlogic_pre_6 logic_pre_6 pre_6 200
rlogic_pre_7 logic_pre_7 pre_7 200
rlogic_boost_0 logic_boost_0 boost_0 200
rlogic_boost_1 logic_boost_1 boost_1 200
rlogic_boost_2 logic_boost_2 boost_2 200
rlogic_boost_3 logic_boost_3 boost_3 200
rlogic_boost_4 logic_boost_4 boost_4 200
rlogic_boost_5 logic_boost_5 boost_5 200
rlogic_boost_6 logic_boost_6 boost_6 200
rlogic_boost_7 logic_boost_7 boost_7 200
rlogic_iso_0 logic_iso_0 iso_0 200
rlogic_iso_1 logic_iso_1 iso_1 200
rlogic_iso_2 logic_iso_2 iso_2 200
rlogic_iso_3 logic_iso_3 iso_3 200
rlogic_iso_4 logic_iso_4 iso_4 200
rlogic_iso_5 logic_iso_5 iso_5 200
rlogic_iso_6 logic_iso_6 iso_6 200
rlogic_iso_7 logic_iso_7 iso_7 200
rlogic_dis_0 logic_dis_0 dis_0 200
rlogic_dis_1 logic_dis_1 dis_1 200
rlogic_dis_2 logic_dis_2 dis_2 200
rlogic_dis_3 logic_dis_3 dis_3 200
rlogic_dis_4 logic_dis_4 dis_4 200
rlogic_dis_5 logic_dis_5 dis_5 200
rlogic_dis_6 logic_dis_6 dis_6 200
rlogic_dis_7 logic_dis_7 dis_7 200
rlogic_hold_0 logic_hold_0 hold_0 200
rlogic_hold_1 logic_hold_1 hold_1 200
rlogic_hold_2 logic_hold_2 hold_2 200
rlogic_hold_3 logic_hold_3 hold_3 200
rlogic_hold_4 logic_hold_4 hold_4 200
rlogic_hold_5 logic_hold_5 hold_5 200
rlogic_hold_6 logic_hold_6 hold_6 200
rlogic_hold_7 logic_hold_7 hold_7 200
rlogic_rx_0 logic_rx_0 rx_enable_0 200
rlogic_rx_1 logic_rx_1 rx_enable_1 200
rlogic_rx_2 logic_rx_2 rx_enable_2 200
rlogic_rx_3 logic_rx_3 rx_enable_3 200
rlogic_rx_4 logic_rx_4 rx_enable_4 200
rlogic_rx_5 logic_rx_5 rx_enable_5 200
rlogic_rx_6 logic_rx_6 rx_enable_6 200
rlogic_rx_7 logic_rx_7 rx_enable_7 200
rlogic_bias_pd logic_bias_pd bias_pd 200
rlogic_ready logic_ready ready 200
cready ready 0 10f
rlogic_armed logic_armed armed 200
carmed armed 0 10f
