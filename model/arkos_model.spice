* ARKOS macro as eight model channels on one transmit bus and one receive node; needs a card for arkos_fitted

.subckt arkos_model txin rx el_0 el_1 el_2 el_3 el_4 el_5 el_6 el_7
+ boost_0 boost_1 boost_2 boost_3 boost_4 boost_5 boost_6 boost_7
+ rx_enable_0 rx_enable_1 rx_enable_2 rx_enable_3 rx_enable_4 rx_enable_5 rx_enable_6 rx_enable_7 vss
nchannel_0 txin el_0 rx boost_0 rx_enable_0 vss arkos_fitted
nchannel_1 txin el_1 rx boost_1 rx_enable_1 vss arkos_fitted
nchannel_2 txin el_2 rx boost_2 rx_enable_2 vss arkos_fitted
nchannel_3 txin el_3 rx boost_3 rx_enable_3 vss arkos_fitted
nchannel_4 txin el_4 rx boost_4 rx_enable_4 vss arkos_fitted
nchannel_5 txin el_5 rx boost_5 rx_enable_5 vss arkos_fitted
nchannel_6 txin el_6 rx boost_6 rx_enable_6 vss arkos_fitted
nchannel_7 txin el_7 rx boost_7 rx_enable_7 vss arkos_fitted
.ends arkos_model
