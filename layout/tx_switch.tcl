# tx_switch: bootstrapped transmit switch, boost capacitor and gate drive
load tx_switch -silent
namespace import ::shapes::*

proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc stack4 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Wires: the centre line plus half width, ends extended by 0.16
proc hwire {layer y x0 x1 {hw 0.13}} {
    rect $layer [expr {min($x0,$x1)-0.16}] [expr {$y-$hw}] [expr {max($x0,$x1)+0.16}] [expr {$y+$hw}]
}
proc vwire {layer x y0 y1 {hw 0.13}} {
    rect $layer [expr {$x-$hw}] [expr {min($y0,$y1)-0.16}] [expr {$x+$hw}] [expr {max($y0,$y1)+0.16}]
}


# 5 V MOS in its guard ring. Style "both" has gate contacts at both ends of
# every finger; style "one" has them on the channel side only (NMOS top, PMOS
# bottom) and ring metal on the rail side, free for source straps.
# w is the finger width, as the generator takes it; y is the channel centre.
proc mos {name kind w l nf x y style args} {
    global tx_switch_device
    set model [expr {$kind eq "p" ? "pfet_g5v0d10v5" : "nfet_g5v0d10v5"}]
    if {$style eq "both"} {
        set side {topc 1 botc 1}
        set dy 0
    } elseif {$kind eq "p"} {
        set side {topc 0 botc 1 viagt 100}
        set dy -0.18
    } else {
        set side {topc 1 botc 0 viagb 100}
        set dy 0.155
    }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 1 {*}$side {*}$args
    centre $name $x [expr {$y + $dy}]
    set tx_switch_device($name) [list $kind $w $l $nf $x $y $style]
}

# Device geometry, from the generator's drawing rules
proc geo {d} {global tx_switch_device; return $tx_switch_device($d)}
proc dx {d} {lindex [geo $d] 4}
proc dy {d} {lindex [geo $d] 5}
proc pitch {d} {lassign [geo $d] kind w l; expr {$l + 0.29}}
# centre of source/drain strip k, and of finger f
proc sx {d k} {
    lassign [geo $d] kind w l nf x y
    expr {$x + ($k - $nf/2.0)*($l + 0.29)}
}
proc fx {d f} {expr {[sx $d $f] + [pitch $d]/2.0}}
proc strip_lo {d} {lassign [geo $d] kind w l nf x y; expr {$y - $w/2.0}}
proc strip_hi {d} {lassign [geo $d] kind w l nf x y; expr {$y + $w/2.0}}
# centre line of a gate contact row
proc pad_y {d {side {}}} {
    lassign [geo $d] kind w l nf x y style
    if {$side eq {}} {set side [expr {$kind eq "p" ? "bottom" : "top"}]}
    set o [expr {$w/2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    expr {$side eq "top" ? $y + $o : $y - $o}
}
# centre line of the guard ring's metal1 (or of its local interconnect)
proc ring_y {d side} {
    lassign [geo $d] kind w l nf x y style
    if {$kind eq "p"} {
        set o [expr {$w/2.0 + ($style eq "one" && $side eq "top" ? 0.655 : 1.01)}]
    } else {
        set o [expr {$w/2.0 + ($style eq "one" && $side eq "bottom" ? 0.655 : 0.965)}]
    }
    expr {$side eq "top" ? $y + $o : $y - $o}
}
proc ring_x {d side} {
    lassign [geo $d] kind w l nf x y
    set o [expr {$nf*($l + 0.29)/2.0 + 0.67}]
    expr {$side eq "right" ? $x + $o : $x - $o}
}
# bounding box: guard ring implant for NMOS, n-well for PMOS
proc bb {d side} {
    lassign [geo $d] kind w l nf x y style
    set hx [expr {$nf*($l + 0.29)/2.0 + ($kind eq "p" ? 1.145 : 1.0)}]
    if {$style eq "both"} {
        set hy [expr {$w/2.0 + ($kind eq "p" ? 1.485 : 1.295)}]
        set yc $y
    } else {
        set hy [expr {$w/2.0 + ($kind eq "p" ? 1.31 : 1.14)}]
        set yc [expr {$y + ($kind eq "p" ? -0.18 : 0.155)}]
    }
    switch $side {
        left {expr {$x - $hx}}
        right {expr {$x + $hx}}
        bottom {expr {$yc - $hy}}
        top {expr {$yc + $hy}}
    }
}
# channel centre of a one-sided device with its box bottom or top at e
proc nbot {w e} {expr {$e + $w/2.0 + 1.14 - 0.155}}
proc ptop {w e} {expr {$e - $w/2.0 - 1.31 + 0.18}}
proc pbot {w e} {expr {$e + $w/2.0 + 1.31 + 0.18}}

# Gate bar over a contact row, stretched to x0 and x1 if given
proc gatebar {d {side {}} {x0 {}} {x1 {}}} {
    lassign [geo $d] kind w l nf x y
    set half [expr {max(0.23, $l/2.0 - 0.02)}]
    set g0 [expr {[fx $d 0] - $half}]
    set g1 [expr {[fx $d [expr {$nf-1}]] + $half}]
    if {$x0 ne {}} {set g0 [expr {min($g0, $x0)}]}
    if {$x1 ne {}} {set g1 [expr {max($g1, $x1)}]}
    set py [pad_y $d $side]
    rect m1 $g0 [expr {$py-0.115}] $g1 [expr {$py+0.115}]
}

# Strip k onto metal2 over its length (via1 column), and up to metal3
# between y0 and y1 (via2 column)
proc strip2 {d k} {
    set x [sx $d $k]
    set lo [strip_lo $d]
    set hi [strip_hi $d]
    rect m1 [expr {$x-0.13}] $lo [expr {$x+0.13}] $hi
    rect via1 [expr {$x-0.13}] [expr {$lo+0.03}] [expr {$x+0.13}] [expr {$hi-0.03}]
    rect m2 [expr {$x-0.15}] [expr {$lo-0.05}] [expr {$x+0.15}] [expr {$hi+0.05}]
}
proc strip3 {d k y0 y1} {
    set x [sx $d $k]
    rect via2 [expr {$x-0.14}] $y0 [expr {$x+0.14}] $y1
}

# Source strip strapped to the ring on the rail side
proc to_ring {d k} {
    set x [sx $d $k]
    lassign [geo $d] kind
    if {$kind eq "p"} {
        rect m1 [expr {$x-0.115}] [strip_hi $d] [expr {$x+0.115}] [ring_y $d top]
    } else {
        rect m1 [expr {$x-0.115}] [ring_y $d bottom] [expr {$x+0.115}] [strip_lo $d]
    }
}

# Strip k on metal2 up or down to y ty, via1 there unless land is 0
proc rise {d k ty {land 1}} {
    strip2 $d $k
    set x [sx $d $k]
    vwire m2 $x [dy $d] $ty 0.15
    if {$land} {via1 $x $ty}
}

# Gate row joined at xv, then on metal2 to y ty
proc gate_to {d xv ty} {
    gatebar $d {} $xv $xv
    set py [pad_y $d]
    via1 $xv $py
    vwire m2 $xv $py $ty
    via1 $xv $ty
}
# gate via just outside the strips of a one-finger device
proc xg {d} {expr {[dx $d] - 0.9}}

# Diode: strip k joined to the gate row
proc diode {d k} {
    set x [sx $d $k]
    lassign [geo $d] kind
    set py [pad_y $d]
    if {$kind eq "p"} {
        rect m1 [expr {$x-0.115}] [expr {$py-0.115}] [expr {$x+0.115}] [strip_lo $d]
    } else {
        rect m1 [expr {$x-0.115}] [strip_hi $d] [expr {$x+0.115}] [expr {$py+0.115}]
    }
    gatebar $d {} $x $x
}

# Ring of a one-sided device to the vss rail
proc to_vss {d {hw 0.4}} {
    rect m1 [expr {[dx $d]-$hw}] 0.5 [expr {[dx $d]+$hw}] [ring_y $d bottom]
}

# ---------------------------------------------------------------------
# Floorplan, 106.45 x 31.0
# Rails across the cell: vss 0-1.0, vddh 29.0-30.0, vdd 30.2-31.0.
# Left region: control NMOS row on vss, metal1 channel tracks above it, the
# vddh well and the gate clamp under the vddh rail. A metal2 corridor at
# x 30-32.6 joins the channel to the MS column; the NMOS row runs on under it.
# MS column: MS with txbus up and el down on metal3, MBT and MBT3 beside it,
# the top well over MBT, MBOT and MG7B under the bottom plate metal3.
# The two MIM units on the right, bottom plates abutted.
set H 31.0
set yVss 1.0
set yVh0 29.0
set yVh1 30.0
set yVd0 30.2
set Yc 15.0
set xMSL 32.6

# Main switch, bottom plate devices
mos MS n 10 0.5 10 [expr {$xMSL + 4.95}] $Yc both viagb 100
mos MBT n 10 0.5 4 [expr {[bb MS right] + 2.575}] $Yc both viagb 100
mos MBT3 n 5 0.5 2 [expr {[bb MBT right] + 1.785}] $Yc both viagb 100
mos MBOT n 4 0.5 1 [expr {[dx MBT] - 0.6}] [nbot 4 1.4] one
mos MG7B n 0.42 0.5 1 [expr {[bb MBT3 right] - 1.47}] [nbot 0.42 7.5] one

# Top switch and charge path in one n-well on top, over MBT
set ybTop [expr {[bb MS top] + 0.35}]
set xg [expr {[bb MS right] + 1.54}]
mos MTG p 4 0.5 1 $xg [pbot 4 $ybTop] one
mos MPG p 1 0.5 1 [expr {$xg + 3.08}] [pbot 1 $ybTop] one
mos MCHG p 4 0.5 1 [expr {$xg + 6.16}] [pbot 4 $ybTop] one

# Boost capacitor; CB1's own bottom plate contact sits between the units
set xCB1 [expr {[sx MBT3 2] + 1.7 + 13.63}]
set yCB 14.6
foreach {c xc} [list CB1 $xCB1 CB2 [expr {$xCB1 + 27.26}]] {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $c w 25.4 l 25.4
    centre $c $xc $yCB
}
set xCB2 [expr {$xCB1 + 27.26}]
set W [expr {$xCB2 + 13.63}]

# Left region: MOFF in the corner, control NMOS beside it.
# MOFF (W 20, L 1) does not fit beside the corridor; its drains reach gate
# over the top channel track, about 29 um of metal1.
set ybL 1.4
mos MOFF n 5 1 4 [expr {0.6 + 3.58}] [nbot 5 $ybL] one viagt 100
set x [bb MOFF right]
foreach {d w l} {MPRE 5 0.5 MPGR 0.42 4 MBH 1 0.5 MOFH 1 0.5 MOFL 4 0.5 MG7N 2 0.5 MBL 1 0.5} {
    set hx [expr {($l + 0.29)/2.0 + 1.0}]
    mos $d n $w $l 1 [expr {$x + $hx}] [nbot $w $ybL] one
    set x [expr {$x + 2*$hx}]
}

# g7 pull-up and boost starter in one n-well on vddh
set ytU 28.6
mos MG7P p 0.42 0.5 1 4.0 [ptop 0.42 $ytU] one
mos MG7C p 0.42 4 1 3.89 [ptop 0.42 [bb MG7P bottom]] one

# Gate clamp in two rows, each diode in its own n-well, 2.0 apart
set cx {11.47 17.05 22.63 28.21}
set ylo [expr {$ytU - 3.04 - 2.0}]
foreach d {MCL1 MCL2 MCL3 MCL4} c {3 2 1 0} {
    mos $d p 0.42 1 1 [lindex $cx $c] [ptop 0.42 $ytU] one
}
foreach d {MCL5 MCL6 MCL7} c {0 1 2} {
    mos $d p 0.42 1 1 [lindex $cx $c] [ptop 0.42 $ylo] one
}
mos MCL8 n 0.42 1 1 [expr {30.0 - 1.645}] [nbot 0.42 [expr {$ylo - 2.9}]] one

# ---------------------------------------------------------------------
# Rails
rect m1 0 0 $W $yVss
rect m1 0 $yVh0 $W $yVh1
rect m1 0 $yVd0 $W $H
set yVhC [expr {($yVh0 + $yVh1)/2.0}]
set yVdC [expr {($yVd0 + $H)/2.0}]

# ---------------------------------------------------------------------
# Main switch: every strip on metal2, then metal3 plates by half.
# Upper halves carry txbus, lower halves el (MS) or bot (MBT, MBT3).
foreach k {0 1 2 3 4 5 6 7 8 9 10} {strip2 MS $k}
foreach k {0 1 2 3 4} {strip2 MBT $k}
foreach k {0 1 2} {strip2 MBT3 $k}

# txbus: straight up from MS to the top edge, 8.5 wide
foreach k {0 2 4 6 8 10} {strip3 MS $k [expr {$Yc+0.6}] [strip_hi MS]}
foreach k {1 3} {strip3 MBT $k [expr {$Yc+0.6}] [strip_hi MBT]}
strip3 MBT3 1 [expr {$Yc+0.6}] [strip_hi MBT3]
set xTx0 [expr {[sx MS 0]-0.3}]
set xTx1 [expr {[sx MS 10]+0.3}]
rect m3 $xTx0 [expr {$Yc+0.25}] [expr {[sx MBT3 2]+0.3}] [expr {[strip_hi MS]+0.1}]
rect m3 $xTx0 [expr {$Yc+0.25}] $xTx1 $H

# el: straight down from MS to the bottom edge
foreach k {1 3 5 7 9} {strip3 MS $k [strip_lo MS] [expr {$Yc-0.6}]}
rect m3 $xTx0 0 $xTx1 [expr {$Yc-0.25}]

# bot: MBT and MBT3 lower halves, MBOT and MG7B, into the capacitor plates
foreach k {0 2 4} {strip3 MBT $k [strip_lo MBT] [expr {$Yc-0.6}]}
foreach k {0 2} {strip3 MBT3 $k [strip_lo MBT3] [expr {$Yc-0.6}]}
rect m3 [expr {[sx MBT 0]-0.3}] [expr {[strip_lo MBT]-0.1}] [expr {$xCB1-13.0}] [expr {$Yc-0.25}]
rect m3 [expr {[xg MBOT] + 0.3}] 2.0 [expr {$xCB1-13.0}] [expr {$Yc-0.25}]
to_ring MBOT 0
rise MBOT 1 [dy MBOT] 0
strip3 MBOT 1 [strip_lo MBOT] [strip_hi MBOT]
rise MG7B 1 [dy MG7B] 0
via2 [sx MG7B 1] [dy MG7B]

# gate: MS and MBT share both contact rows; the bottom row reaches MG7B
gatebar MS top {} [fx MBT 3]
gatebar MS bottom {} [dx MG7B]
rect m1 [expr {[dx MG7B]-0.23}] [pad_y MG7B] [expr {[dx MG7B]+0.23}] [pad_y MS bottom]

# Substrate ties: MS and MBT rings to vss under MS, MBT3 down its right side
rect m1 [expr {[ring_x MS right]-0.6}] [expr {[ring_y MS bottom]-0.115}] \
    [expr {[ring_x MBT left]+0.6}] [expr {[ring_y MS bottom]+0.115}]
foreach xt [list [sx MS 0] [sx MS 5] [sx MS 10]] {
    rect m1 [expr {$xt-0.5}] 0.5 [expr {$xt+0.5}] [ring_y MS bottom]
}
set xt [expr {[bb MBT3 right]-0.25}]
via1 $xt [ring_y MBT3 bottom]
rect m1 [sx MBT3 2] [expr {[ring_y MBT3 bottom]-0.115}] $xt [expr {[ring_y MBT3 bottom]+0.115}]
vwire m2 $xt 0.5 [ring_y MBT3 bottom]
via1 $xt 0.5
to_vss MBOT
set xt [expr {[bb MG7B right] - 0.55}]
rect m1 [expr {$xt-0.2}] 0.5 [expr {$xt+0.2}] [ring_y MG7B bottom]

# ---------------------------------------------------------------------
# Top plates joined above CB1's bottom plate contact
set yTop [expr {$yCB + 13.3}]
rect m4 [expr {$xCB1+8.0}] [expr {$yCB+12.0}] [expr {$xCB1+10.0}] [expr {$yTop+0.8}]
rect m4 [expr {$xCB2-12.0}] [expr {$yCB+12.0}] [expr {$xCB2-10.0}] [expr {$yTop+0.8}]
rect m4 [expr {$xCB1+8.0}] $yTop [expr {$xCB2-10.0}] [expr {$yTop+0.8}]

# top: sources and rings of MTG, MPG, MCHG on one bar, strap to CB1 on metal4
set yRt [ring_y MCHG top]
to_ring MTG 1
to_ring MPG 0
to_ring MCHG 0
hwire m1 $yRt [dx MTG] [dx MCHG] 0.115
rect m1 [expr {[dx MPG]-0.3}] [ring_y MPG top] [expr {[dx MPG]+0.3}] $yRt
set xTop [bb MTG right]
stack4 $xTop $yRt
rect m4 [expr {$xTop-0.25}] [expr {$yCB+11.6}] [expr {$xCB1-12.0}] [expr {$yCB+12.4}]
rect m4 [expr {$xTop-0.25}] [expr {$yCB+11.6}] [expr {$xTop+0.25}] $yRt

# MCHG source up to the vddh rail
rise MCHG 1 $yVhC

# MTG drain down onto the MS/MBT top gate row
rise MTG 0 [expr {[pad_y MS top] + 0.35}]
rect m1 [expr {[sx MTG 0]-0.16}] [pad_y MS top] [expr {[sx MTG 0]+0.16}] [expr {[pad_y MS top] + 0.48}]

# ---------------------------------------------------------------------
# Channel tracks (metal1), bottom up, and corridor risers (metal2)
set ty 10.3
foreach t {vdd pre pre_b boost boost_b vddh pg gate_off g7 bot_hold gate} {
    set T($t) $ty
    set ty [expr {$ty + 0.5}]
}
array set C {gate 30.3 gate_off 30.8 g7 31.3 pg 31.8 bot_hold 32.3}

# Control inputs from the left edge
foreach {t d} {pre MPRE pre_b MPGR boost MOFL boost_b MG7N} {
    rect m1 0 [expr {$T($t)-0.13}] [expr {[xg $d] + 0.16}] [expr {$T($t)+0.13}]
}

# vdd down the left edge, vddh down beside the clamp
via1 0.3 $yVdC
vwire m2 0.3 $T(vdd) $yVdC
via1 0.3 $T(vdd)
hwire m1 $T(vdd) 0.3 [sx MPRE 0]
set xVh 10.4
via1 $xVh $yVhC
vwire m2 $xVh $T(vddh) $yVhC
via1 $xVh $T(vddh)
hwire m1 $T(vddh) $xVh [sx MG7N 0]

# Long tracks to the corridor
hwire m1 $T(pg) [sx MPRE 1] $C(pg)
hwire m1 $T(gate_off) [expr {[sx MOFF 0] - 0.5}] $C(gate_off)
hwire m1 $T(g7) 6.6 $C(g7)
hwire m1 $T(bot_hold) [sx MBH 1] $C(bot_hold)
hwire m1 $T(gate) [sx MOFF 1] $C(gate)
foreach t {pg gate_off g7 bot_hold gate} {via1 $C($t) $T($t)}

# Control NMOS: gate vias left of the strips, drains up to their tracks
gate_to MPRE [xg MPRE] $T(pre)
rise MPRE 0 $T(vdd)
rise MPRE 1 $T(pg)
gate_to MPGR [xg MPGR] $T(pre_b)
rise MPGR 0 $T(vddh)
rise MPGR 1 $T(pg)
gate_to MBH [xg MBH] $T(boost)
rise MBH 0 $T(vddh)
rise MBH 1 $T(bot_hold)
gate_to MOFH [xg MOFH] $T(boost_b)
rise MOFH 0 $T(vddh)
rise MOFH 1 $T(gate_off)
gate_to MOFL [xg MOFL] $T(boost)
to_ring MOFL 0
rise MOFL 1 $T(gate_off)
gate_to MG7N [xg MG7N] $T(boost_b)
rise MG7N 0 $T(vddh)
rise MG7N 1 $T(g7)
gate_to MBL [xg MBL] $T(gate_off)
to_ring MBL 0
rise MBL 1 $T(bot_hold)

# MOFF: drains up to the gate track
gate_to MOFF [expr {[sx MOFF 0] - 0.5}] $T(gate_off)
foreach k {0 2 4} {to_ring MOFF $k}
rise MOFF 1 $T(gate)
rise MOFF 3 $T(gate)

foreach d {MPRE MPGR MBH MOFH MOFL MG7N MBL MOFF} {to_vss $d}

# vddh well: MG7P source and both rings to the vddh rail
to_ring MG7P 0
rect m1 [expr {[dx MG7P]-0.4}] [ring_y MG7P top] [expr {[dx MG7P]+0.4}] $yVhC
rect m1 1.17 [ring_y MG7C top] 1.43 $yVhC
rect m1 1.17 [expr {[ring_y MG7C top]-0.115}] [sx MG7C 0] [expr {[ring_y MG7C top]+0.115}]
gate_to MG7P 3.6 $T(boost)
gate_to MG7C 4.5 $T(boost_b)
# g7: MG7P drain and MG7C source, down beside MG7C
strip2 MG7P 1
strip2 MG7C 1
set yJ 24.8
vwire m2 [sx MG7P 1] $yJ [dy MG7P]
vwire m2 [sx MG7C 1] $yJ [dy MG7C]
hwire m2 $yJ [sx MG7P 1] 6.6
vwire m2 6.6 $T(g7) $yJ
via1 6.6 $T(g7)
# MG7C drain into the MOFF ring
rise MG7C 0 [ring_y MOFF top]

# ---------------------------------------------------------------------
# Corridor, upwards: gate to the MS top row and the MCL1 well
gatebar MS top $C(gate) {}
via1 $C(gate) [pad_y MS top]
vwire m2 $C(gate) $T(gate) [ring_y MCL1 top]
via1 $C(gate) [ring_y MCL1 top]
hwire m1 [ring_y MCL1 top] [sx MCL1 1] $C(gate)

# pg and g7 on metal1 just under the top well
set yPg [expr {[bb MS top] + 0.05}]
set yG7 [expr {$yPg + 0.505}]
vwire m2 $C(pg) $T(pg) $yPg
via1 $C(pg) $yPg
hwire m1 $yPg $C(pg) [dx MCHG]
rect m1 [expr {[dx MCHG]-0.13}] $yPg [expr {[dx MCHG]+0.13}] [pad_y MCHG]
rise MPG 1 $yPg
vwire m2 $C(g7) 7.3 $yG7
via1 $C(g7) $yG7
hwire m1 $yG7 $C(g7) $xTop
rect m1 [expr {$xTop-0.13}] $yG7 [expr {$xTop+0.13}] [pad_y MTG]
gatebar MTG {} {} [fx MPG 0]

# Corridor, downwards: gate_off, g7, bot_hold under MS on metal2
set yGo [pad_y MBOT]
vwire m2 $C(gate_off) $yGo $T(gate_off)
hwire m2 $yGo $C(gate_off) [xg MBOT]
gate_to MBOT [xg MBOT] $yGo
hwire m2 7.3 $C(g7) [sx MG7B 0]
rise MG7B 0 7.3 0
vwire m2 $C(bot_hold) 7.8 $T(bot_hold)
set xBh [expr {[bb MBT right] + 0.35}]
hwire m2 7.8 $C(bot_hold) $xBh
vwire m2 $xBh 7.8 [pad_y MBT3 bottom]
via1 $xBh [pad_y MBT3 bottom]
gatebar MBT3 bottom $xBh {}

# ---------------------------------------------------------------------
# Gate clamp chain: gate, MCL1 ... MCL7, MCL8, txbus
# Upper row runs right to left, drains on the left strip
foreach {d n} {MCL1 MCL2 MCL2 MCL3 MCL3 MCL4} {
    to_ring $d 1
    diode $d 0
    set xgap [expr {[bb $d left] - 1.0}]
    gatebar $d {} $xgap {}
    rect m1 [expr {$xgap-0.13}] [expr {[pad_y $d]-0.115}] [expr {$xgap+0.13}] [expr {[ring_y $n top]+0.115}]
    hwire m1 [ring_y $n top] $xgap [expr {[ring_x $n right] - 0.3}] 0.115
}
to_ring MCL4 1
diode MCL4 0
rect m1 [expr {[dx MCL4]-0.13}] [expr {[ring_y MCL5 top]-0.115}] [expr {[dx MCL4]+0.13}] [pad_y MCL4]
# Lower row runs left to right, drains on the right strip
foreach {d n} {MCL5 MCL6 MCL6 MCL7} {
    to_ring $d 0
    diode $d 1
    set xgap [expr {[bb $d right] + 1.0}]
    gatebar $d {} {} $xgap
    rect m1 [expr {$xgap-0.13}] [expr {[pad_y $d]-0.115}] [expr {$xgap+0.13}] [expr {[ring_y $n top]+0.115}]
    hwire m1 [ring_y $n top] [expr {[ring_x $n left] + 0.3}] $xgap 0.115
}
to_ring MCL7 0
diode MCL7 1
set xgap [expr {([bb MCL7 right] + [bb MCL8 left])/2.0}]
gatebar MCL7 {} {} $xgap
diode MCL8 0
gatebar MCL8 {} $xgap {}
rect m1 [expr {$xgap-0.13}] [expr {[pad_y MCL7]-0.115}] [expr {$xgap+0.13}] [expr {[pad_y MCL8]+0.115}]
# MCL8 source to the txbus riser on metal3, ring to the vss rail
strip2 MCL8 1
via2 [sx MCL8 1] [dy MCL8]
rect m3 [sx MCL8 1] [expr {[dy MCL8]-0.3}] [expr {$xTx0+0.6}] [expr {[dy MCL8]+0.3}]
set xt [expr {[sx MBL 0] + 0.15}]
via1 $xt [ring_y MCL8 bottom]
vwire m2 $xt 0.5 [ring_y MCL8 bottom]
via1 $xt 0.5

# ---------------------------------------------------------------------
# Ports: txbus top edge, el bottom edge, controls and rails on the left edge
pin txbus m3 $xTx0 [expr {$H-1.0}] $xTx1 $H 1
pin el m3 $xTx0 0 $xTx1 $yVss 2
set n 3
foreach t {pre pre_b boost boost_b} {
    pin $t m1 0 [expr {$T($t)-0.13}] 0.5 [expr {$T($t)+0.13}] $n
    incr n
}
pin vdd m1 0 $yVd0 1.0 $H 7
pin vddh m1 0 $yVh0 1.0 $yVh1 8
pin vss m1 0 0 1.0 $yVss 9
