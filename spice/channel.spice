* ARKOS channel: transmit switch, three level shifters, element pad and receive leg

.subckt channel txbus pad rx vbias pre boost iso dis hold rx_enable vdd vddh vss

* 1.8 V to 5 V controls
xpre pre pre_h pre_hb vdd vddh vss level_shifter
xboost boost boost_h boost_hb vdd vddh vss level_shifter
xiso iso iso_h iso_hb vdd vddh vss level_shifter

* transmit switch on the pad side of the pad resistor
xswitch txbus pad pre_h pre_hb boost_h boost_hb vdd vddh vss tx_switch

* pad protection and receive leg on the core side
xpad pad core vddh vss element_pad
xleg core rx vbias iso_h iso_hb dis hold rx_enable vdd vddh vss rx_leg

.ends channel
