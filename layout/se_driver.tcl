# sizes (um), as in cells/se_driver.sp; a NOR's header is its pfet on wenlb
set det_n_w 0.84
set det_n_l 0.15
set det_p_w 3.36
set det_p_l 0.15
set det_foot_n_w 1.68
set det_foot_n_l 0.15
set set_n_w 3.0
set set_n_l 0.15
set foot_n_w 3.0
set foot_n_l 0.15
set keep_n_w 0.42
set keep_n_l 0.15
set clear_p_w 0.84
set clear_p_l 0.15
set keep_p_w 0.42
set keep_p_l 0.5
set out_n_w 3.0
set out_n_l 0.15
set out_p_w 6.0
set out_p_l 0.15
set wenl_n_w 0.42
set wenl_n_l 0.15
set wenl_p_w 0.84
set wenl_p_l 0.15
set se_n_w 0.42
set se_n_l 0.15
set se_p_w 1.0
set se_p_l 0.15
set seh_p_w 2.0
set seh_p_l 0.15
set buf1_n_w 0.42
set buf1_n_l 0.15
set buf1_p_w 0.84
set buf1_p_l 0.15
set buf2_n_w 1.33
set buf2_n_l 0.15
set buf2_p_w 2.65
set buf2_p_l 0.15

# Each device takes the fewest fingers of at most finger_max, which sets the rows' height. Where that
# split is off the 5 nm grid, up to four more fingers are tried.
set finger_max 2.7
proc fingers {w} {
    set least [expr {max(1, int(ceil($w / $::finger_max - 1e-9)))}]
    for {set nf $least} {$nf <= $least + 4} {incr nf} {
        set f [expr {double($w) / $nf}]
        if {abs($f / 0.005 - round($f / 0.005)) < 1e-6 && $f >= 0.42 - 1e-9} {return $nf}
    }
    error "se_driver.tcl: $w um has no split into $least to [expr {$least + 4}] fingers on the 5 nm grid"
}
foreach name {det_n det_p det_foot_n set_n foot_n keep_n clear_p keep_p out_n out_p wenl_n wenl_p
    se_n se_p seh_p buf1_n buf1_p buf2_n buf2_p} {
    set ${name}_nf [fingers [set ${name}_w]]
}

# The latch's keepers are wired as single fingers.
if {$keep_n_nf != 1 || $keep_p_nf != 1} {
    error "se_driver.tcl routes the latch's keepers as single fingers only"
}

source layout/draw.tcl

proc finger {w nf} {return [expr {double($w) / $nf}]}

# rows, bottom up; four m2 tracks between the drain bars
set n_h 0
foreach name {det det_foot set foot keep out wenl se buf1 buf2} {
    set n_h [expr {max($n_h, [finger [set ${name}_n_w] [set ${name}_n_nf]])}]
}
set p_h 0
foreach name {det clear keep out wenl se seh buf1 buf2} {
    set p_h [expr {max($p_h, [finger [set ${name}_p_w] [set ${name}_p_nf]])}]
}
set vss_y 0.385
set n_top [expr {$vss_y + 0.505 + $n_h}]
set y_nd [expr {$n_top + 0.28}]
foreach k {1 2 3 4} {
    set track($k) [expr {$y_nd + 0.45 + 0.48 * ($k - 1)}]
}
set y_pd [expr {$track(4) + 0.45}]
set p_bot [expr {$y_pd + 0.28}]
set p_top [expr {$p_bot + $p_h}]
set vdd_y [expr {$p_top + 0.505}]
set cell_h [expr {$vdd_y + 0.385}]

# Each m2 track carries the nets listed for it, each line between the points given to it. The nets
# between neighbours (trip, se_a, se_b) take an m1 jog at their track's height instead.
array set lane {
    WENL 1 detb 1 SE 1
    RBL 2 se_a 2 trip 2
    PREB 3 DET 3 se_b 3
    wenlb 4
}
set local {trip se_a se_b}
proc on_track {net x} {lappend ::reach($net) $x}
proc track_y {net} {return $::track($::lane($net))}

# an output: a via to its track, or the start of its jog
proc drive {net x} {
    if {$net in $::local} {
        set ::jog_from($net) $x
    } else {
        via $x [track_y $net]
        on_track $net $x
    }
}

# a gate contact: on its track, or at the end of its jog
proc take {net x} {
    set y [track_y $net]
    if {$net in $::local} {
        polycon $x $y
        mcon $x $y
        hwire m1 $y $::jog_from($net) $x 0.23
    } else {
        gatecon $x $y
        on_track $net $x
    }
}

# device placed by its left diffusion edge, its channel edge on the row line
proc place {type w l nf left} {
    set x [expr {$left + [half_width $l $nf]}]
    set reach [expr {max([half_width $l $nf], $w / 2) + 0.5}]
    if {$type eq "nfet"} {
        mos nfet $w $l $nf $x [expr {$::n_top - $w / 2}] $reach
    } else {
        mos pfet $w $l $nf $x [expr {$::p_bot + $w / 2}] $reach
    }
    return $x
}
proc right_edge {x l nf} {return [expr {$x + [half_width $l $nf]}]}
proc strips {x l nf ks} {
    set xs {}
    foreach k $ks {lappend xs [sd_x $x $l $nf $k]}
    return $xs
}
proc odd {nf} {
    set ks {}
    for {set k 1} {$k <= $nf} {incr k 2} {lappend ks $k}
    return $ks
}
proc even {nf} {
    set ks {}
    for {set k 0} {$k <= $nf} {incr k 2} {lappend ks $k}
    return $ks
}

# strips to the rail, and strips to a drain bar that also reaches the x given in extra
proc to_rail {type x l nf w ks} {
    foreach s [strips $x $l $nf $ks] {
        if {$type eq "nfet"} {
            vwire m1 $s $::vss_y [expr {$::n_top - $w + 0.1}]
        } else {
            vwire m1 $s [expr {$::p_bot + $w - 0.1}] $::vdd_y
        }
    }
}
proc to_bar {type x l nf ks {extra {}}} {
    set xs [concat $extra [strips $x $l $nf $ks]]
    foreach s [strips $x $l $nf $ks] {
        if {$type eq "nfet"} {
            vwire m1 $s [expr {$::n_top - 0.1}] $::y_nd
        } else {
            vwire m1 $s $::y_pd [expr {$::p_bot + 0.1}]
        }
    }
    set y [expr {$type eq "nfet" ? $::y_nd : $::y_pd}]
    hwire m1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.23
}

# poly bar joining gates k1..k2 on the channel side, out to x_stub
proc gate_bar {type x l nf k1 k2 x_stub} {
    set x1 [expr {min([gate_x $x $l $nf $k1] - $l / 2, $x_stub - 0.075)}]
    set x2 [expr {max([gate_x $x $l $nf $k2] + $l / 2, $x_stub + 0.075)}]
    if {$type eq "nfet"} {
        rect poly $x1 [expr {$::n_top + 0.08}] $x2 [expr {$::n_top + 0.25}]
    } else {
        rect poly $x1 [expr {$::p_bot - 0.25}] $x2 [expr {$::p_bot - 0.08}]
    }
}

# poly from a row's gate bar to its net's track, or from one row's bar to the other's
proc stub {type x net} {
    set y [track_y $net]
    if {$type eq "nfet"} {
        vwire poly $x [expr {$::n_top + 0.08}] $y 0.15
    } elseif {$type eq "pfet"} {
        vwire poly $x $y [expr {$::p_bot - 0.08}] 0.15
    } else {
        vwire poly $x [expr {$::n_top + 0.08}] [expr {$::p_bot - 0.08}] 0.15
    }
    take $net $x
}

# m2 strap over a row's diffusion, through vias on the given strips
proc strap {y xs} {
    foreach s $xs {via $s $y}
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# inverter from its left edge: the gate stub on strip 0, the output on strip 1 of the nfet
proc inverter {left n_w n_l n_nf p_w p_l p_nf in out} {
    set nw [finger $n_w $n_nf]
    set pw [finger $p_w $p_nf]
    set nx [place nfet $nw $n_l $n_nf $left]
    set px [place pfet $pw $p_l $p_nf $left]
    to_rail nfet $nx $n_l $n_nf $nw [even $n_nf]
    to_rail pfet $px $p_l $p_nf $pw [even $p_nf]
    set x_out [sd_x $nx $n_l $n_nf 1]
    to_bar nfet $nx $n_l $n_nf [odd $n_nf]
    to_bar pfet $px $p_l $p_nf [odd $p_nf] $x_out
    vwire m1 $x_out $::y_nd $::y_pd
    drive $out $x_out

    set x_in [sd_x $nx $n_l $n_nf 0]
    gate_bar nfet $nx $n_l $n_nf 0 [expr {$n_nf - 1}] $x_in
    gate_bar pfet $px $p_l $p_nf 0 [expr {$p_nf - 1}] $x_in
    stub both $x_in $in
    return [expr {max([right_edge $nx $n_l $n_nf], [right_edge $px $p_l $p_nf])}]
}

# NOR from its left edge: the pfet pair in series, b_in's at the output on the left and a_in's (the
# header, a_w wide in a_nf fingers) at VDD on the right, joined by an m2 strap; below them one nfet with
# b_in's fingers first, kept clear of the pfets' gate stubs
proc nor {left n_w n_l n_nf p_w p_l p_nf a_w a_nf a_in b_in out} {
    set nw [finger $n_w $n_nf]
    set pw [finger $p_w $p_nf]
    set aw [finger $a_w $a_nf]
    set nn [expr {2 * $n_nf}]
    set pb [place pfet $pw $p_l $p_nf $left]
    set n_left [expr {max([right_edge $pb $p_l $p_nf] + 0.15 - [half_width $n_l $nn], $left + 0.55)}]
    set nx [place nfet $nw $n_l $nn $n_left]
    set p_left [expr {max([right_edge $pb $p_l $p_nf] + 0.3,
        [sd_x $nx $n_l $nn $nn] + 0.55 + 0.145 - 2 * [half_width $p_l $a_nf])}]
    set pa [place pfet $aw $p_l $a_nf $p_left]

    to_rail pfet $pa $p_l $a_nf $aw [even $a_nf]
    strap [expr {$::p_bot + min($pw, $aw) / 2}] [concat [strips $pb $p_l $p_nf [even $p_nf]] [strips $pa $p_l $a_nf [odd $a_nf]]]
    to_rail nfet $nx $n_l $nn $nw [even $nn]
    set x_out [sd_x $nx $n_l $nn 1]
    to_bar nfet $nx $n_l $nn [odd $nn]
    to_bar pfet $pb $p_l $p_nf [odd $p_nf] $x_out
    vwire m1 $x_out $::y_nd $::y_pd
    drive $out $x_out

    set s [sd_x $pb $p_l $p_nf 0]
    gate_bar pfet $pb $p_l $p_nf 0 [expr {$p_nf - 1}] $s
    stub pfet $s $b_in
    set s [sd_x $pa $p_l $a_nf $a_nf]
    gate_bar pfet $pa $p_l $a_nf 0 [expr {$a_nf - 1}] $s
    stub pfet $s $a_in
    set s [sd_x $nx $n_l $nn 0]
    gate_bar nfet $nx $n_l $nn 0 [expr {$n_nf - 1}] $s
    stub nfet $s $b_in
    set s [sd_x $nx $n_l $nn $nn]
    gate_bar nfet $nx $n_l $nn $n_nf [expr {$nn - 1}] $s
    stub nfet $s $a_in
    return [expr {max([right_edge $pa $p_l $a_nf], [right_edge $nx $n_l $nn])}]
}

# The kit's libraries may hold another cell of this name on the search path.
drc off
path search ""
load se_driver

set gap 0.35
set edge 0.5

# wenlb
set x [inverter $edge $wenl_n_w $wenl_n_l $wenl_n_nf $wenl_p_w $wenl_p_l $wenl_p_nf WENL wenlb]

# The detector's footer sits on the far side of its nfet from the latch, which keeps trip's jog to the
# set device short. detb runs over the detector to the footer's gate instead.
set dfw [finger $det_foot_n_w $det_foot_n_nf]
set dnw [finger $det_n_w $det_n_nf]
set dpw [finger $det_p_w $det_p_nf]
set dfx [place nfet $dfw $det_foot_n_l $det_foot_n_nf [expr {$x + $gap}]]
set left [expr {[right_edge $dfx $det_foot_n_l $det_foot_n_nf] + 0.3}]
set dnx [place nfet $dnw $det_n_l $det_n_nf $left]
set dpx [place pfet $dpw $det_p_l $det_p_nf $left]
to_rail nfet $dfx $det_foot_n_l $det_foot_n_nf $dfw [even $det_foot_n_nf]
to_rail pfet $dpx $det_p_l $det_p_nf $dpw [even $det_p_nf]
strap [expr {$n_top - min($dfw, $dnw) / 2}] \
    [concat [strips $dfx $det_foot_n_l $det_foot_n_nf [odd $det_foot_n_nf]] [strips $dnx $det_n_l $det_n_nf [even $det_n_nf]]]
set trip_x [sd_x $dnx $det_n_l $det_n_nf 1]
to_bar nfet $dnx $det_n_l $det_n_nf [odd $det_n_nf]
to_bar pfet $dpx $det_p_l $det_p_nf [odd $det_p_nf] $trip_x
vwire m1 $trip_x $y_nd $y_pd
drive trip $trip_x

set s [sd_x $dnx $det_n_l $det_n_nf 0]
gate_bar nfet $dnx $det_n_l $det_n_nf 0 [expr {$det_n_nf - 1}] $s
gate_bar pfet $dpx $det_p_l $det_p_nf 0 [expr {$det_p_nf - 1}] $s
stub both $s RBL
set s [sd_x $dfx $det_foot_n_l $det_foot_n_nf 0]
gate_bar nfet $dfx $det_foot_n_l $det_foot_n_nf 0 [expr {$det_foot_n_nf - 1}] $s
stub nfet $s detb
set x [expr {max([right_edge $dnx $det_n_l $det_n_nf], [right_edge $dpx $det_p_l $det_p_nf])}]

# DET latch: set device, footer and keeper in the nfet row; above them the clear pfet on the footer's
# gate line and the keeper pfet on the keeper's
set sw [finger $set_n_w $set_n_nf]
set fw [finger $foot_n_w $foot_n_nf]
set sx [place nfet $sw $set_n_l $set_n_nf [expr {$x + $gap}]]
set fx [place nfet $fw $foot_n_l $foot_n_nf [expr {[right_edge $sx $set_n_l $set_n_nf] + 0.3}]]
set preb_x [sd_x $fx $foot_n_l $foot_n_nf 0]
set cw [finger $clear_p_w $clear_p_nf]
set cx [place pfet $cw $clear_p_l $clear_p_nf [expr {$preb_x - 0.145}]]
set left [expr {max([right_edge $fx $foot_n_l $foot_n_nf] + 0.3,
    [right_edge $cx $clear_p_l $clear_p_nf] + 0.3 + [half_width $keep_p_l 1] - [half_width $keep_n_l 1])}]
set kx [place nfet $keep_n_w $keep_n_l 1 $left]
set qx [place pfet $keep_p_w $keep_p_l 1 [expr {$kx - [half_width $keep_p_l 1]}]]

to_rail nfet $fx $foot_n_l $foot_n_nf $fw [even $foot_n_nf]
to_rail pfet $cx $clear_p_l $clear_p_nf $cw [even $clear_p_nf]
to_rail pfet $qx $keep_p_l 1 $keep_p_w 1
strap [expr {$n_top - min($fw, $sw, $keep_n_w) / 2}] [concat [strips $sx $set_n_l $set_n_nf [even $set_n_nf]] \
    [strips $fx $foot_n_l $foot_n_nf [odd $foot_n_nf]] [strips $kx $keep_n_l 1 1]]

set detb_x [sd_x $sx $set_n_l $set_n_nf [lindex [odd $set_n_nf] end]]
to_bar nfet $sx $set_n_l $set_n_nf [odd $set_n_nf] [sd_x $kx $keep_n_l 1 0]
vwire m1 [sd_x $kx $keep_n_l 1 0] [expr {$n_top - 0.1}] $y_nd
to_bar pfet $cx $clear_p_l $clear_p_nf [odd $clear_p_nf] [list $detb_x [sd_x $qx $keep_p_l 1 0]]
vwire m1 [sd_x $qx $keep_p_l 1 0] $y_pd [expr {$p_bot + 0.1}]
vwire m1 $detb_x $y_nd $y_pd
drive detb $detb_x

set s [sd_x $sx $set_n_l $set_n_nf 0]
gate_bar nfet $sx $set_n_l $set_n_nf 0 [expr {$set_n_nf - 1}] $s
stub nfet $s trip
gate_bar nfet $fx $foot_n_l $foot_n_nf 0 [expr {$foot_n_nf - 1}] $preb_x
gate_bar pfet $cx $clear_p_l $clear_p_nf 0 [expr {$clear_p_nf - 1}] $preb_x
stub both $preb_x PREB
stub both $kx DET
set x [expr {max([right_edge $kx $keep_n_l 1], [right_edge $qx $keep_p_l 1])}]

# DET out, the SE NOR and buffer
set x [inverter [expr {$x + $gap}] $out_n_w $out_n_l $out_n_nf $out_p_w $out_p_l $out_p_nf detb DET]
set x [nor [expr {$x + $gap}] $se_n_w $se_n_l $se_n_nf $se_p_w $se_p_l $se_p_nf $seh_p_w $seh_p_nf wenlb detb se_a]
set x [inverter [expr {$x + $gap}] $buf1_n_w $buf1_n_l $buf1_n_nf $buf1_p_w $buf1_p_l $buf1_p_nf se_a se_b]
set x [inverter [expr {$x + $gap}] $buf2_n_w $buf2_n_l $buf2_n_nf $buf2_p_w $buf2_p_l $buf2_p_nf se_b SE]
set cell_w [expr {$x + $edge}]

# ports on the edges
foreach net {RBL PREB WENL} {on_track $net 0}
foreach net {SE DET} {on_track $net $cell_w}
foreach net [array names reach] {
    hwire m2 [track_y $net] [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
}

# well and rails
rect nwell 0 [expr {$y_pd - 0.3}] $cell_w $cell_h
rail psd psc $vss_y 0 $cell_w
rail nsd nsc $vdd_y 0 $cell_w

# back to the origin
box values 0 0 [um [expr {$cell_w + 1}]] [um [expr {$cell_h + 1}]]
select area
move w [um 0]
move s [um 0]
select clear
set off 0.0

foreach net {RBL PREB WENL} {port_label $net m2 0.1 [track_y $net]}
foreach net {SE DET} {port_label $net m2 [expr {$cell_w - 0.1}] [track_y $net]}
port_label VDD m1 [expr {$cell_w / 2}] $vdd_y
port_label VSS m1 [expr {$cell_w / 2}] $vss_y

# save renames the cell after its path, so the GDS goes first
file mkdir build/layout
gds write build/layout/se_driver.gds
save build/layout/se_driver.mag
puts [format "se_driver: %.3f x %.3f um" $cell_w $cell_h]
quit -noprompt
