# Everything is drawn 10 um up and right of its place, because the generators draw at the origin.
set off 10.0

proc um {v} {return [format %.3fum [expr {$v + $::off}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc pitch {l nf} {
    if {$nf > 1} {
        set half [expr {round(max($l, 0.185) * 100 + 1e-6) * 0.005}]
    } else {
        set half [expr {$l / 2.0}]
    }
    return [expr {2 * $half + 0.29}]
}
proc sd_x {x l nf k} {return [expr {$x + ($k - $nf / 2.0) * [pitch $l $nf]}]}
proc gate_x {x l nf k} {return [expr {$x + ($k + 0.5 - $nf / 2.0) * [pitch $l $nf]}]}
proc half_width {l nf} {return [expr {($nf * [pitch $l $nf] + 0.29) / 2.0}]}

# one device from the kit's generator, centred on x y; reach must cover its drawing, and options are
# further generator parameters
proc mos {type w l nf x y {reach 4} {options {}}} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 0
    dict set p botc 0
    dict set p min_allc 0
    set p [dict merge $p $options]
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_01v8_draw $p
    box values -${reach}um -${reach}um ${reach}um ${reach}um
    select area
    move e [um $x]
    move n [um $y]
    select clear
}

# contacts, centred on x y
proc polycon {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc gatecon {x y} {
    polycon $x $y
    mcon $x $y
    via $x $y
}

# wires: vertical and horizontal, w wide
proc vwire {layer x y1 y2 {w 0.23}} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
proc hwire {layer y x1 x2 {w 0.2}} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}

# supply rail with its tap row, centred on y, from x1 to x2
proc rail {tap contact y x1 x2} {
    rect $tap [expr {$x1 + 0.25}] [expr {$y - 0.205}] [expr {$x2 - 0.25}] [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.3}] [expr {$y - 0.165}] [expr {$x2 - 0.3}] [expr {$y + 0.165}]
    rect $contact [expr {$x1 + 0.38}] [expr {$y - 0.085}] [expr {$x2 - 0.38}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.38}] [expr {$y - 0.085}] [expr {$x2 - 0.38}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# the same, as a column centred on x, from y1 to y2
proc vrail {tap contact x y1 y2} {
    rect $tap [expr {$x - 0.205}] [expr {$y1 + 0.25}] [expr {$x + 0.205}] [expr {$y2 - 0.25}]
    rect li [expr {$x - 0.165}] [expr {$y1 + 0.3}] [expr {$x + 0.165}] [expr {$y2 - 0.3}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.38}] [expr {$x + 0.085}] [expr {$y2 - 0.38}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.38}] [expr {$x + 0.085}] [expr {$y2 - 0.38}]
    rect m1 [expr {$x - 0.24}] $y1 [expr {$x + 0.24}] $y2
}

# pin label, made a port
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
