# element_pad: clamp diodes on the element pad and the series resistor to core
load element_pad -silent

namespace eval element_pad {

namespace path ::shapes

# Scratch variables declared here, so that the loops below leave any global
# of the same name alone
variable dx; variable dy; variable x; variable x0; variable x1

# Kit cell with its centre at x y
proc place {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    centre $name $x $y
}

# Floorplan
# vss rail 0-1 (m1, m2) at the bottom as in level_shifter, vddh rail 15-16
# (m2) at the top. D1 bottom left, the resistor row bottom right with core
# under it, D2 across the top under the vddh rail. The pad plate (m2) covers
# D1, the upper resistor heads and D2.
variable W 65.0
variable xd1 9.3
variable yd1 4.99
variable xr 38.0
variable yr 7.4
variable xd2 32.5
variable yd2 13.5

# Clamp diodes. D1: four 15 x 1 um stripes, 60 um2 and 128 um of edge.
# D2 is one 63.05 x 0.95 um stripe (59.9 um2, 128 um). Magic, reading GDS
# with this kit's tech file, joins at most one nvt diode region to a net, the
# first it meets from the top, so D2 is a single stripe above every other
# device on pad.
place D1 $xd1 $yd1 diode_pd2nw_05v5 w 15 l 1 nx 1 ny 4 doverlap 1 viagt 100 viagb 100
place D2 $xd2 $yd2 diode_pw2nd_05v5_nvt w 63.05 l 0.95 nx 1 ny 1 viagt 100 viagb 100

# Series resistor, six units of 5.73 x 2.95 um
place R $xr $yr res_high_po_5p73 l 2.95 nx 6 viagt 100 viagb 100

# Pad plate
rect m2 0 1.28 [expr {$xd1+7.45}] 14.72
rect m2 [expr {$xd1+7.45}] 8.6 64.2 14.72
foreach dy {2.775 0.925 -0.925 -2.775} {
    rect via1 [expr {$xd1-7.4}] [expr {$yd1+$dy-0.3}] [expr {$xd1+7.4}] [expr {$yd1+$dy+0.3}]
}
rect via1 [expr {$xd2-31.3}] [expr {$yd2-0.2}] [expr {$xd2+31.3}] [expr {$yd2+0.2}]

# Core plate under the resistor row
rect m2 19.3 1.28 $W 6.3

# Resistor heads: upper heads to pad, lower heads to core
foreach dx {-15.525 -9.315 -3.105 3.105 9.315 15.525} {
    set x0 [expr {$xr+$dx-2.7}]
    set x1 [expr {$xr+$dx+2.7}]
    rect via1 $x0 [expr {$yr+1.52}] $x1 [expr {$yr+3.42}]
    rect via1 $x0 [expr {$yr-3.42}] $x1 [expr {$yr-1.52}]
}

# D1 cathode rows joined at both ends; the right end goes up to vddh on
# metal3 over D2
foreach x [list [expr {$xd1-7.925}] [expr {$xd1+7.925}]] {
    rect m1 [expr {$x-0.115}] [expr {$yd1-3.815}] [expr {$x+0.115}] [expr {$yd1+3.815}]
}
set x0 [expr {$xd1+7.81}]
rect m1 $x0 1.3 18.5 8.3
rect m2 $x0 1.3 18.5 8.3
rect via1 [expr {$x0+0.09}] 1.45 18.4 8.1
rect via2 [expr {$x0+0.09}] 1.5 18.4 8.05
rect m3 [expr {$x0-0.1}] 1.3 18.7 15.75
foreach x {17.5 18.2} {via2 $x 15.5}

# Substrate taps to vss: a metal1 band under D2 tied to both cell sides,
# to the resistor ring and to the D1 guard ring
rect m1 0.2 11.4 64.8 [expr {$yd2-0.875}]
foreach x {0.2 64.2} {
    rect m1 $x 0.5 [expr {$x+0.6}] [expr {$yd2+1.1}]
}
foreach dx {-7.0 -3.5 0 3.5 7.0} {
    set x [expr {$xd1+$dx}]
    rect m1 [expr {$x-0.5}] [expr {$yd1+4.39}] [expr {$x+0.5}] 11.4
}
foreach dx {-18.955 18.955} {
    set x [expr {$xr+$dx}]
    rect m1 [expr {$x-0.25}] [expr {$yr-4.12}] [expr {$x+0.25}] [expr {$yr+4.12}]
}
foreach dx {-18.6 -12.42 -6.21 0 6.21 12.42 18.6} {
    set x [expr {$xr+$dx}]
    rect m1 [expr {$x-0.25}] 0.5 [expr {$x+0.25}] [expr {$yr-4.12}]
}

# Rails
rect m1 0 0 $W 1.0
rect m2 0 0 $W 1.0
for {set x 0.5} {$x < $W} {set x [expr {$x+1.0}]} {
    rect via1 [expr {$x-0.13}] 0.37 [expr {$x+0.13}] 0.63
}
rect m2 0 15.0 $W 16.0

# Ports
pin pad metal2 0 5.0 0.5 10.0 1
pin core metal2 [expr {$W-0.5}] 1.28 $W 6.3 2
pin vddh metal2 0 15.0 $W 16.0 3
pin vss metal2 0 0 $W 1.0 4
select clear
}
