v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC trigger} 300 -560 0 0 0.2 0.2 {}
T {5 x 0.35 x 50 um, 253 kohm in all} 300 -370 0 0 0.2 0.2 {}
T {32 x 32 um, 2.1 pF, 0.53 us with the resistors} 1030 -395 0 0 0.2 0.2 {}
T {inverter} 300 -260 0 0 0.2 0.2 {}
T {charges the 5 pF clamp gate in about 2 ns} 280 -115 0 0 0.2 0.2 {}
T {holds the gate low against vddh bumps} 280 85 0 0 0.2 0.2 {}
T {clamp} 900 -260 0 0 0.2 0.2 {}
T {about 1.3 A at 6.5 V, L 0.8 keeps leakage near 0.2 uA at ff_hot} 880 -115 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -40 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} 40 -80 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -440 0 0 {name=R1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l1 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l2 sig_type=std_logic lab=rc_1}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -440 0 0 {name=R2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -470 0 1 {name=l4 sig_type=std_logic lab=rc_1}
C {devices/lab_pin.sym} 450 -410 0 1 {name=l5 sig_type=std_logic lab=rc_2}
C {devices/lab_pin.sym} 430 -440 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -440 0 0 {name=R3
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l7 sig_type=std_logic lab=rc_2}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l8 sig_type=std_logic lab=rc_3}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 -440 0 0 {name=R4
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -470 0 1 {name=l10 sig_type=std_logic lab=rc_3}
C {devices/lab_pin.sym} 750 -410 0 1 {name=l11 sig_type=std_logic lab=rc_4}
C {devices/lab_pin.sym} 730 -440 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -440 0 0 {name=R5
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l13 sig_type=std_logic lab=rc_4}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l14 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -440 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -470 0 1 {name=l16 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 1050 -410 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -160 0 0 {name=M1
L=0.5
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l19 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l20 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l21 sig_type=std_logic lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 40 0 0 {name=M2
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 10 0 1 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 40 0 0 {name=l23 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 320 70 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 40 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -160 0 0 {name=M3
L=0.8
W=2000
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l26 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l27 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l29 sig_type=std_logic lab=vss}
