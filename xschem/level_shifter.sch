v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ARKOS level shifter, 1.8 V to vddh} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 40 40 0 0 {name=p2 lab=out}
C {devices/opin.sym} 40 80 0 0 {name=p3 lab=out_b}
C {devices/iopin.sym} 40 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=vddh}
C {devices/iopin.sym} 40 200 0 0 {name=p6 lab=vss}
T {input drivers} 360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Fast rise and slow fall (L 2) on each pull-down gate. The next pull-down turns on before the last one lets go.} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MNI
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Long, for the slow fall of in_b.} 540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MPY
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 270 0 1 {name=l11 sig_type=std_logic lab=in_y}
C {devices/lab_pin.sym} 420 240 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Plain inverter ahead of in_buf.} 540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MNY
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l13 sig_type=std_logic lab=in_y}
C {devices/lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 390 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Plain inverter ahead of in_buf.} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MPB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 480 0 0 {name=l18 sig_type=std_logic lab=in_y}
C {devices/lab_pin.sym} 420 510 0 1 {name=l19 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 420 480 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Fast rise of in_buf.} 540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNB
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l21 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 380 600 0 0 {name=l22 sig_type=std_logic lab=in_y}
C {devices/lab_pin.sym} 420 630 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Long, for the slow fall of in_buf.} 540 590 0 0 0.2 0.2 {}
T {latch} 1260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MN1
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l25 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l26 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Beats MP1 about two to one at fs_cold with 1.62 V on the gate.} 1440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 120 0 0 {name=MN2
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l29 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l30 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Same as MN1.} 1440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 240 0 0 {name=MP1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l33 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l34 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l35 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l36 sig_type=std_logic lab=vddh}
T {Stronger than MP2, so latch_b wins at power-up and out starts low.} 1440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 360 0 0 {name=MP2
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l37 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l38 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l39 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l40 sig_type=std_logic lab=vddh}
T {L 1, the weaker side of the latch.} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 480 0 0 {name=MK
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l41 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l42 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Keeps latch low once latch_b is high. It is on only in that state, so it never fights a transition.} 1440 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=CS model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l45 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l46 sig_type=std_logic lab=latch_b}
T {Capacitive skew for power-up with vdd at 0 (holds with 40 fF of stray load on either side).} 1440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 720 0 0 {name=CS2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l47 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Second half of the skew, latch to vss.} 1440 710 0 0 0.2 0.2 {}
T {outputs} 2160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MPO
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l49 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l50 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l52 sig_type=std_logic lab=vddh}
T {Drive 200 fF, total delay under 3.1 ns at ss_cold.} 2340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 120 0 0 {name=MNO
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l53 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l54 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Half of MPO.} 2340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 240 0 0 {name=MPOB
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l57 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l58 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l59 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l60 sig_type=std_logic lab=vddh}
T {Same as MPO.} 2340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 360 0 0 {name=MNOB
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l61 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l62 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Same as MNO.} 2340 350 0 0 0.2 0.2 {}
