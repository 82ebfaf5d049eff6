load rx_leg -silent
# Receive leg of one element: isolation switch, hold pair, T-switch and their control

namespace eval rx_leg {
    variable D          ;# placed devices, D(name,key)
    variable T          ;# channel track points, T(net) = x list
    variable track      ;# channel track index per net
    variable Y          ;# rail and channel heights
}

# drawing helpers

proc rx_leg::um {v} {
    format %.3fum [expr {round($v * 200.0) / 200.0}]
}

proc rx_leg::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Kit MOS with its guard ring; x y is the ring's lower-left centre-line corner.
# W is the schematic's total width, split evenly over nf fingers.
proc rx_leg::device {name type W l nf x y args} {
    variable D
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name \
        w [expr {$W / double($nf)}] l $l nf $nf guard 1 {*}$args
    box 0um 0um 1um 1um
    set upm [lindex [box values] 2]
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x0 y0 x1 y1
    set hw [expr {($x1 - $x0) / (2.0 * $upm)}]
    set hh [expr {($y1 - $y0) / (2.0 * $upm)}]
    set hv [string match *g5v0* $type]
    set D($name,xl) $x
    set D($name,xr) [expr {$x + 2 * $hw}]
    set D($name,yb) $y
    set D($name,yt) [expr {$y + 2 * $hh}]
    set D($name,cx) [expr {$x + $hw}]
    set D($name,nf) $nf
    # ring centre-line to the outer strip, and to the diffusion end without a gate contact
    set edge [expr {$hv ? 0.67 : 0.57}]
    set end [expr {$hv ? 0.655 : 0.475}]
    set D($name,pitch) [expr {2.0 * ($hw - $edge) / $nf}]
    set w [expr {$W / double($nf)}]
    if {[dict exists $args botc] && ![dict get $args botc]} {
        set D($name,dbot) [expr {$y + $end}]
    } elseif {[dict exists $args topc] && ![dict get $args topc]} {
        set D($name,dbot) [expr {$y + 2 * $hh - $end - $w}]
    } else {
        set D($name,dbot) [expr {$y + $hh - $w / 2.0}]
    }
    set D($name,dtop) [expr {$D($name,dbot) + $w}]
}

proc rx_leg::shift {name dx dy} {
    variable D
    select cell $name
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    select clear
    foreach k {xl xr cx} {set D($name,$k) [expr {$D($name,$k) + $dx}]}
    foreach k {yb yt dbot dtop} {set D($name,$k) [expr {$D($name,$k) + $dy}]}
}

# x of source/drain strip j (0 .. nf) and of gate i (0 .. nf-1)
proc rx_leg::sx {name j} {
    variable D
    expr {$D($name,cx) + ($j - $D($name,nf) / 2.0) * $D($name,pitch)}
}
proc rx_leg::gx {name i} {
    variable D
    expr {$D($name,cx) + ($i - ($D($name,nf) - 1) / 2.0) * $D($name,pitch)}
}

# via1 array on every other strip, inside the band y0..y1
proc rx_leg::strips {name parity y0 y1} {
    variable D
    set y0 [expr {max($y0, $D($name,dbot) + 0.1)}]
    set y1 [expr {min($y1, $D($name,dtop) - 0.1)}]
    for {set j $parity} {$j <= $D($name,nf)} {incr j 2} {
        set x [sx $name $j]
        rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.05}] [expr {$x + 0.13}] [expr {$y1 + 0.05}]
        rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    }
}

# Gate contacts joined by metal1 bars over and under the fingers, and a link
# over the guard ring on the given side (l or r); top only for one-ended gates.
proc rx_leg::gates {name side} {
    variable D
    set x0 [expr {[gx $name 0] - 0.25}]
    set x1 [expr {[gx $name [expr {$D($name,nf) - 1}]] + 0.25}]
    set top [expr {$D($name,dtop) + 0.16}]
    set bot [expr {$D($name,dbot) - 0.16}]
    if {$side eq ""} {
        rect metal1 $x0 $top $x1 [expr {$top + 0.28}]
        return
    }
    if {$side eq "l"} {set x0 [expr {$D($name,xl) - 0.1}]} else {set x1 [expr {$D($name,xr) + 0.1}]}
    set xk [expr {$side eq "l" ? $D($name,xl) : $D($name,xr)}]
    rect metal1 $x0 $top $x1 [expr {$top + 0.28}]
    rect metal1 $x0 [expr {$bot - 0.28}] $x1 $bot
    rect metal1 [expr {$xk - 0.1}] [expr {$bot - 0.28}] [expr {$xk + 0.1}] [expr {$top + 0.28}]
}

# via1 and via2 stacked at x y on existing metal1, with metal3 running to ye
proc rx_leg::stack {x y {ye ""}} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$ye ne ""} {rect metal3 [expr {$x - 0.2}] [expr {min($y, $ye) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ye) + 0.2}]}
}

# port label on a painted box
proc rx_leg::pin {name layer x0 y0 x1 y1 index} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# control channel: track centre of a net, metal1 lines, via1 onto a track
proc rx_leg::ty {net} {
    variable track
    variable Y
    expr {$Y(ch0) + 0.3 + 0.6 * $track($net)}
}

proc rx_leg::vline {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

proc rx_leg::tap {net x} {
    variable T
    set y [ty $net]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend T($net) $x
}

proc rx_leg::signal {net} {
    expr {$net ni {vdd vss -} && ![string match ~* $net]}
}

# Control column, P on the vdd rail and N hanging from the top vss rail, nf 1.
proc rx_leg::place_p {cx spec} {
    variable D
    variable Y
    if {$spec eq "-"} return
    lassign $spec name W l nf
    device $name pfet_01v8 $W $l $nf $cx [expr {$Y(vdd1) - 0.1}] topc 1 botc 0 viagb 100
    shift $name [expr {$cx - $D($name,cx)}] 0
}

proc rx_leg::place_n {cx spec y} {
    variable D
    if {$spec eq "-"} return
    lassign $spec name W l nf
    device $name nfet_01v8 $W $l $nf $cx $y topc 0 botc 1 viagt 100
    shift $name [expr {$cx - $D($name,cx)}] 0
}

# Column wiring. gate, left and right are {P-side N-side} nets: vdd and vss take the
# source to its rail, a ~ prefix is joined beside the device, - is no device.
# Each side runs a metal1 line into the channel; one net on both sides runs through.
proc rx_leg::wire_column {cx p n gate left right} {
    variable D
    variable Y
    variable track
    set pn [lindex $p 0]
    set nn [lindex $n 0]
    foreach kind {l g r} nets [list $left $gate $right] {
        lassign $nets pnet nnet
        set x [expr {$cx + ($kind eq "l" ? -0.84 : $kind eq "r" ? 0.84 : 0)}]
        set j [expr {$kind eq "l" ? 0 : 1}]
        if {$pnet ne "-"} {
            if {$kind eq "g"} {
                set py [expr {$D($pn,dtop) + 0.205}]
            } else {
                set py [expr {$D($pn,dtop) - 0.3}]
                set s [sx $pn $j]
                if {$pnet eq "vdd"} {
                    rect metal1 [expr {$s - 0.115}] [expr {$Y(vdd1) - 0.2}] [expr {$s + 0.115}] [expr {$D($pn,dbot) + 0.2}]
                } elseif {[signal $pnet]} {
                    rect metal1 [expr {min($x, $s) - 0.13}] $py [expr {max($x, $s) + 0.13}] $D($pn,dtop)
                }
            }
        }
        if {$nnet ne "-"} {
            if {$kind eq "g"} {
                set ny [expr {$D($nn,dbot) - 0.16}]
            } else {
                set ny [expr {$D($nn,dbot) + 0.3}]
                set s [sx $nn $j]
                if {$nnet eq "vss"} {
                    rect metal1 [expr {$s - 0.115}] [expr {$D($nn,dtop) - 0.2}] [expr {$s + 0.115}] [expr {$Y(vss_t0) + 0.2}]
                } elseif {[signal $nnet]} {
                    rect metal1 [expr {min($x, $s) - 0.13}] $D($nn,dbot) [expr {max($x, $s) + 0.13}] $ny
                }
            }
        }
        if {[signal $pnet] && $pnet eq $nnet} {
            vline $x $py $ny
            if {[info exists track($pnet)]} {tap $pnet $x}
            continue
        }
        if {[signal $pnet]} {
            vline $x $py [expr {[ty $pnet] + 0.16}]
            tap $pnet $x
        }
        if {[signal $nnet]} {
            vline $x $ny [expr {[ty $nnet] - 0.16}]
            tap $nnet $x
        }
    }
}

# strips of neighbouring devices joined beside them, at the shorter one's end
proc rx_leg::join_p {a ja b jb} {
    variable D
    set y [expr {min($D($a,dtop), $D($b,dtop))}]
    rect metal1 [expr {[sx $a $ja] - 0.115}] [expr {$y - 0.3}] [expr {[sx $b $jb] + 0.115}] $y
}
proc rx_leg::join_n {a ja b jb} {
    variable D
    set y [expr {max($D($a,dbot), $D($b,dbot))}]
    rect metal1 [expr {[sx $a $ja] - 0.115}] $y [expr {[sx $b $jb] + 0.115}] [expr {$y + 0.3}]
}

# metal3 from a net's track down to the gate bar of a power device
proc rx_leg::drop {net dev {x ""}} {
    variable D
    variable T
    if {$x eq ""} {set x $D($dev,cx)}
    set y [ty $net]
    lappend T($net) $x
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.21}] [expr {$x + 0.25}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    stack $x [expr {$D($dev,dtop) + 0.3}] $y
}

proc rx_leg::tracks {} {
    variable T
    foreach net [array names T] {
        set xs [lsort -real $T($net)]
        set y [ty $net]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    }
}

namespace eval rx_leg {

# power row, placed left to right and then centred on one line

# discharge and isolation, 5 V
device Mdis nfet_g5v0d10v5 6 0.5 1 0.8 0 topc 1 botc 0 viagb 100
device Miso nfet_g5v0d10v5 160 0.5 16 [expr {$D(Mdis,xr) + 0.8}] 0 viagb 100

# Hold pair. Its strips alternate mid and vbias, so each keeps metal1 only on its
# own band's half. Full-length strips put 5.8 fF between vbias and mid, and vbias
# carries every idle element's echo.
device Mhold_n nfet_01v8_lvt 20 0.15 2 [expr {$D(Miso,xr) + 1.5}] 0 viagb 100 viasrc -45 viadrn +45
device Mhold_p pfet_01v8 20 0.25 2 [expr {$D(Mhold_n,xr) + 0.7}] 0 viagt 100 viasrc -45 viadrn +45

# T-switch: mid pair and out pair mirrored about tee, NMOS in one isolated p-well
device Mmid_p pfet_01v8_lvt 80 0.35 8 [expr {$D(Mhold_p,xr) + 0.6}] 0 viagt 100
set dnw0 [expr {$D(Mmid_p,xr) + 0.62}]
set hole0 [expr {$dnw0 + 1.03}]
device Mmid_n nfet_01v8_lvt 160 0.25 16 [expr {$hole0 + 0.32}] 0 viagr 100
device Mout_n nfet_01v8_lvt 48 0.25 6 [expr {$D(Mmid_n,xr) + 0.6}] 0 viagl 100
set hole1 [expr {$D(Mout_n,xr) + 0.32}]
set dnw1 [expr {$hole1 + 1.03}]
device Mout_p pfet_01v8_lvt 100 0.35 10 [expr {$dnw1 + 0.55}] 0 viagt 100

# shunt to vss, outside the isolated p-well
device Mshunt nfet_01v8 4 0.15 1 [expr {$D(Mout_p,xr) + 0.6}] 0 topc 1 botc 0 viagb 100
set width [expr {$D(Mshunt,xr) + 0.65}]

# row heights: p-well hole, deep n-well 1.03 past it, n-well ring 0.4 past that
set centred {Miso Mhold_n Mhold_p Mmid_p Mmid_n Mout_n Mout_p}
set hmax 0
set wmin 1e9
foreach n $centred {
    set hmax [expr {max($hmax, ($D($n,yt) - $D($n,yb)) / 2)}]
    set wmin [expr {min($wmin, ($D($n,dtop) - $D($n,dbot)) / 2)}]
}
set hole_h [expr {max($D(Mmid_n,yt) - $D(Mmid_n,yb), $D(Mout_n,yt) - $D(Mout_n,yb)) / 2 + 0.315}]
set dnw_h [expr {$hole_h + 1.03}]
set nw_h [expr {$dnw_h + 0.4}]
set yc [expr {max($nw_h + 0.07, $hmax + 0.5)}]
foreach n $centred {shift $n 0 [expr {$yc - ($D($n,yb) + $D($n,yt)) / 2}]}
foreach n {Mdis Mshunt} {shift $n 0 [expr {$yc + $wmin - $D($n,dtop)}]}

# rails, and bands inside the shortest fingers
set vss0 0.0
set vss1 1.5
set tap0 [expr {$yc + $hole_h + 0.45}]
set tap1 [expr {$tap0 + 0.5}]
set vdd0 [expr {min($yc + $hmax + 0.45, $tap0 - 0.1)}]
set vdd1 [expr {max($vdd0 + 1.2, $tap1 + 0.1)}]
set Y(vdd1) $vdd1
set band_t0 [expr {$yc + 0.7}]
set band_t1 [expr {$yc + $wmin - 0.3}]
set band_b0 [expr {$yc - $wmin + 0.3}]
set band_b1 [expr {$yc - 0.7}]

# deep n-well, n-well ring on vdd and the p-well on tee
rect dnwell $dnw0 [expr {$yc - $dnw_h}] $dnw1 [expr {$yc + $dnw_h}]
rect nwell [expr {$D(Mhold_p,xl) - 0.265}] [expr {$yc - $nw_h}] [expr {$D(Mout_p,xr) + 0.265}] [expr {$yc + $nw_h}]
box [um $hole0] [um [expr {$yc - $hole_h}]] [um $hole1] [um [expr {$yc + $hole_h}]]
erase nwell
paint pwell
rect nsd [expr {$hole0 + 0.1}] $tap0 [expr {$hole1 - 0.1}] $tap1
rect nsc [expr {$hole0 + 0.3}] [expr {$tap0 + 0.165}] [expr {$hole1 - 0.3}] [expr {$tap0 + 0.335}]
rect locali [expr {$hole0 + 0.22}] [expr {$tap0 + 0.085}] [expr {$hole1 - 0.22}] [expr {$tap1 - 0.085}]
rect mcon [expr {$hole0 + 0.3}] [expr {$tap0 + 0.165}] [expr {$hole1 - 0.3}] [expr {$tap0 + 0.335}]

# rails
rect metal1 0 $vss0 $width $vss1
rect metal1 0 $vdd0 $width $vdd1

# guard rings to rails
foreach n {Mdis Miso Mhold_n Mshunt} {
    rect metal1 [expr {$D($n,xl) - 0.15}] $vss1 [expr {$D($n,xr) + 0.15}] [expr {$D($n,yb) + 0.1}]
}
foreach n {Mhold_p Mmid_p Mout_p} {
    rect metal1 [expr {$D($n,xl) + 0.1}] [expr {$D($n,yt) - 0.1}] [expr {$D($n,xr) - 0.1}] $vdd0
}

# sources to the ring
foreach {n j} {Mdis 1 Mshunt 0} {
    set x [sx $n $j]
    rect metal1 [expr {$x - 0.115}] [expr {$D($n,yb) - 0.1}] [expr {$x + 0.115}] [expr {$D($n,dbot) + 0.2}]
}

# gate bars
gates Mdis ""
gates Mshunt ""
foreach n {Miso Mhold_n Mhold_p Mmid_p Mmid_n} {gates $n l}
foreach n {Mout_n Mout_p} {gates $n r}

# source and drain bands: in, vbias and tee above, mid and out below
strips Mdis 0 $band_t0 $band_t1
strips Miso 1 $band_t0 $band_t1
strips Miso 0 $band_b0 $band_b1
foreach n {Mhold_n Mhold_p Mmid_p Mmid_n Mout_n Mout_p} {
    strips $n 1 $band_t0 $band_t1
    strips $n 0 $band_b0 $band_b1
}
strips Mshunt 1 $band_t0 $band_t1
rect metal2 0 $band_t0 [expr {[sx Miso 15] + 0.3}] $band_t1
rect metal2 [expr {[sx Mhold_n 1] - 0.3}] $band_t0 [expr {[sx Mhold_p 1] + 0.3}] $band_t1
rect metal2 [expr {[sx Mmid_p 0] - 0.3}] $band_t0 [expr {[sx Mshunt 1] + 0.3}] $band_t1
rect metal2 [expr {[sx Miso 0] - 0.3}] $band_b0 [expr {[sx Mmid_n 16] + 0.3}] $band_b1
rect metal2 [expr {[sx Mout_n 0] - 0.3}] $band_b0 $width $band_b1

# p-well taps to tee
set x0 [expr {$D(Mmid_n,xr) - 0.115}]
set x1 [expr {$D(Mout_n,xl) + 0.115}]
rect metal1 $x0 $band_t0 $x1 $band_t1
rect via1 [expr {$x0 + 0.05}] [expr {$band_t0 + 0.1}] [expr {$x1 - 0.05}] [expr {$band_t1 - 0.1}]

# control columns: x, P and N devices {name W L nf}, then {P N} nets of gate, left, right
set columns {
     1.3 {Mdis_1_p 2 0.25 1}       {Mdis_1_n 1 0.15 1}       {dis dis}             {vdd vss}               {dis_b dis_b}
     3.7 {Mdis_2_p 2 0.25 1}       {Mdis_2_n 8 0.15 1}       {dis_b dis_b}         {vdd vss}               {dis_gate dis_gate}
     6.1 {Mhold_1_p 2 0.25 1}      {Mhold_1_n 1 0.15 1}      {hold hold}           {vdd vss}               {hold_b hold_b}
     8.5 {Mhold_2_p 4 0.25 1}      {Mhold_2_n 2 0.15 1}      {hold_b hold_b}       {vdd vss}               {hold_gate hold_gate}
    10.9 {Mhold_on_3p 2 0.25 1}    {Mhold_on_3n 0.42 0.15 1} {hold_b hold_b}       {vdd hold_on}           {hold_on ~hold_on_n}
    13.3 {Mhold_on_1p 2 0.25 1}    {Mhold_on_1n 2 0.15 1}    {rx rx}               {vdd hold_on_n}         {~hold_on_p vss}
    15.7 {Mhold_on_2p 2 0.25 1}    {Mhold_on_2n 2 0.15 1}    {out_gate out_gate}   {~hold_on_p hold_on_n}  {hold_on vss}
    18.1 -                         {Mhold_on_keep 0.42 0.15 1} {- hold_gate}       {- vdd_ch}              {- hold_on_n}
    20.5 {Mhold_on_inv_p 2 0.25 1} {Mhold_on_inv_n 1 0.15 1} {hold_on hold_on}     {vdd vss}               {hold_on_b hold_on_b}
    22.9 {Mmid_tg_p 8 0.25 1}      {Mmid_tg_n 4 0.15 1}      {vss_ch vdd_ch}       {hold_gate hold_gate}   {mid_gate_b mid_gate_b}
    25.3 {Mmid_drv_p 8 0.25 1}     {Mmid_drv_n 4 0.15 1}     {hold_gate hold_gate} {vdd vss}               {mid_gate mid_gate}
    27.7 {Mrx_1_p 2 0.25 1}        {Mrx_1_n 1 0.15 1}        {rx rx}               {vdd vss}               {rx_b rx_b}
    30.1 {Mrx_2_p 12 0.25 1}       {Mrx_2_n 12 0.15 1}       {rx_b rx_b}           {vdd vss}               {rx_buf rx_buf}
    32.5 {Mout_tg_p 12 0.25 1}     {Mout_tg_n 8 0.15 1}      {vss_ch vdd_ch}       {rx_buf rx_buf}         {out_gate out_gate}
    34.9 -                         {Mout_drv_n 4 0.15 1}     {- rx_buf}            {- vss}                 {- out_gate_b}
    40.1 {Mshunt_on_1p 2 0.25 1}   {Mshunt_on_1n 1 0.15 1}   {hold_b hold_b}       {vdd vss}               {~shunt_on_p shunt_gate}
    42.5 {Mshunt_on_2p 2 0.25 1}   {Mshunt_on_2n 1 0.15 1}   {mid_gate mid_gate}   {~shunt_on_p vss}       {shunt_gate shunt_gate}
}
# the out driver PMOS is taller than the row; it stands alone and the tracks cross it
set tall_x 37.3
set tall {Mout_drv_p 24 0.25 1}

# channel tracks, low to high; the TG gates need vss lowest and vdd highest
array set track {
    vss_ch 0 dis_gate 0 shunt_gate 0
    dis_b 1 hold_on 1 mid_gate_b 1 rx_buf 1
    hold_b 2
    hold_gate 3 mid_gate 3
    hold_on_n 4 hold_on_b 4 rx_b 4 out_gate_b 4
    rx 5
    out_gate 6
    vdd_ch 7
}
set slot 8

# P row
set ptop 0
foreach {cx p n g l r} $columns {
    place_p $cx $p
    if {$p ne "-"} {set ptop [expr {max($ptop, $D([lindex $p 0],yt))}]}
}
lassign $tall name W l nf
device $name pfet_01v8 $W $l $nf $tall_x [expr {$vdd1 - 0.1}] viagl 100
shift $name [expr {$tall_x - $D($name,cx)}] 0

# channel and N row, hung from the top rail
set Y(ch0) [expr {$ptop + 0.4}]
set yslot [expr {$Y(ch0) + 0.3 + 0.6 * $slot}]
set nbot [expr {$yslot + 0.7}]
set nh 0
foreach {cx p n g l r} $columns {
    if {$n eq "-"} continue
    place_n $cx $n $nbot
    set nn [lindex $n 0]
    set nh [expr {max($nh, $D($nn,yt) - $D($nn,yb))}]
}
set vss_t0 [expr {max($nbot + $nh - 0.1, $D(Mout_drv_p,yt) + 0.2)}]
set vss_t1 [expr {$vss_t0 + 1.2}]
set Y(vss_t0) $vss_t0
foreach {cx p n g l r} $columns {
    if {$n eq "-"} continue
    set nn [lindex $n 0]
    shift $nn 0 [expr {$vss_t0 + 0.1 - $D($nn,yt)}]
}
rect metal1 0 $vss_t0 $width $vss_t1

# control wiring
foreach {cx p n g l r} $columns {wire_column $cx $p $n $g $l $r}
join_p Mhold_on_1p 1 Mhold_on_2p 0
join_p Mshunt_on_1p 1 Mshunt_on_2p 0
join_n Mhold_on_3n 1 Mhold_on_1n 0

# Tall out driver: its 24 um gate is contacted at both ends, which keeps about
# 100 ps of poly RC off out_gate_b, so the source reaches the rail through the ring's side.
set xl $D(Mout_drv_p,xl)
set y0 $D(Mout_drv_p,dbot)
set y1 $D(Mout_drv_p,dtop)
rect metal1 [expr {$xl - 0.115}] $y0 [expr {[sx Mout_drv_p 0] + 0.115}] [expr {$y0 + 0.3}]
rect metal1 [expr {$xl - 0.115}] [expr {$vdd1 - 0.3}] [expr {$xl + 0.115}] [expr {$y0 + 0.3}]
set xj [expr {$tall_x + 1.44}]
rect metal1 [expr {$tall_x - 0.145}] [expr {$y1 + 0.205}] [expr {$xj + 0.13}] [expr {$y1 + 0.435}]
rect metal1 [expr {$tall_x - 0.145}] [expr {$y0 - 0.435}] [expr {$xj + 0.13}] [expr {$y0 - 0.205}]
vline $xj [expr {$y0 - 0.435}] [expr {$y1 + 0.435}]
tap rx_buf $xj
set s [sx Mout_drv_p 1]
rect metal1 [expr {$s - 0.13}] [expr {[ty out_gate_b] - 0.2}] [expr {$s + 0.13}] [expr {[ty out_gate_b] + 0.2}]
tap out_gate_b $s

# P row n-well, joined to the power row's
set x0 1e9
set x1 -1e9
foreach {cx p n g l r} $columns {
    if {$p eq "-"} continue
    set x0 [expr {min($x0, $D([lindex $p 0],xl))}]
    set x1 [expr {max($x1, $D([lindex $p 0],xr))}]
}
rect nwell [expr {$x0 - 0.265}] [expr {$vdd1 - 0.365}] [expr {$x1 + 0.265}] [expr {$ptop + 0.265}]

# gates of the power row from the channel
drop dis_gate Mdis
drop hold_on Mhold_n
drop hold_on_b Mhold_p
# off centre, clear of rx_buf on the same track
drop mid_gate_b Mmid_p [expr {$D(Mmid_p,cx) - 0.6}]
drop mid_gate Mmid_n
drop out_gate Mout_n
drop out_gate_b Mout_p
drop shunt_gate Mshunt

# vss strap between the rails, also tying the TG PMOS gates
set xs [expr {($D(Miso,xr) + $D(Mhold_n,xl)) / 2}]
stack $xs [expr {($vss0 + $vss1) / 2}] [expr {($vss_t0 + $vss_t1) / 2}]
stack $xs [expr {($vss_t0 + $vss_t1) / 2}]
lappend T(vss_ch) $xs
rect via2 [expr {$xs - 0.14}] [expr {[ty vss_ch] - 0.14}] [expr {$xs + 0.14}] [expr {[ty vss_ch] + 0.14}]
rect metal2 [expr {$xs - 0.25}] [expr {[ty vss_ch] - 0.21}] [expr {$xs + 0.25}] [expr {[ty vss_ch] + 0.21}]

# vss shield between the vbias and mid bands, off the strap
rect metal2 [expr {$xs - 0.25}] [expr {$yc - 0.25}] [expr {[sx Mhold_p 2] + 0.3}] [expr {$yc + 0.25}]
rect via2 [expr {$xs - 0.14}] [expr {$yc - 0.14}] [expr {$xs + 0.14}] [expr {$yc + 0.14}]

# vdd to the TG NMOS gates
set xv [expr {$D(Mhold_p,xr) + 0.4}]
stack $xv [expr {($vdd0 + $vdd1) / 2}] [ty vdd_ch]
lappend T(vdd_ch) $xv
rect via2 [expr {$xv - 0.14}] [expr {[ty vdd_ch] - 0.14}] [expr {$xv + 0.14}] [expr {[ty vdd_ch] + 0.14}]
rect metal2 [expr {$xv - 0.25}] [expr {[ty vdd_ch] - 0.21}] [expr {$xv + 0.25}] [expr {[ty vdd_ch] + 0.21}]

tracks

# control inputs from the top edge
foreach {net dev} {dis Mdis_1_p hold Mhold_1_p rx Mrx_1_p} {
    stack $D($dev,cx) $yslot $vss_t1
}
set xiso [expr {$D(Miso,cx) + 0.2}]
stack $xiso [expr {$D(Miso,dtop) + 0.3}] $vss_t1
set xvb [expr {($D(Mhold_n,xr) + $D(Mhold_p,xl)) / 2}]
rect metal3 [expr {$xvb - 0.2}] [expr {$band_t0 + 1.0}] [expr {$xvb + 0.2}] $vss_t1
rect via2 [expr {$xvb - 0.14}] [expr {$band_t0 + 1.06}] [expr {$xvb + 0.14}] [expr {$band_t0 + 1.34}]

# iso charge compensation right of the control columns, its ring on the top rail
device Miso_dummy nfet_g5v0d10v5 80 1 8 [expr {$D(Mshunt_on_2n,xr) + 2.0}] 0 topc 1 botc 0 viagt 100
shift Miso_dummy 0 [expr {$vss_t0 + 0.1 - $D(Miso_dummy,yt)}]
gates Miso_dummy ""
set xdg $D(Miso_dummy,cx)
stack $xdg [expr {$D(Miso_dummy,dtop) + 0.3}] $vss_t1

# every strip on mid, joined on metal2 and dropped on metal3 to the mid band over Mmid_n
set dband0 [expr {$D(Miso_dummy,dbot) + 0.4}]
set dband1 [expr {$dband0 + 2.0}]
strips Miso_dummy 0 $dband0 $dband1
strips Miso_dummy 1 $dband0 $dband1
set xm [expr {$D(Mmid_n,xr) - 1.2}]
rect metal2 [expr {$xm - 0.25}] $dband0 [expr {[sx Miso_dummy 8] + 0.3}] $dband1
set ym [expr {($band_b0 + $band_b1) / 2}]
set yd [expr {($dband0 + $dband1) / 2}]
foreach y [list $ym $yd] {
    rect via2 [expr {$xm - 0.14}] [expr {$y - 0.14}] [expr {$xm + 0.14}] [expr {$y + 0.14}]
}
rect metal3 [expr {$xm - 0.2}] [expr {$ym - 0.2}] [expr {$xm + 0.2}] [expr {$yd + 0.2}]

}

# ports
namespace eval rx_leg {
pin in metal2 0 $band_t0 0.5 $band_t1 1
pin out metal2 [expr {$width - 0.5}] $band_b0 $width $band_b1 2
pin vbias metal3 [expr {$xvb - 0.2}] [expr {$vss_t1 - 0.4}] [expr {$xvb + 0.2}] $vss_t1 3
pin iso metal3 [expr {$xiso - 0.2}] [expr {$vss_t1 - 0.4}] [expr {$xiso + 0.2}] $vss_t1 4
pin iso_b metal3 [expr {$xdg - 0.2}] [expr {$vss_t1 - 0.4}] [expr {$xdg + 0.2}] $vss_t1 5
foreach {net dev index} {dis Mdis_1_p 6 hold Mhold_1_p 7 rx Mrx_1_p 8} {
    set x $D($dev,cx)
    pin $net metal3 [expr {$x - 0.2}] [expr {$vss_t1 - 0.4}] [expr {$x + 0.2}] $vss_t1 $index
}
pin vdd metal1 0 $vdd0 0.5 $vdd1 9
# vddh only keeps the macro's pin order; nothing in the leg uses it
rect metal2 0 [expr {$vdd0 - 1.4}] 0.6 [expr {$vdd0 - 0.6}]
pin vddh metal2 0 [expr {$vdd0 - 1.4}] 0.6 [expr {$vdd0 - 0.6}] 10
pin vss metal1 0 $vss0 0.5 $vss1 11
pin vss metal1 0 $vss_t0 0.5 $vss_t1 11
}
