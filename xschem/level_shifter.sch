v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ARKOS level shifter, 1.8 V to vddh} 0 -360 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 40 40 0 0 {name=p2 lab=out}
C {devices/opin.sym} 40 80 0 0 {name=p3 lab=out_b}
C {devices/iopin.sym} 40 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=vddh}
C {devices/iopin.sym} 40 200 0 0 {name=p6 lab=vss}
T {All devices are 5 V ones, also those on vdd. The kicks that the latch
and the outputs put on the input nodes then stress no thin oxide.} 360 -280 0 0 0.25 0.25 {}
T {A source follower moves each output off its rail first, and its gate
kick points the same way. MPO and MNO let go or turn on only after
that, and no edge of the cell drives out or out_b beyond a rail.} 3060 -280 0 0 0.25 0.25 {}
T {The nodes latch and latch_b swing between about 0.9 V and vddh, hold
and hold_b between vss and 0.75 V below vddh. Every 5 V gate keeps at
least 0.75 V of headroom at vddh 5.5 V.} 1260 -280 0 0 0.25 0.25 {}
T {input on vdd} 360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPI
W=3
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Drives 26 um of gate on in_b.} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 120 0 0 {name=MNI
W=1.5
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
C {devices/lab_pin.sym} 420 90 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Half of MPI, as the 5 V NMOS is the stronger one at
1.62 V.} 540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 240 0 0 {name=MPB
W=6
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
C {devices/lab_pin.sym} 420 210 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 270 0 1 {name=l11 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 420 240 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Drives 23 um of gate on in_buf and lifts the source of
MN2.} 540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 360 0 0 {name=MNB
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l13 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 420 390 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Sinks the pull-down current of MN2, whose source is
in_buf.} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 480 0 0 {name=MPL
W=3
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
C {devices/lab_pin.sym} 420 450 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 480 0 0 {name=l18 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 420 510 0 1 {name=l19 sig_type=std_logic lab=in_late_b}
C {devices/lab_pin.sym} 420 480 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Only lifts the source of MN1, hence smaller than MPB.} 540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MNL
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l21 sig_type=std_logic lab=in_late_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l22 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 420 630 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Sinks the pull-down current of MN1, like MNB.} 540 590 0 0 0.2 0.2 {}
T {latch} 1260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MN1
W=12
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l25 sig_type=std_logic lab=pull_b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l27 sig_type=std_logic lab=in_late_b}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Its gate is on vdd and it is switched at its source. It
lets go by lifting pull_b rather than kicking it below
vss. Pulls latch_b to 2.7 V against MP1 at fs_cold.} 1440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 120 0 0 {name=MN2
W=12
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l29 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l31 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Same as MN1.} 1440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 240 0 0 {name=MPD1
W=6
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
C {devices/lab_pin.sym} 1320 210 0 1 {name=l33 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l34 sig_type=std_logic lab=pull_b}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l35 sig_type=std_logic lab=pull_b}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l36 sig_type=std_logic lab=vddh}
T {Diode with its well on vddh. latch_b stays above 0.85 V,
which is the headroom of every PMOS gate on it.} 1440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 360 0 0 {name=MPD2
W=6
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
C {devices/lab_pin.sym} 1320 330 0 1 {name=l37 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l38 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l39 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l40 sig_type=std_logic lab=vddh}
T {Same as MPD1.} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 480 0 0 {name=MP1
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
C {devices/lab_pin.sym} 1320 450 0 1 {name=l41 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l42 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l43 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l44 sig_type=std_logic lab=vddh}
T {Small enough for MN1 at fs_cold, large enough to keep
ss_hot under 4 ns.} 1440 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 600 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1320 570 0 1 {name=l45 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l46 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l47 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l48 sig_type=std_logic lab=vddh}
T {Same as MP1.} 1440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 720 0 0 {name=MK
W=0.42
L=8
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
C {devices/lab_pin.sym} 1320 690 0 1 {name=l49 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l50 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Holds the power-up state while vdd is 0. At L 8 it
barely loads in_buf through MN2.} 1440 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 840 0 0 {name=CS model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l53 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l54 sig_type=std_logic lab=latch_b}
T {Power-up skew, latch_b follows vddh.} 1440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 960 0 0 {name=CS2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l55 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Power-up skew, latch stays at vss.} 1440 950 0 0 0.2 0.2 {}
T {holder gates} 2160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MPH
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
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l57 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l58 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l59 sig_type=std_logic lab=hold_top}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l60 sig_type=std_logic lab=vddh}
T {Lifts hold once latch falls. MNHR overpowers it, and
hold can fall before latch has risen.} 2340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 120 0 0 {name=MNHD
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l61 sig_type=std_logic lab=hold_top}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l62 sig_type=std_logic lab=hold_top}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l63 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Diode. hold stops at least 0.75 V (a threshold with body
effect) below vddh.} 2340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 240 0 0 {name=MNHR
W=6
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
C {devices/lab_pin.sym} 2220 210 0 1 {name=l65 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l66 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Holds hold under 0.3 V against MPH at fs_cold.} 2340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 360 0 0 {name=MPHB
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
C {devices/lab_pin.sym} 2220 330 0 1 {name=l69 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l70 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l71 sig_type=std_logic lab=hold_b_top}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l72 sig_type=std_logic lab=vddh}
T {Same as MPH.} 2340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 480 0 0 {name=MNHBD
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l73 sig_type=std_logic lab=hold_b_top}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l74 sig_type=std_logic lab=hold_b_top}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l75 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l76 sig_type=std_logic lab=vss}
T {Same as MNHD.} 2340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 600 0 0 {name=MNHBR
W=6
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
C {devices/lab_pin.sym} 2220 570 0 1 {name=l77 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l78 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Same as MNHR.} 2340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 720 0 0 {name=MNHBX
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
C {devices/lab_pin.sym} 2220 690 0 1 {name=l81 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l82 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 720 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Keeps hold_b low at power-up, when in_b has no drive.} 2340 710 0 0 0.2 0.2 {}
T {outputs} 3060 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 0 0 0 {name=MPO
W=12
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l85 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l86 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l87 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l88 sig_type=std_logic lab=vddh}
T {Pulls 200 fF up in about 1.4 ns at ss_hot with latch_b
near 1.2 V.} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 120 0 0 {name=MPF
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3120 90 0 1 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3080 120 0 0 {name=l90 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 120 0 1 {name=l92 sig_type=std_logic lab=vddh}
T {Source follower, the first to move out on a falling
edge. It only starts the edge and MNO finishes it.} 3240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 240 0 0 {name=MNO
W=12
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3080 240 0 0 {name=l94 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 240 0 1 {name=l96 sig_type=std_logic lab=vss}
T {Holds out low. Twice the width the delay needs, which
keeps kicks back from the transmit switch near 2.5 mV.} 3240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 360 0 0 {name=MNF
W=6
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
C {devices/lab_pin.sym} 3120 330 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 360 0 0 {name=l98 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 3120 390 0 1 {name=l99 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3120 360 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Source follower from vdd, the first to move out on a
rising edge. It lifts out off vss before MNO lets go.} 3240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 480 0 0 {name=MPOB
W=12
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3120 450 0 1 {name=l101 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 3080 480 0 0 {name=l102 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l103 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 3120 480 0 1 {name=l104 sig_type=std_logic lab=vddh}
T {Same as MPO.} 3240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 600 0 0 {name=MPFB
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l105 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l106 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 600 0 1 {name=l108 sig_type=std_logic lab=vddh}
T {Same as MPF.} 3240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 720 0 0 {name=MNOB
W=12
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3120 690 0 1 {name=l109 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 3080 720 0 0 {name=l110 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 3120 750 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 720 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Same as MNO.} 3240 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 840 0 0 {name=MNFB
W=6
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
C {devices/lab_pin.sym} 3120 810 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 840 0 0 {name=l114 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 3120 870 0 1 {name=l115 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 3120 840 0 1 {name=l116 sig_type=std_logic lab=vss}
T {Same as MNF.} 3240 830 0 0 0.2 0.2 {}
