v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad protection} 300 -480 0 0 0.2 0.2 {}
T {eight 15 x 1 um stripes, twice the element pad, off the receive path} 280 -315 0 0 0.2 0.2 {}
T {same stripes} 280 -115 0 0 0.2 0.2 {}
T {Native-Vt N+ diode: the standard pw2nd_05v5 model has php below pb, and its sidewall charge steps at 0.1 V forward, which stops ngspice when the cable rings the pad below ground.} 280 -95 0 0 0.2 0.2 {}
T {rs_int=0 as in the kit's own ESD diode wrappers. The stock value is a 1e-11 ohm series resistor at this area, which leaves tens of uA of numerical current on the pad.} 300 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -40 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} 40 -80 0 0 {name=p2 lab=vddh}
C {devices/iopin.sym} 40 -120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/diode.sym} 300 -360 0 0 {name=D1
model=diode_pd2nw_05v5
area=120
perim=256
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l1 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 300 -390 0 1 {name=l2 sig_type=std_logic lab=vddh}
C {sky130_fd_pr/diode.sym} 300 -160 0 0 {name=D2
model=diode_pw2nd_05v5_nvt
area=120
perim=256
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l4 sig_type=std_logic lab=pad}
