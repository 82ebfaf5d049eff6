v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ARKOS transmit switch} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=txbus}
C {devices/iopin.sym} 40 40 0 0 {name=p2 lab=el}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=pre}
C {devices/ipin.sym} 40 120 0 0 {name=p4 lab=pre_b}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=boost}
C {devices/ipin.sym} 40 200 0 0 {name=p6 lab=boost_b}
C {devices/iopin.sym} 40 240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 280 0 0 {name=p7 lab=vddh}
C {devices/iopin.sym} 40 320 0 0 {name=p8 lab=vss}
T {main switch} 360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MS
W=100
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=el}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=txbus}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {34 ohm at ss_hot with 4.5 V on txbus against a 40 ohm budget. Any wider only loads txbus and the gate node.} 540 -10 0 0 0.2 0.2 {}
T {boost capacitor} 1260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CB1 model=cap_mim_m3_1 W=25.4 L=25.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l6 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 120 0 0 {name=CB2 model=cap_mim_m3_1 W=25.4 L=25.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l90 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l91 sig_type=std_logic lab=bot}
T {2.6 pF in two units, since the kit draws at most 30 um a side. Ten times the 0.26 pF on top and gate, so k is 0.91 (0.90 to 0.92 over the MIM corners).} 1440 -10 0 0 0.2 0.2 {}
T {bottom plate} 2160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 0 0 0 {name=MBT
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l7 sig_type=std_logic lab=txbus}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l8 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l9 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Bot follows a 2 ns txbus edge, so on the falling edge Vgs of MS rises less than 0.1 V over its static value.} 2340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 120 0 0 {name=MBT3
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
C {devices/lab_pin.sym} 2220 90 0 1 {name=l11 sig_type=std_logic lab=txbus}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l12 sig_type=std_logic lab=bot_hold}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l13 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l14 sig_type=std_logic lab=vss}
T {Holds bot on txbus while CB charges the gate. Its gate is low outside boost, so idle bottom plates stay at vss while another channel pulses.} 2340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 240 0 0 {name=MBOT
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
C {devices/lab_pin.sym} 2220 210 0 1 {name=l15 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l16 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Bot to vss outside boost. Driven from gate_off, one threshold below vddh, so a dip on bot stays inside 5.5 V.} 2340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 360 0 0 {name=MBH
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
C {devices/lab_pin.sym} 2220 330 0 1 {name=l92 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l93 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l94 sig_type=std_logic lab=bot_hold}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l95 sig_type=std_logic lab=vss}
T {Lifts bot_hold to vddh less a threshold in boost, so MBT3 sees at most about 4.4 V of gate drive.} 2340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 480 0 0 {name=MBL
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
C {devices/lab_pin.sym} 2220 450 0 1 {name=l96 sig_type=std_logic lab=bot_hold}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l97 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l99 sig_type=std_logic lab=vss}
T {Holds bot_hold at vss outside boost against the txbus edges through MBT3. Gated by gate_off, so it sees no more than vddh less a threshold.} 2340 470 0 0 0.2 0.2 {}
T {charge path} 3060 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 0 0 0 {name=MCHG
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
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l19 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l22 sig_type=std_logic lab=top}
T {Recharges CB within 5 % in 45 ns at ss_cold. Well on top, the highest node, so the body diode helps.} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 120 0 0 {name=MPG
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
C {devices/lab_pin.sym} 3120 90 0 1 {name=l23 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3080 120 0 0 {name=l24 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l25 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3120 120 0 1 {name=l26 sig_type=std_logic lab=top}
T {Ties pg to top once g7 falls, so MCHG is off for the whole boost, also with txbus at 0 V.} 3240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 240 0 0 {name=MPRE
W=5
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
C {devices/lab_pin.sym} 3120 210 0 1 {name=l27 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3080 240 0 0 {name=l28 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 240 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Pulls pg down to vdd in precharge, which gives MCHG vddh - vdd of gate drive, 2.5 to 3.9 V over the supply ranges, at least 1.6 V under the 5.5 V limit. pg follows top up to 9.5 V, within the 10.5 V drain rating.} 3240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 600 0 0 {name=MPGR
W=0.42
L=4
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
C {devices/lab_pin.sym} 3120 570 0 1 {name=l39 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l40 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l41 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3120 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Lifts pg to vddh less a threshold outside precharge. Without it the falling pre edge kicked pg to -0.6 V. Long, so that pg rises over a few ns: a fast rise kicked top and g7 13 mV over vddh through MCHG and MTG.} 3240 590 0 0 0.2 0.2 {}
T {top to gate} 3960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=MTG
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
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l44 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l45 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l46 sig_type=std_logic lab=top}
T {Connects top to the gate in boost. Sized for tracking on the pulse edges, MG7C sets the sharing speed.} 4140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 120 0 0 {name=MG7P
W=0.42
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
C {devices/lab_pin.sym} 4020 90 0 1 {name=l47 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 3980 120 0 0 {name=l48 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 4020 150 0 1 {name=l49 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 4020 120 0 1 {name=l50 sig_type=std_logic lab=vddh}
T {g7 to vddh outside boost. Minimum size, as its channel charge lifts g7 when boost rises.} 4140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 240 0 0 {name=MG7N
W=2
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
C {devices/lab_pin.sym} 4020 210 0 1 {name=l51 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 3980 240 0 0 {name=l52 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l53 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 4020 240 0 1 {name=l54 sig_type=std_logic lab=vss}
T {Starts lifting g7 when boost_b rises, which comes before boost falls, so MTG closes early on release.} 4140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 360 0 0 {name=MG7C
W=0.42
L=4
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
C {devices/lab_pin.sym} 4020 330 0 1 {name=l55 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 3980 360 0 0 {name=l56 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 4020 390 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 360 0 1 {name=l58 sig_type=std_logic lab=vddh}
T {Starts the boost once boost_b is low, so MOFF is already off. Weak, so CB shares into the gate over a few ns.} 4140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 480 0 0 {name=MG7B
W=0.42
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
C {devices/lab_pin.sym} 4020 450 0 1 {name=l59 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 3980 480 0 0 {name=l60 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 4020 510 0 1 {name=l61 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 4020 480 0 1 {name=l62 sig_type=std_logic lab=vss}
T {Carries g7 with bot up to 4.5 V in the pulse, so MTG and MPG see about the capacitor voltage.} 4140 470 0 0 0.2 0.2 {}
T {gate off} 4860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 0 0 0 {name=MOFH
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
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l63 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l64 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l65 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Follower, gate_off is boost_b less a threshold. Kicks of 0.1 V on an idle gate then stay inside MOFF's 5.5 V.} 5040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 120 0 0 {name=MOFL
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
C {devices/lab_pin.sym} 4920 90 0 1 {name=l67 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 4880 120 0 0 {name=l68 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 120 0 1 {name=l70 sig_type=std_logic lab=vss}
T {Overrides the follower while boost and boost_b overlap, so MOFF is off before CB starts sharing.} 5040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 240 0 0 {name=MOFF
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 4920 210 0 1 {name=l71 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 4880 240 0 0 {name=l72 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 240 0 1 {name=l74 sig_type=std_logic lab=vss}
T {Holds an idle gate within 0.1 V while txbus swings. The gate reaches 9.5 V, within the 10.5 V drain rating. The kit draws no nfet_g5v0d16v0 at the L 0.7 that its model needs, and at L 0.5 this device leaked the boosted gate down 8 % in a transmit phase at ff_hot, so L is 1.} 5040 230 0 0 0.2 0.2 {}
T {gate clamp} 5760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 0 0 0 {name=MCL1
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 5820 -30 0 1 {name=l75 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l76 sig_type=std_logic lab=clamp1}
C {devices/lab_pin.sym} 5820 30 0 1 {name=l77 sig_type=std_logic lab=clamp1}
C {devices/lab_pin.sym} 5820 0 0 1 {name=l78 sig_type=std_logic lab=gate}
T {Seven PMOS diodes, each in its own well, and one NMOS diode. 27 nA at 5.1 V and 125 C (ff), 1 uA at 8.0 V.} 5940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 120 0 0 {name=MCL2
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 5820 90 0 1 {name=l79 sig_type=std_logic lab=clamp1}
C {devices/lab_pin.sym} 5780 120 0 0 {name=l80 sig_type=std_logic lab=clamp2}
C {devices/lab_pin.sym} 5820 150 0 1 {name=l81 sig_type=std_logic lab=clamp2}
C {devices/lab_pin.sym} 5820 120 0 1 {name=l82 sig_type=std_logic lab=clamp1}
T {Same as MCL1.} 5940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 240 0 0 {name=MCL3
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 5820 210 0 1 {name=l83 sig_type=std_logic lab=clamp2}
C {devices/lab_pin.sym} 5780 240 0 0 {name=l84 sig_type=std_logic lab=clamp3}
C {devices/lab_pin.sym} 5820 270 0 1 {name=l85 sig_type=std_logic lab=clamp3}
C {devices/lab_pin.sym} 5820 240 0 1 {name=l86 sig_type=std_logic lab=clamp2}
T {Same as MCL1.} 5940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 360 0 0 {name=MCL4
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 5820 330 0 1 {name=l87 sig_type=std_logic lab=clamp3}
C {devices/lab_pin.sym} 5780 360 0 0 {name=l88 sig_type=std_logic lab=clamp4}
C {devices/lab_pin.sym} 5820 390 0 1 {name=l89 sig_type=std_logic lab=clamp4}
C {devices/lab_pin.sym} 5820 360 0 1 {name=l90 sig_type=std_logic lab=clamp3}
T {Same as MCL1.} 5940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 480 0 0 {name=MCL5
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 5820 450 0 1 {name=l91 sig_type=std_logic lab=clamp4}
C {devices/lab_pin.sym} 5780 480 0 0 {name=l92 sig_type=std_logic lab=clamp5}
C {devices/lab_pin.sym} 5820 510 0 1 {name=l93 sig_type=std_logic lab=clamp5}
C {devices/lab_pin.sym} 5820 480 0 1 {name=l94 sig_type=std_logic lab=clamp4}
T {Same as MCL1.} 5940 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 600 0 0 {name=MCL6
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 5820 570 0 1 {name=l95 sig_type=std_logic lab=clamp5}
C {devices/lab_pin.sym} 5780 600 0 0 {name=l96 sig_type=std_logic lab=clamp6}
C {devices/lab_pin.sym} 5820 630 0 1 {name=l97 sig_type=std_logic lab=clamp6}
C {devices/lab_pin.sym} 5820 600 0 1 {name=l98 sig_type=std_logic lab=clamp5}
T {Same as MCL1.} 5940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 720 0 0 {name=MCL7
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 5820 690 0 1 {name=l99 sig_type=std_logic lab=clamp6}
C {devices/lab_pin.sym} 5780 720 0 0 {name=l100 sig_type=std_logic lab=clamp7}
C {devices/lab_pin.sym} 5820 750 0 1 {name=l101 sig_type=std_logic lab=clamp7}
C {devices/lab_pin.sym} 5820 720 0 1 {name=l102 sig_type=std_logic lab=clamp6}
T {Same as MCL1.} 5940 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 840 0 0 {name=MCL8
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
C {devices/lab_pin.sym} 5820 810 0 1 {name=l103 sig_type=std_logic lab=clamp7}
C {devices/lab_pin.sym} 5780 840 0 0 {name=l104 sig_type=std_logic lab=clamp7}
C {devices/lab_pin.sym} 5820 870 0 1 {name=l105 sig_type=std_logic lab=txbus}
C {devices/lab_pin.sym} 5820 840 0 1 {name=l106 sig_type=std_logic lab=vss}
T {Blocks the reverse direction. An idle gate sits 4.5 V below txbus, which would forward the PMOS drain wells.} 5940 830 0 0 0.2 0.2 {}
