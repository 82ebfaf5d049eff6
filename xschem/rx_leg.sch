v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control buffers on vdd} 300 -1640 0 0 0.2 0.2 {}
T {minimum, one gate load} 280 -1355 0 0 0.2 0.2 {}
T {strong pull-down for dis_gate} 780 -1355 0 0 0.2 0.2 {}
T {four small gate loads} 1280 -1355 0 0 0.2 0.2 {}
T {drives the mid pair drivers} 1780 -1355 0 0 0.2 0.2 {}
T {minimum, one gate load} 2280 -1355 0 0 0.2 0.2 {}
T {drives out_gate through Mout_tg, and holds it low} 2780 -1355 0 0 0.2 0.2 {}
T {Every PMOS on vdd is at L 0.25 or longer, because at L 0.15 an off device leaks about 0.2 uA per um at ff_hot.} 300 -1290 0 0 0.2 0.2 {}
T {Mdis_2_n is 8 um so that dis_gate stays within 1 mV of vss when in jumps to 4.5 V.} 300 -1260 0 0 0.2 0.2 {}
T {T gate drivers} 300 -1180 0 0 0.2 0.2 {}
T {420 fF of NMOS gates in about 1 ns} 280 -895 0 0 0.2 0.2 {}
T {240 fF of PMOS gates} 780 -895 0 0 0.2 0.2 {}
T {strong pull-up, see below} 1280 -895 0 0 0.2 0.2 {}
T {holds out_gate when the shunt pulls tee down} 1780 -895 0 0 0.2 0.2 {}
T {Mout_tg_n at 2 um let the shunt edge drag out_gate 140 mV below vss through Mout_n. At 8 um the dip is 50 mV, and out_gate and out_gate_b cross mid-rail 63 ps apart at ff_hot.} 300 -830 0 0 0.2 0.2 {}
T {hold and shunt timing} 2300 -1180 0 0 0.2 0.2 {}
T {drives 40 fF of Mhold_n} 2680 -875 0 0 0.2 0.2 {}
T {drives 45 fF of Mhold_p} 2980 -895 0 0 0.2 0.2 {}
T {drives 7 fF of Mshunt} 3680 -875 0 0 0.2 0.2 {}
T {With hold low, the hold device stays on until rx rises and turns on again only after out_gate has fallen, so it never overlaps the out pair.} 2300 -800 0 0 0.2 0.2 {}
T {The shunt turns on only after mid_gate has fallen, and turns off as soon as hold falls.} 2300 -770 0 0 0.2 0.2 {}
T {discharge and isolation} 300 -620 0 0 0.2 0.2 {}
T {4.7 V to 0.1 V in 14 ns at ss_hot with vdd on the gate} 280 -475 0 0 0.2 0.2 {}
T {12 ohm at ss_cold, 20 ohm at ss_hot} 980 -475 0 0 0.2 0.2 {}
T {hold to vbias} 1700 -620 0 0 0.2 0.2 {}
T {recharges an element from 0 V in four clocks} 1680 -475 0 0 0.2 0.2 {}
T {helps at the hot corners, L 0.25 for leakage} 2380 -475 0 0 0.2 0.2 {}
T {vddh stays a port to keep the macro's pin order. Nothing in the leg uses it.} 300 -400 0 0 0.2 0.2 {}
T {T-switch} 300 120 0 0 0.2 0.2 {}
T {about 50 ohm with Mmid_p at ss_cold, p-well on tee in deep n-well} 280 265 0 0 0.2 0.2 {}
T {carries the echo peaks at -40 C, where Mmid_n is off} 980 265 0 0 0.2 0.2 {}
T {narrow, its gate charge and drain load rx, same p-well} 1680 265 0 0 0.2 0.2 {}
T {about 110 ohm with Mout_n at ss_cold, offsets its charge} 2380 265 0 0 0.2 0.2 {}
T {230 to 330 ohm, isolation over 95 dB} 3080 265 0 0 0.2 0.2 {}
T {Mmid_n and Mout_n sit in one p-well inside a deep n-well at vdd, and the p-well is tied to tee, so the series NMOS see no body effect when on.} 300 330 0 0 0.2 0.2 {}
T {With the body at vss, the lvt threshold at -40 C is about 0.8 V against 0.72 V of drive, and the switch barely conducts.} 300 360 0 0 0.2 0.2 {}
T {The lvt NMOS are at L 0.25 because at -40 C they conduct better than at L 0.15 (reverse short-channel effect) and leak 13 times less at ff_hot.} 300 390 0 0 0.2 0.2 {}
T {The shunt goes to vss, not vbias. Hold ties every idle element to vbias, so vbias carries their echoes at nearly full size, and through tee and the p-well they would reach rx.} 300 420 0 0 0.2 0.2 {}
T {Both PMOS wells are at vdd. A well on vbias forward-biases in power-down, where vbias is at vss and rx stays at 0.9 V, and a well on rx puts the gate oxide of every idle leg on rx.} 300 450 0 0 0.2 0.2 {}
T {The mid pair closes when hold falls, with the hold device still on, so tee and its p-well charge from vbias a clock ahead of rx.} 300 480 0 0 0.2 0.2 {}
T {The rx edge then only opens the hold device and closes the out pair.} 300 510 0 0 0.2 0.2 {}
T {minimum, carries only leakage} 2680 -1180 0 0 0.2 0.2 {}
T {While hold is high, Mhold_on_keep holds hold_on_n a threshold below vdd, so an iso edge kicks it towards the inside of the rails and never below vss.} 2300 -740 0 0 0.2 0.2 {}
T {The hold_b device sits at the output for the same reason, so hold_on_n charges from hold_on before hold_b falls.} 2300 -710 0 0 0.2 0.2 {}
T {charge compensation} 3100 -620 0 0 0.2 0.2 {}
T {cancels at ff_hot the net charge that Miso puts on mid when iso falls} 3080 -475 0 0 0.2 0.2 {}
T {Without it the seven idle legs pulled vbias to -0.27 V at power-down. iso_b leads iso by about 1 ns, so mid still swings about 0.1 V each way for a nanosecond.} 3080 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -40 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 40 -120 0 0 {name=p3 lab=vbias}
C {devices/ipin.sym} 40 -160 0 0 {name=p4 lab=iso}
C {devices/ipin.sym} 40 -200 0 0 {name=p11 lab=iso_b}
C {devices/ipin.sym} 40 -240 0 0 {name=p5 lab=dis}
C {devices/ipin.sym} 40 -280 0 0 {name=p6 lab=hold}
C {devices/ipin.sym} 40 -320 0 0 {name=p7 lab=rx}
C {devices/iopin.sym} 40 -360 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 -400 0 0 {name=p9 lab=vddh}
C {devices/iopin.sym} 40 -440 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1540 0 0 {name=Mdis_1_p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1510 0 1 {name=l1 sig_type=std_logic lab=dis_b}
C {devices/lab_pin.sym} 280 -1540 0 0 {name=l2 sig_type=std_logic lab=dis}
C {devices/lab_pin.sym} 320 -1570 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -1540 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1400 0 0 {name=Mdis_1_n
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
C {devices/lab_pin.sym} 320 -1430 0 1 {name=l5 sig_type=std_logic lab=dis_b}
C {devices/lab_pin.sym} 280 -1400 0 0 {name=l6 sig_type=std_logic lab=dis}
C {devices/lab_pin.sym} 320 -1370 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -1400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1540 0 0 {name=Mdis_2_p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1510 0 1 {name=l9 sig_type=std_logic lab=dis_gate}
C {devices/lab_pin.sym} 780 -1540 0 0 {name=l10 sig_type=std_logic lab=dis_b}
C {devices/lab_pin.sym} 820 -1570 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -1540 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1400 0 0 {name=Mdis_2_n
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1430 0 1 {name=l13 sig_type=std_logic lab=dis_gate}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=l14 sig_type=std_logic lab=dis_b}
C {devices/lab_pin.sym} 820 -1370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -1400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1540 0 0 {name=Mhold_1_p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -1510 0 1 {name=l17 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1280 -1540 0 0 {name=l18 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1320 -1570 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1540 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1400 0 0 {name=Mhold_1_n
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
C {devices/lab_pin.sym} 1320 -1430 0 1 {name=l21 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1280 -1400 0 0 {name=l22 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1320 -1370 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -1400 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1540 0 0 {name=Mhold_2_p
L=0.25
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1510 0 1 {name=l25 sig_type=std_logic lab=hold_gate}
C {devices/lab_pin.sym} 1780 -1540 0 0 {name=l26 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1820 -1570 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -1540 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1400 0 0 {name=Mhold_2_n
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1430 0 1 {name=l29 sig_type=std_logic lab=hold_gate}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=l30 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1820 -1370 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -1400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1540 0 0 {name=Mrx_1_p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -1510 0 1 {name=l33 sig_type=std_logic lab=rx_b}
C {devices/lab_pin.sym} 2280 -1540 0 0 {name=l34 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2320 -1570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -1540 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1400 0 0 {name=Mrx_1_n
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
C {devices/lab_pin.sym} 2320 -1430 0 1 {name=l37 sig_type=std_logic lab=rx_b}
C {devices/lab_pin.sym} 2280 -1400 0 0 {name=l38 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2320 -1370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -1400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1540 0 0 {name=Mrx_2_p
L=0.25
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1510 0 1 {name=l41 sig_type=std_logic lab=rx_buf}
C {devices/lab_pin.sym} 2780 -1540 0 0 {name=l42 sig_type=std_logic lab=rx_b}
C {devices/lab_pin.sym} 2820 -1570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -1540 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1400 0 0 {name=Mrx_2_n
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1430 0 1 {name=l45 sig_type=std_logic lab=rx_buf}
C {devices/lab_pin.sym} 2780 -1400 0 0 {name=l46 sig_type=std_logic lab=rx_b}
C {devices/lab_pin.sym} 2820 -1370 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -1400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1080 0 0 {name=Mmid_drv_p
L=0.25
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=l49 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 280 -1080 0 0 {name=l50 sig_type=std_logic lab=hold_gate}
C {devices/lab_pin.sym} 320 -1110 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -1080 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -940 0 0 {name=Mmid_drv_n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l53 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 280 -940 0 0 {name=l54 sig_type=std_logic lab=hold_gate}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -940 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1080 0 0 {name=Mmid_tg_p
L=0.25
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1050 0 1 {name=l57 sig_type=std_logic lab=mid_gate_b}
C {devices/lab_pin.sym} 780 -1080 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -1110 0 1 {name=l59 sig_type=std_logic lab=hold_gate}
C {devices/lab_pin.sym} 820 -1080 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -940 0 0 {name=Mmid_tg_n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l61 sig_type=std_logic lab=mid_gate_b}
C {devices/lab_pin.sym} 780 -940 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -910 0 1 {name=l63 sig_type=std_logic lab=hold_gate}
C {devices/lab_pin.sym} 820 -940 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1080 0 0 {name=Mout_drv_p
L=0.25
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -1050 0 1 {name=l65 sig_type=std_logic lab=out_gate_b}
C {devices/lab_pin.sym} 1280 -1080 0 0 {name=l66 sig_type=std_logic lab=rx_buf}
C {devices/lab_pin.sym} 1320 -1110 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1080 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -940 0 0 {name=Mout_drv_n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l69 sig_type=std_logic lab=out_gate_b}
C {devices/lab_pin.sym} 1280 -940 0 0 {name=l70 sig_type=std_logic lab=rx_buf}
C {devices/lab_pin.sym} 1320 -910 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -940 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1080 0 0 {name=Mout_tg_p
L=0.25
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1050 0 1 {name=l73 sig_type=std_logic lab=out_gate}
C {devices/lab_pin.sym} 1780 -1080 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -1110 0 1 {name=l75 sig_type=std_logic lab=rx_buf}
C {devices/lab_pin.sym} 1820 -1080 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -940 0 0 {name=Mout_tg_n
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l77 sig_type=std_logic lab=out_gate}
C {devices/lab_pin.sym} 1780 -940 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -910 0 1 {name=l79 sig_type=std_logic lab=rx_buf}
C {devices/lab_pin.sym} 1820 -940 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1120 0 0 {name=Mhold_on_1p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -1090 0 1 {name=l81 sig_type=std_logic lab=hold_on_p}
C {devices/lab_pin.sym} 2280 -1120 0 0 {name=l82 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2320 -1150 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -1120 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1020 0 0 {name=Mhold_on_2p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -990 0 1 {name=l85 sig_type=std_logic lab=hold_on}
C {devices/lab_pin.sym} 2280 -1020 0 0 {name=l86 sig_type=std_logic lab=out_gate}
C {devices/lab_pin.sym} 2320 -1050 0 1 {name=l87 sig_type=std_logic lab=hold_on_p}
C {devices/lab_pin.sym} 2320 -1020 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1120 0 0 {name=Mhold_on_3p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -1090 0 1 {name=l89 sig_type=std_logic lab=hold_on}
C {devices/lab_pin.sym} 2480 -1120 0 0 {name=l90 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2520 -1150 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -1120 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -920 0 0 {name=Mhold_on_1n
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -950 0 1 {name=l93 sig_type=std_logic lab=hold_on_n}
C {devices/lab_pin.sym} 2280 -920 0 0 {name=l94 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2320 -890 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -920 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -920 0 0 {name=Mhold_on_2n
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -950 0 1 {name=l97 sig_type=std_logic lab=hold_on_n}
C {devices/lab_pin.sym} 2480 -920 0 0 {name=l98 sig_type=std_logic lab=out_gate}
C {devices/lab_pin.sym} 2520 -890 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -920 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -920 0 0 {name=Mhold_on_3n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -950 0 1 {name=l101 sig_type=std_logic lab=hold_on}
C {devices/lab_pin.sym} 2680 -920 0 0 {name=l102 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2720 -890 0 1 {name=l103 sig_type=std_logic lab=hold_on_n}
C {devices/lab_pin.sym} 2720 -920 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1080 0 0 {name=Mhold_on_inv_p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -1050 0 1 {name=l105 sig_type=std_logic lab=hold_on_b}
C {devices/lab_pin.sym} 2980 -1080 0 0 {name=l106 sig_type=std_logic lab=hold_on}
C {devices/lab_pin.sym} 3020 -1110 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -1080 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -940 0 0 {name=Mhold_on_inv_n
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
C {devices/lab_pin.sym} 3020 -970 0 1 {name=l109 sig_type=std_logic lab=hold_on_b}
C {devices/lab_pin.sym} 2980 -940 0 0 {name=l110 sig_type=std_logic lab=hold_on}
C {devices/lab_pin.sym} 3020 -910 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -940 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1120 0 0 {name=Mshunt_on_1p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -1090 0 1 {name=l113 sig_type=std_logic lab=shunt_on_p}
C {devices/lab_pin.sym} 3480 -1120 0 0 {name=l114 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 3520 -1150 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 -1120 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1020 0 0 {name=Mshunt_on_2p
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -990 0 1 {name=l117 sig_type=std_logic lab=shunt_gate}
C {devices/lab_pin.sym} 3480 -1020 0 0 {name=l118 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 3520 -1050 0 1 {name=l119 sig_type=std_logic lab=shunt_on_p}
C {devices/lab_pin.sym} 3520 -1020 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -920 0 0 {name=Mshunt_on_1n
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
C {devices/lab_pin.sym} 3520 -950 0 1 {name=l121 sig_type=std_logic lab=shunt_gate}
C {devices/lab_pin.sym} 3480 -920 0 0 {name=l122 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 3520 -890 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 -920 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -920 0 0 {name=Mshunt_on_2n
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
C {devices/lab_pin.sym} 3720 -950 0 1 {name=l125 sig_type=std_logic lab=shunt_gate}
C {devices/lab_pin.sym} 3680 -920 0 0 {name=l126 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 3720 -890 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -920 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -520 0 0 {name=Mdis
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l129 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l130 sig_type=std_logic lab=dis_gate}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -520 0 0 {name=Miso
L=0.5
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l133 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l134 sig_type=std_logic lab=iso}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l135 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -520 0 0 {name=Mhold_n
L=0.15
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l137 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1680 -520 0 0 {name=l138 sig_type=std_logic lab=hold_on}
C {devices/lab_pin.sym} 1720 -490 0 1 {name=l139 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1720 -520 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -520 0 0 {name=Mhold_p
L=0.25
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
C {devices/lab_pin.sym} 2420 -490 0 1 {name=l141 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2380 -520 0 0 {name=l142 sig_type=std_logic lab=hold_on_b}
C {devices/lab_pin.sym} 2420 -550 0 1 {name=l143 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 2420 -520 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 220 0 0 {name=Mmid_n
L=0.25
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 1 {name=l145 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 220 0 0 {name=l146 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 320 250 0 1 {name=l147 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} 320 220 0 1 {name=l148 sig_type=std_logic lab=tee}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 220 0 0 {name=Mmid_p
L=0.35
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l149 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 980 220 0 0 {name=l150 sig_type=std_logic lab=mid_gate_b}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l151 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 220 0 0 {name=Mout_n
L=0.25
W=48
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l153 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l154 sig_type=std_logic lab=out_gate}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l155 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l156 sig_type=std_logic lab=tee}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 220 0 0 {name=Mout_p
L=0.35
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l157 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2380 220 0 0 {name=l158 sig_type=std_logic lab=out_gate_b}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l159 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 220 0 0 {name=Mshunt
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 190 0 1 {name=l161 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} 3080 220 0 0 {name=l162 sig_type=std_logic lab=shunt_gate}
C {devices/lab_pin.sym} 3120 250 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 220 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1020 0 0 {name=Mhold_on_keep
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1050 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -1020 0 0 {name=l166 sig_type=std_logic lab=hold_gate}
C {devices/lab_pin.sym} 2720 -990 0 1 {name=l167 sig_type=std_logic lab=hold_on_n}
C {devices/lab_pin.sym} 2720 -1020 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 -520 0 0 {name=Miso_dummy
L=1
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -550 0 1 {name=l169 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 3080 -520 0 0 {name=l170 sig_type=std_logic lab=iso_b}
C {devices/lab_pin.sym} 3120 -490 0 1 {name=l171 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 3120 -520 0 1 {name=l172 sig_type=std_logic lab=vss}
