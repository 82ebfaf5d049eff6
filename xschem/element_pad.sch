v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad protection} 300 -480 0 0 0.2 0.2 {}
T {four 15 x 1 um stripes, 128 um of edge} 280 -315 0 0 0.2 0.2 {}
T {same stripes, both diodes add about 100 fF to the pad} 280 -115 0 0 0.2 0.2 {}
T {Native-Vt N+ diode: the standard pw2nd_05v5 model has php below pb, and its sidewall charge steps at 0.1 V forward, which stops ngspice when the cable rings the pad below ground.} 280 -95 0 0 0.2 0.2 {}
T {rs_int=0 as in the kit's own ESD diode wrappers. The stock value is a 1e-11 ohm series resistor at this area, which leaves tens of uA of numerical current on the pad.} 300 -40 0 0 0.2 0.2 {}
T {series resistor} 800 -480 0 0 0.2 0.2 {}
T {6 units of 5.73 x 2.95 um, 240 ohm each, 40 ohm in parallel. At 60 ohm the receive bandwidth was 163 MHz at ss_hot.} 800 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -40 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} 40 -80 0 0 {name=p2 lab=core}
C {devices/iopin.sym} 40 -120 0 0 {name=p3 lab=vddh}
C {devices/iopin.sym} 40 -160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/diode.sym} 300 -360 0 0 {name=D1
model=diode_pd2nw_05v5
area=60
perim=128
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l1 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 300 -390 0 1 {name=l2 sig_type=std_logic lab=vddh}
C {sky130_fd_pr/diode.sym} 300 -160 0 0 {name=D2
model=diode_pw2nd_05v5_nvt
area=60
perim=128
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l4 sig_type=std_logic lab=pad}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 -300 0 0 {name=R1
L=2.95
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l5 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l6 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 950 -300 0 0 {name=R2
L=2.95
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 950 -330 0 1 {name=l8 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 950 -270 0 1 {name=l9 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 -300 0 0 {name=R3
L=2.95
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l11 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l12 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1250 -300 0 0 {name=R4
L=2.95
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 -330 0 1 {name=l14 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1250 -270 0 1 {name=l15 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -300 0 0 {name=R5
L=2.95
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l47 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l48 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1550 -300 0 0 {name=R6
L=2.95
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1550 -330 0 1 {name=l50 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1550 -270 0 1 {name=l51 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l52 sig_type=std_logic lab=vss}
