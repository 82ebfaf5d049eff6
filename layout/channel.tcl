# channel: three level shifters, transmit switch, element pad and receive leg
load channel -silent

namespace eval channel {

namespace path ::shapes

# Scratch variables declared here, so that nothing below writes a global of
# the same name left by the leaf scripts
variable x; variable y; variable ys; variable yt; variable n; variable net

# Via arrays over an area: the cut layer and both metals, the metals 0.1 larger
proc vias {cut lo hi x0 y0 x1 y1} {
    rect $lo [expr {$x0-0.1}] [expr {$y0-0.1}] [expr {$x1+0.1}] [expr {$y1+0.1}]
    rect $hi [expr {$x0-0.1}] [expr {$y0-0.1}] [expr {$x1+0.1}] [expr {$y1+0.1}]
    rect $cut $x0 $y0 $x1 $y1
}

# Leaf instance with its lower-left corner at x y
proc place {cell name x y {orient {}}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orient
    identify $name
    select clear
}

proc pin {name layer x0 y0 x1 y1 n} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $n
}

# a shifter output: metal1 from x0 to the riser at x, metal2 up to the band at
# y and along it to the leg's pin column at xPin, metal3 down to the pin at yPin
proc up_and_over {x0 ys x y xPin yPin} {
    rect m1 $x0 [expr {$ys-0.13}] [expr {$x+0.16}] [expr {$ys+0.13}]
    via1 $x $ys
    rect m2 [expr {$x-0.15}] [expr {$ys-0.16}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect m2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$xPin+0.14}] [expr {$y+0.2}]
    via2 $xPin $y
    rect m3 [expr {$xPin-0.2}] [expr {$yPin-0.4}] [expr {$xPin+0.2}] [expr {$y+0.25}]
}

# ---------------------------------------------------------------------
# Floorplan, 187.0 x 86.0
# Left column: level shifters boost (bottom), pre (flipped, vdd rails
# shared with boost) and iso, their outputs facing the transmit switch.
# Transmit switch flipped upside down at the bottom: txbus on the bottom
# edge, el on its top edge under the element pad. Receive leg right of the
# element pad, its controls on the top edge.
# The element pad sits above the switch because Magic, extracting this kit
# from GDS, joins only the first native diode it meets from the top to a
# net: D2 must be the highest device on pad.
# Channel rails: vdd and vddh along the bottom (the switch's own rails run
# on to both edges), vss along the top (the leg's top rail).
variable W 187.0
variable H 86.0
variable xL 3.0
variable yL 2.6
variable xT 56.5
variable yP 31.0
variable xR 123.5
variable yR 33.0

place level_shifter xboost $xL $yL
place level_shifter xpre $xL [expr {$yL+21.8}] v
place level_shifter xiso $xL [expr {$yL+43.6}]
place tx_switch xswitch $xT 0 v
place element_pad xpad $xT $yP
place rx_leg xleg $xR $yR

# ---------------------------------------------------------------------
# Channel rails
variable xr1 [expr {$xR+60.09}]
rect m1 0 0 $W 0.8
rect m1 0 1.0 $W 2.0
variable yVss0 [expr {$yR+47.785}]
variable yVss1 [expr {$yR+48.985}]
rect m1 0 $yVss0 $W $yVss1

# Level shifter straps on metal3 over the column's right end, clear of its
# capacitors: vdd, vddh, vss from left to right
variable xVd 44.2
variable xVh 47.2
variable xVs 50.2
rect m3 [expr {$xVd-1.0}] 0 [expr {$xVd+1.0}] [expr {$yL+65.4}]
rect m3 [expr {$xVh-1.0}] 1.0 [expr {$xVh+1.0}] [expr {$yL+65.4}]
rect m3 [expr {$xVs-1.0}] $yL [expr {$xVs+1.0}] $yVss1
foreach x [list [expr {$xVd-0.6}] $xVd [expr {$xVd+0.6}]] {
    via1 $x 0.4
    via2 $x 0.4
}
foreach x [list [expr {$xVh-0.6}] $xVh [expr {$xVh+0.6}]] {
    via1 $x 1.5
    via2 $x 1.5
}
foreach x [list [expr {$xVs-0.6}] $xVs [expr {$xVs+0.6}]] {
    via1 $x [expr {($yVss0+$yVss1)/2}]
    via2 $x [expr {($yVss0+$yVss1)/2}]
}
# strap onto each shifter rail
foreach {x y0 y1} [list \
        $xVd [expr {$yL+21.1}] [expr {$yL+22.5}] \
        $xVd [expr {$yL+64.7}] [expr {$yL+65.3}] \
        $xVh [expr {$yL+19.8}] [expr {$yL+20.6}] \
        $xVh [expr {$yL+23.0}] [expr {$yL+23.8}] \
        $xVh [expr {$yL+63.4}] [expr {$yL+64.2}] \
        $xVs [expr {$yL+0.1}] [expr {$yL+0.9}] \
        $xVs [expr {$yL+42.7}] [expr {$yL+44.5}]] {
    rect via2 [expr {$x-0.8}] $y0 [expr {$x+0.8}] $y1
}

# vss strap on to the element pad rail, over the control tracks
rect m3 [expr {$xVs-1.0}] [expr {$yP+0.0}] [expr {$xT+1.6}] [expr {$yP+1.0}]
vias via2 m2 m3 [expr {$xT+0.2}] [expr {$yP+0.2}] [expr {$xT+1.4}] [expr {$yP+0.8}]

# vddh strap to the element pad's top rail on metal4, over the vss strap
variable yEh [expr {$yP+15.5}]
vias via3 m3 m4 [expr {$xVh-0.6}] [expr {$yEh-0.3}] [expr {$xVh+0.6}] [expr {$yEh+0.3}]
rect m4 [expr {$xVh-0.8}] [expr {$yEh-0.5}] [expr {$xT+1.6}] [expr {$yEh+0.5}]
vias via3 m3 m4 [expr {$xT+0.2}] [expr {$yEh-0.3}] [expr {$xT+1.4}] [expr {$yEh+0.3}]
vias via2 m2 m3 [expr {$xT+0.2}] [expr {$yEh-0.3}] [expr {$xT+1.4}] [expr {$yEh+0.3}]

# vss: switch and pad rails to the leg's bottom rail
rect m1 [expr {$xT+64.2}] $yP $xr1 [expr {$yR+0.5}]

# vdd: the leg's rail down the right side on metal2
variable xRv 186.0
rect m1 $xr1 [expr {$yR+14.015}] [expr {$xRv+0.5}] [expr {$yR+15.215}]
rect m2 [expr {$xRv-0.5}] 0 [expr {$xRv+0.5}] [expr {$yR+15.215}]
vias via1 m1 m2 [expr {$xRv-0.35}] 0.15 [expr {$xRv+0.35}] 0.65
vias via1 m1 m2 [expr {$xRv-0.35}] [expr {$yR+14.2}] [expr {$xRv+0.35}] [expr {$yR+15.0}]

# vddh: the leg's unused vddh piece to the pad's top rail
rect m2 [expr {$xT+64.9}] [expr {$yP+15.0}] [expr {$xR+0.3}] [expr {$yP+15.4}]

# ---------------------------------------------------------------------
# Transmit switch controls: shifter outputs on metal1 to four metal2 tracks
# in the gap, then metal1 into the switch's 0.5 um pitch pins
variable xLr [expr {$xL+49.5}]
variable xTk [expr {$xLr+0.5}]
foreach {net x ys yt} [list \
        pre     $xTk               [expr {$yL+33.04}] 20.2 \
        pre_b   [expr {$xTk+0.7}]  [expr {$yL+31.04}] 19.7 \
        boost   [expr {$xTk+1.4}]  [expr {$yL+10.56}] 19.2 \
        boost_b [expr {$xTk+2.1}]  [expr {$yL+12.56}] 18.7] {
    rect m1 [expr {$xLr-0.3}] [expr {$ys-0.13}] [expr {$x+0.16}] [expr {$ys+0.13}]
    via1 $x $ys
    rect m2 [expr {$x-0.15}] [expr {min($ys,$yt)-0.16}] [expr {$x+0.15}] [expr {max($ys,$yt)+0.16}]
    via1 $x $yt
    rect m1 [expr {$x-0.16}] [expr {$yt-0.13}] [expr {$xT+0.3}] [expr {$yt+0.13}]
}

# ---------------------------------------------------------------------
# el to the pad plate: metal3, 8.5 um wide, via2 onto the plate's upper band
variable xE0 [expr {$xT+33.3}]
variable xE1 [expr {$xT+41.8}]
rect m3 $xE0 30.0 $xE1 [expr {$yP+14.6}]
vias via2 m2 m3 [expr {$xE0+0.3}] [expr {$yP+8.9}] [expr {$xE1-0.3}] [expr {$yP+14.4}]

# pad down to the bottom edge on metal4, left of txbus. It crosses the
# switch's control corner, which has no metal4; the capacitors' metal4 is
# further right.
variable xPd0 [expr {$xT+22.0}]
variable xPd1 [expr {$xT+28.0}]
vias via3 m3 m4 [expr {$xE0+0.3}] [expr {$yP+1.0}] [expr {$xE1-0.3}] [expr {$yP+6.0}]
rect m4 $xPd0 [expr {$yP+0.7}] [expr {$xE1-0.2}] [expr {$yP+6.3}]
rect m4 $xPd0 0 $xPd1 [expr {$yP+6.3}]

# ---------------------------------------------------------------------
# core: pad resistor to the leg input, a metal2 jog in the gap
rect m2 [expr {$xT+64.7}] [expr {$yP+1.28}] [expr {$xR-0.1}] [expr {$yP+6.3}]
rect m2 [expr {$xT+65.2}] [expr {$yP+1.28}] [expr {$xR-0.1}] [expr {$yR+11.3}]
rect m2 [expr {$xT+65.2}] [expr {$yR+8.3}] [expr {$xR+0.4}] [expr {$yR+11.3}]

# ---------------------------------------------------------------------
# Top edge: control inputs on metal3
# Shifter inputs up the left side
foreach {net x y} [list \
        boost 0.5 [expr {$yL+13.56}] \
        pre   1.4 [expr {$yL+43.6-13.56}] \
        iso   2.3 [expr {$yL+43.6+13.56}]] {
    rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$xL+0.3}] [expr {$y+0.13}]
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x-0.2}] [expr {$y-0.25}] [expr {$x+0.2}] $H
}

# Leg controls straight up
variable yRt [expr {$yR+49.185}]
foreach {net x} {dis 1.30 hold 6.10 vbias 21.66 rx_enable 27.70} {
    set x [expr {$xR+$x}]
    rect m3 [expr {$x-0.2}] [expr {$yRt-0.4}] [expr {$x+0.2}] $H
}

# iso_h: shifter output up the gap, along the top band on metal2 to the
# leg's iso pin
variable xIso [expr {$xR+10.92}]
variable yIso 84.0
up_and_over [expr {$xLr-0.3}] [expr {$yL+43.6+10.56}] $xTk $yIso $xIso $yRt

# iso_hb: up the gap beside iso_h and along a metal2 band just under it to the
# leg's iso_b pin
variable xIsoB [expr {$xR+51.12}]
variable yIsoB 83.3
up_and_over [expr {$xLr-0.3}] [expr {$yL+43.6+12.56}] [expr {$xTk+0.7}] $yIsoB $xIsoB $yRt

# rx: the leg's output on its own metal2 run up the right side
variable xRx 184.5
rect m2 [expr {$xr1-0.3}] [expr {$yR+3.9}] [expr {$xRx+0.25}] [expr {$yR+6.9}]
rect m2 [expr {$xRx-0.25}] [expr {$yR+3.9}] [expr {$xRx+0.25}] $H

# ---------------------------------------------------------------------
# Ports
pin txbus m3 $xE0 0 $xE1 1.0 1
pin pad m4 $xPd0 0 $xPd1 1.0 2
pin rx m2 [expr {$xRx-0.25}] [expr {$H-0.5}] [expr {$xRx+0.25}] $H 3
set n 4
foreach {net x} [list vbias [expr {$xR+21.66}] pre 1.4 boost 0.5 iso 2.3 \
        dis [expr {$xR+1.30}] hold [expr {$xR+6.10}] rx_enable [expr {$xR+27.70}]] {
    pin $net m3 [expr {$x-0.2}] [expr {$H-0.5}] [expr {$x+0.2}] $H $n
    incr n
}
pin vdd m1 0 0 1.0 0.8 11
pin vddh m1 0 1.0 1.0 2.0 12
pin vss m1 0 $yVss0 1.0 $yVss1 13
select clear
}
