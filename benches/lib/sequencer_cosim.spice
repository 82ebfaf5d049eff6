* Sequencer for ngspice: the Icarus model behind d_cosim, with analog pins

.subckt sequencer_cosim clk rst_n pd sel_0 sel_1 sel_2 tx_req
+ pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7
+ boost_0 boost_1 boost_2 boost_3 boost_4 boost_5 boost_6 boost_7
+ iso_0 iso_1 iso_2 iso_3 iso_4 iso_5 iso_6 iso_7
+ dis_0 dis_1 dis_2 dis_3 dis_4 dis_5 dis_6 dis_7
+ hold_0 hold_1 hold_2 hold_3 hold_4 hold_5 hold_6 hold_7
+ rx_0 rx_1 rx_2 rx_3 rx_4 rx_5 rx_6 rx_7
+ ready armed bias_pd

* The global parameter vdd sets the thresholds and the output swing.
* Node k of a d_cosim list is bit k of the arkos_cosim vector it lands on,
* so the output list runs through switch_out (pre to dis), then leg_out.

* inputs
ainputs [clk rst_n pd sel_0 sel_1 sel_2 tx_req]
+ [d_clk d_rst_n d_pd d_sel_0 d_sel_1 d_sel_2 d_tx_req]
+ input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, its outputs a flop's clock-to-output delay after the clock
alogic [d_clk d_rst_n d_pd d_sel_0 d_sel_1 d_sel_2 d_tx_req]
+ [d_pre_0 d_pre_1 d_pre_2 d_pre_3 d_pre_4 d_pre_5 d_pre_6 d_pre_7
+ d_boost_0 d_boost_1 d_boost_2 d_boost_3 d_boost_4 d_boost_5 d_boost_6 d_boost_7
+ d_iso_0 d_iso_1 d_iso_2 d_iso_3 d_iso_4 d_iso_5 d_iso_6 d_iso_7
+ d_dis_0 d_dis_1 d_dis_2 d_dis_3 d_dis_4 d_dis_5 d_dis_6 d_dis_7
+ d_hold_0 d_hold_1 d_hold_2 d_hold_3 d_hold_4 d_hold_5 d_hold_6 d_hold_7
+ d_rx_0 d_rx_1 d_rx_2 d_rx_3 d_rx_4 d_rx_5 d_rx_6 d_rx_7
+ d_ready d_armed d_bias_pd]
+ arkos_logic
.model arkos_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arkos_cosim.vvp"]
+ delay=0.3n

* outputs
aoutputs [d_pre_0 d_pre_1 d_pre_2 d_pre_3 d_pre_4 d_pre_5 d_pre_6 d_pre_7
+ d_boost_0 d_boost_1 d_boost_2 d_boost_3 d_boost_4 d_boost_5 d_boost_6 d_boost_7
+ d_iso_0 d_iso_1 d_iso_2 d_iso_3 d_iso_4 d_iso_5 d_iso_6 d_iso_7
+ d_dis_0 d_dis_1 d_dis_2 d_dis_3 d_dis_4 d_dis_5 d_dis_6 d_dis_7
+ d_hold_0 d_hold_1 d_hold_2 d_hold_3 d_hold_4 d_hold_5 d_hold_6 d_hold_7
+ d_rx_0 d_rx_1 d_rx_2 d_rx_3 d_rx_4 d_rx_5 d_rx_6 d_rx_7
+ d_ready d_armed d_bias_pd]
+ [pre_0 pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7
+ boost_0 boost_1 boost_2 boost_3 boost_4 boost_5 boost_6 boost_7
+ iso_0 iso_1 iso_2 iso_3 iso_4 iso_5 iso_6 iso_7
+ dis_0 dis_1 dis_2 dis_3 dis_4 dis_5 dis_6 dis_7
+ hold_0 hold_1 hold_2 hold_3 hold_4 hold_5 hold_6 hold_7
+ rx_0 rx_1 rx_2 rx_3 rx_4 rx_5 rx_6 rx_7
+ ready armed bias_pd]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.5n t_fall=0.5n

.ends sequencer_cosim
