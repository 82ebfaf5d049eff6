v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider} 300 -560 0 0 0.2 0.2 {}
T {about 400 ohm, L 0.35 for power-down leakage} 280 -395 0 0 0.2 0.2 {}
T {18 kohm, 50 uA at 1.8 V} 300 -215 0 0 0.2 0.2 {}
T {matches R1} 300 -35 0 0 0.2 0.2 {}
T {park and decoupling} 900 -560 0 0 0.2 0.2 {}
T {parks vbias and the idle elements at vss} 880 -395 0 0 0.2 0.2 {}
T {3.6 pF, 140 ns settling with eight elements} 900 -215 0 0 0.2 0.2 {}
C {devices/opin.sym} 40 -40 0 0 {name=p1 lab=vbias}
C {devices/ipin.sym} 40 -80 0 0 {name=p2 lab=pd}
C {devices/iopin.sym} 40 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=M1
L=0.35
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 -260 0 0 {name=R1
L=77
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 -80 0 0 {name=R2
L=77
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l8 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=M2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l11 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l12 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -260 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l15 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l16 sig_type=std_logic lab=vss}
