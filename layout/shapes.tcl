# Drawing helpers shared by the layout scripts, sizes in um

namespace eval shapes {

proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
        [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

# via1 metal1 stretched along x (tracks), metal2 along y (drops)
proc via1 {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# labelled port on a drawn shape
proc pin {name layer x0 y0 x1 y1 n} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $n
}

# Move a kit cell so that its centre is at x y
proc centre {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set w [magic::i2u [expr {$x1-$x0}]]
    set h [magic::i2u [expr {$y1-$y0}]]
    move to [um [expr {$x-$w/2.0}]] [um [expr {$y-$h/2.0}]]
    select clear
}

namespace export um rect via1 via2 pin centre
}
