* ARKOS power-down current: macro and routed sequencer as kit cells with its wire capacitance, clock running, pd high

.include ../spice/channel.spice
.include ../spice/arkos.spice
.include lib/fixture.spice
.include ../build/routed/arkos_sequencer.spice
.param vddh=5.0

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

xdut
+ txin rx bias_pd el_0 el_1 el_2 el_3 el_4
+ el_5 el_6 el_7 pre_0 pre_1 pre_2 pre_3 pre_4
+ pre_5 pre_6 pre_7 boost_0 boost_1 boost_2 boost_3 boost_4
+ boost_5 boost_6 boost_7 iso_0 iso_1 iso_2 iso_3 iso_4
+ iso_5 iso_6 iso_7 dis_0 dis_1 dis_2 dis_3 dis_4
+ dis_5 dis_6 dis_7 hold_0 hold_1 hold_2 hold_3 hold_4
+ hold_5 hold_6 hold_7 rx_enable_0 rx_enable_1 rx_enable_2 rx_enable_3 rx_enable_4
+ rx_enable_5 rx_enable_6 rx_enable_7 vdd vddh 0 arkos

* sequencer cells drive the macro's inputs directly
xsequencer
+ clk rst_n pd sel_0 sel_1 sel_2 tx_req pre_0
+ pre_1 pre_2 pre_3 pre_4 pre_5 pre_6 pre_7 boost_0
+ boost_1 boost_2 boost_3 boost_4 boost_5 boost_6 boost_7 iso_0
+ iso_1 iso_2 iso_3 iso_4 iso_5 iso_6 iso_7 dis_0
+ dis_1 dis_2 dis_3 dis_4 dis_5 dis_6 dis_7 hold_0
+ hold_1 hold_2 hold_3 hold_4 hold_5 hold_6 hold_7 rx_enable_0
+ rx_enable_1 rx_enable_2 rx_enable_3 rx_enable_4 rx_enable_5 rx_enable_6 rx_enable_7 ready
+ armed bias_pd vdd 0 arkos_sequencer
cready ready 0 10f
carmed armed 0 10f

* bench logic through 200 ohm: clock with 0.5 ns edges, reset released at 100 ns, pd held high
vclk clk_drive 0 pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
rclk clk clk_drive 200
vrst rst_drive 0 pwl(0 0 100n 0 100.5n {vdd})
rrst rst_n rst_drive 200
vpd pd_drive 0 {vdd}
rpd pd pd_drive 200
rsel_0 sel_0 0 200
rsel_1 sel_1 0 200
rsel_2 sel_2 0 200
rreq tx_req 0 200

* elements, pulser at rest and receive load
xelement_0 el_0 0 element
xelement_1 el_1 0 element
xelement_2 el_2 0 element
xelement_3 el_3 0 element
xelement_4 el_4 0 element
xelement_5 el_5 0 element
xelement_6 el_6 0 element
xelement_7 el_7 0 element
vpulse pulse_source 0 0
rpulser pulse_source cable_near 50
xcable cable_near txin cable
xload rx receive_load

.control
save i(vvdd) i(vvddh)
tran 0.2n 0.8u 0 2n
* average over 20 whole clock periods, 300 ns after reset lets go
meas tran vdd_average avg i(vvdd) from=0.4u to=0.8u
meas tran vddh_average avg i(vvddh) from=0.4u to=0.8u
let current_ua = -(vdd_average + vddh_average) * 1e6
let vdd_current_ua = -vdd_average * 1e6
let vddh_current_ua = -vddh_average * 1e6
print current_ua vdd_current_ua vddh_current_ua
.endc
.end
