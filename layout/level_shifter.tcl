# level_shifter: 1.8 V input to vddh latch, one PMOS row over two NMOS rows
load level_shifter -silent

namespace eval level_shifter {

namespace path ::shapes

# Scratch variables declared here, so that the loops below leave any global
# of the same name alone
variable i; variable d; variable ks; variable k; variable x; variable yb

proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc wire2 {x y0 y1} {rect m2 [expr {$x-0.13}] $y0 [expr {$x+0.13}] $y1}

proc track {y x0 x1} {
    rect m1 [expr {$x0-0.16}] [expr {$y-0.13}] [expr {$x1+0.16}] [expr {$y+0.13}]
}


# 5 V MOS in its guard ring. PMOS gates are contacted below the channel and
# the ring has metal1 on top; NMOS gates above, ring metal1 below.
variable dev
proc mos {name kind w l nf x y args} {
    variable dev
    if {$kind eq "p"} {
        set model pfet_g5v0d10v5
        set side {topc 0 viagt 100}
    } else {
        set model nfet_g5v0d10v5
        set side {botc 0 viagb 100}
    }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 1 {*}$side {*}$args
    centre $name $x $y
    set dev($name) [list $kind $w $l $nf $x $y]
}

# Device geometry, offsets as the generator draws them
proc geo {d} {variable dev; return $dev($d)}
proc sx {d k} {
    lassign [geo $d] kind w l nf x y
    expr {$x + ($k - $nf/2.0)*($l + 0.29)}
}
proc strip_lo {d} {
    lassign [geo $d] kind w l nf x y
    expr {$kind eq "p" ? $y - $w/2.0 + 0.18 : $y - $w/2.0 - 0.155}
}
proc strip_hi {d} {
    lassign [geo $d] kind w l nf x y
    expr {$kind eq "p" ? $y + $w/2.0 + 0.18 : $y + $w/2.0 - 0.155}
}
proc pad_y {d} {
    lassign [geo $d] kind w l nf x y
    expr {$kind eq "p" ? $y - $w/2.0 - 0.14 : $y + $w/2.0 + 0.12}
}
proc ring_y {d side} {
    lassign [geo $d] kind w l nf x y
    set r [expr {$w/2.0 + ($kind eq "p" ? 0.835 : 0.81)}]
    expr {$side eq "top" ? $y + $r : $y - $r}
}
proc ring_x {d side} {
    lassign [geo $d] kind w l nf x y
    set r [expr {$nf*($l + 0.29)/2.0 + 0.67}]
    expr {$side eq "right" ? $x + $r : $x - $r}
}

# Source strip to the guard ring on the rail side
proc to_ring {d k} {
    set x [sx $d $k]
    lassign [geo $d] kind
    if {$kind eq "p"} {
        rect m1 [expr {$x-0.115}] [strip_hi $d] [expr {$x+0.115}] [ring_y $d top]
    } else {
        rect m1 [expr {$x-0.115}] [ring_y $d bottom] [expr {$x+0.115}] [strip_lo $d]
    }
}

# Strip k down (PMOS) or up (NMOS) to a channel track
proc drop {d k ty} {
    set x [sx $d $k]
    lassign [geo $d] kind
    set yv [expr {$kind eq "p" ? [strip_lo $d] + 0.13 : [strip_hi $d] - 0.13}]
    via1 $x $yv
    wire2 $x $yv $ty
    via1 $x $ty
}

# Gate bar along the contact row, taken at xv to a channel track
proc gate {d xv {ty {}}} {
    lassign [geo $d] kind w l nf x y
    set half [expr {$l > 0.5 ? $l/2.0 - 0.02 : 0.23}]
    set g0 [expr {[sx $d 0] + ($l + 0.29)/2.0 - $half}]
    set g1 [expr {[sx $d $nf] - ($l + 0.29)/2.0 + $half}]
    set py [pad_y $d]
    rect m1 [expr {min($g0, $xv-0.16)}] [expr {$py-0.115}] \
        [expr {max($g1, $xv+0.16)}] [expr {$py+0.115}]
    if {$ty ne {}} {
        via1 $xv $py
        wire2 $xv $py $ty
        via1 $xv $ty
    }
}

# Drain strip joined to the gate bar
proc diode {d k} {
    set x [sx $d $k]
    lassign [geo $d] kind
    set py [pad_y $d]
    if {$kind eq "p"} {
        rect m1 [expr {$x-0.115}] [expr {$py-0.115}] [expr {$x+0.115}] [strip_lo $d]
    } else {
        rect m1 [expr {$x-0.115}] [strip_hi $d] [expr {$x+0.115}] [expr {$py+0.115}]
    }
    gate $d $x
}

# Floorplan
# Rails: vss 0-1 at the bottom, vddh 19.7-20.7 and vdd 21.0-21.8 at the top.
# PMOS rings are top aligned at ypt, row 1 NMOS rings bottom aligned at ynb,
# row 2 (MK, MNHBX) sits on the vss rail. Tracks T1..T9 (metal1) run between
# the PMOS row and NMOS row 1; every drop to them is metal2.
variable W 49.5
variable ypt 19.86
variable ynb 3.34
variable y2 1.62
for {set i 1} {$i <= 9} {incr i} {variable T$i [expr {13.56 - 0.5*($i-1)}]}

proc prow {name w nf x args} {
    variable ypt
    mos $name p $w 0.5 $nf $x [expr {$ypt - $w/2.0 - 0.835}] {*}$args
}
proc nrow {name w nf x args} {
    variable ynb
    mos $name n $w 0.5 $nf $x [expr {$ynb + $w/2.0 + 0.81}] {*}$args
}

# Input inverters, well on vdd
prow MPI 3 1 1.82 viagb 100
prow MPB 3 2 5.135 viagb 100
prow MPL 3 1 8.45 viagb 100
nrow MNI 1.5 1 1.71
nrow MNB 4 2 5.025
nrow MNL 4 2 8.735

# Latch core, mirrored about x = 18.8
prow MPD1 3 2 14.025
prow MP1 1 1 17.34
prow MP2 1 1 20.26
prow MPD2 3 2 23.575
nrow MNHR 3 2 12.445
nrow MN1 4 3 16.55
nrow MN2 4 3 21.05
nrow MNHBR 3 2 25.155

# Hold keepers
prow MPH 1 1 26.89
prow MPHB 1 1 29.81
nrow MNHD 1 1 28.47
nrow MNHBD 1 1 31.39
mos MK n 0.42 8 1 22.945 $y2
mos MNHBX n 0.42 1 1 29.865 $y2

# Output stages
prow MPO 4 3 33.52
prow MPF 4 1 37.23
prow MPFB 4 1 40.15
prow MPOB 4 3 43.86
nrow MNO 4 3 35.1 viagt 100
nrow MNF 3 2 39.205
nrow MNFB 3 2 42.915
nrow MNOB 4 3 47.02

# MIM capacitors over the PMOS row
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CS w 3 l 3
centre CS 15.5 16.8
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CS2 w 3 l 3
centre CS2 36.0 15.8

# Sources to guard rings
foreach {d ks} {
    MPI 0  MPB {0 2}  MPL 0  MP1 0  MP2 1  MPH 0  MPHB 0  MPO {0 2}  MPOB {1 3}
    MNI 0  MNB {0 2}  MNL {0 2}  MNHR {0 2}  MNHBR {0 2}  MNO {0 2}  MNOB {0 2}
    MK 1  MNHBX 0
} {
    foreach k $ks {to_ring $d $k}
}

# in, in_b, in_buf, in_late_b
track $T1 0.16 1.425
gate MPI 1.425 $T1
gate MNI 1.315 $T1
drop MPI 1 $T2
drop MNI 1 $T2
track $T2 2.105 41.335
gate MPB 4.345 $T2
gate MNB 4.235 $T2
drop MPB 1 $T5
drop MNB 1 $T5
track $T5 5.025 37.625
gate MPL 8.055 $T5
gate MNL 7.945 $T5
drop MPL 1 $T7
drop MNL 1 $T7
track $T7 8.735 16.945

# vdd from the inverter rings
set yb [ring_y MPI bottom]
rect m1 [ring_x MPI left] [expr {$yb-0.13}] [ring_x MPL right] [expr {$yb+0.13}]
via1 3.28 $yb
wire2 3.28 $yb $T4
via1 3.28 $T4
track $T4 3.28 42.915

# Pull-down pair
gate MN1 14.575 $T4
gate MN2 23.025 $T4
drop MN1 0 $T7
drop MN1 2 $T7
drop MN1 1 $T3
drop MN1 3 $T3
drop MN2 3 $T5
drop MN2 1 $T5
drop MN2 2 $T8
drop MN2 0 $T8

# Diode pair
diode MPD1 0
diode MPD1 2
via1 [sx MPD1 0] [pad_y MPD1]
wire2 [sx MPD1 0] [pad_y MPD1] $T3
via1 [sx MPD1 0] $T3
drop MPD1 1 $T1
diode MPD2 2
diode MPD2 0
via1 [sx MPD2 2] [pad_y MPD2]
wire2 [sx MPD2 2] [pad_y MPD2] $T8
via1 [sx MPD2 2] $T8
drop MPD2 1 $T6
track $T3 13.235 17.735

# Cross-coupled pair
gate MP1 [sx MP1 0] $T6
drop MP1 1 $T1
gate MP2 [sx MP2 1] $T1
drop MP2 0 $T6
track $T1 14.025 41.335
track $T6 16.945 45.045
track $T8 18.8 24.365

# Hold keepers
gate MNHR 11.655 $T5
drop MNHR 1 $T9
gate MNHBR 25.945 $T2
drop MNHBR 1 $T8
gate MPH [sx MPH 0] $T6
drop MPH 1 $T3
gate MPHB [sx MPHB 0] $T1
drop MPHB 1 $T3
diode MNHD 0
drop MNHD 0 $T3
drop MNHD 1 $T9
diode MNHBD 0
drop MNHBD 0 $T3
drop MNHBD 1 $T8
track $T3 27.285 28.075
track $T3 30.205 30.995
track $T9 12.445 33.915
track $T8 25.155 45.835

# Row 2 shares the hold gate; its three nets rise between row 1 drops
gate MK 24.0 $T9
gate MNHBX 29.865
rect m1 26.9 [expr {[pad_y MK]-0.115}] 29.4 [expr {[pad_y MK]+0.115}]
drop MK 0 $T8
drop MNHBX 1 $T8

# Output stages
gate MPO [sx MPO 0] $T1
drop MPO 1 $T7
drop MPO 3 $T7
gate MPF 36.045 $T6
drop MPF 0 $T7
drop MPF 1 $T3
gate MPFB 41.335 $T1
drop MPFB 0 $T3
drop MPFB 1 $T3
gate MPOB [sx MPOB 3] $T6
drop MPOB 0 $T3
drop MPOB 2 $T3
gate MNO 33.915 $T9
drop MNO 1 $T7
drop MNO 3 $T7
gate MNF 37.625 $T5
drop MNF 0 $T7
drop MNF 2 $T7
drop MNF 1 $T4
gate MNFB 41.335 $T2
drop MNFB 0 $T3
drop MNFB 2 $T3
drop MNFB 1 $T4
gate MNOB 45.835 $T8
drop MNOB 1 $T3
drop MNOB 3 $T3
track $T7 33.125 [expr {$W-0.16}]
track $T3 40.545 [expr {$W-0.16}]

# vss for the MPF drains, from the top of the MNO ring
via1 35.495 [ring_y MNO top]
wire2 35.495 [ring_y MNO top] $T3
via1 35.495 $T3
track $T3 35.495 39.755

# Capacitor plates. The m3 pads of the top-plate vias keep 1.34 um from capm.
via2 [sx MP1 1] 15.6
rect m4 14.1 17.0 14.5 20.2
via3 14.3 20.2
via2 14.3 20.2
via2 [sx MPF 1] 14.4
rect m4 35.845 12.6 36.245 15.0
via3 36.045 12.6
via2 36.045 12.6

# Guard ring straps
rect m1 [ring_x MPI left] [expr {$ypt-0.13}] [ring_x MPL right] [expr {$ypt+0.13}]
rect m1 [ring_x MPD1 left] [expr {$ypt-0.13}] [ring_x MPOB right] [expr {$ypt+0.13}]
rect m1 [ring_x MNI left] [expr {$ynb-0.13}] [ring_x MNOB right] [expr {$ynb+0.13}]
foreach x {1.0 6.0 11.0 15.5 33.0 38.0 43.0 47.5} {
    rect m1 $x 0.5 [expr {$x+1.0}] $ynb
}

# Rails
rect m1 0 0 $W 1.0
rect m2 0 0 $W 1.0
for {set x 0.5} {$x < $W} {set x [expr {$x+1.0}]} {
    rect via1 [expr {$x-0.13}] 0.37 [expr {$x+0.13}] 0.63
}
rect m2 0 19.7 $W 20.7
for {set x 13.0} {$x < 45.6} {set x [expr {$x+1.0}]} {via1 $x $ypt}
rect m2 0 21.0 $W 21.8
foreach x {1.5 5.1 8.5} {
    rect m1 [expr {$x-0.25}] $ypt [expr {$x+0.25}] 21.8
    via1 $x 21.4
}

# Ports
pin in metal1 0 [expr {$T1-0.13}] 0.3 [expr {$T1+0.13}] 1
pin out metal1 [expr {$W-0.3}] [expr {$T7-0.13}] $W [expr {$T7+0.13}] 2
pin out_b metal1 [expr {$W-0.3}] [expr {$T3-0.13}] $W [expr {$T3+0.13}] 3
pin vdd metal2 0 21.0 $W 21.8 4
pin vddh metal2 0 19.7 $W 20.7 5
pin vss metal2 0 0 $W 1.0 6
select clear
}
