# sizes (um), as in cells/sense_amp.sp
set pair_w 1.0
set pair_l 0.3
set foot_w 0.64
set foot_l 0.15
set p_w 0.42
set p_l 0.15

# two columns of the array
set cell_w 6.0

source layout/draw.tcl

# fingers of the two rows
# The pfet row has no dummies: its end fingers are the inner precharge devices, whose mismatch does not
# reach the offset, and the cross pair sits in its middle.
set n_nf 4
set p_nf 6

# rows, bottom up
set vss_y 0.385
set y_se [expr {$vss_y + 0.54}]
set f_bot [expr {$y_se + 0.35}]
set f_top [expr {$f_bot + $foot_w}]
set n_bot [expr {$f_top + 0.5}]
set n_top [expr {$n_bot + $pair_w}]
set n_mid [expr {($n_bot + $n_top) / 2}]
set y_gate [expr {$n_top + 0.32}]
set y_saob [expr {$y_gate + 0.42}]
set y_sao [expr {$y_saob + 0.42}]
set y_jog [expr {$y_sao + 0.42}]
set p_bot [expr {$y_jog + 0.5}]
set p_top [expr {$p_bot + $p_w}]
set p_mid [expr {($p_bot + $p_top) / 2}]
set y_bar [expr {$p_top + 0.34}]
set vdd_y [expr {$y_bar + 0.55}]
set cell_h [expr {$vdd_y + 0.5}]

# columns
set xc [expr {$cell_w / 2.0}]
proc nx {k} {return [sd_x $::xc $::pair_l $::n_nf $k]}
proc ngate {k} {return [gate_x $::xc $::pair_l $::n_nf $k]}
proc px {k} {return [sd_x $::xc $::p_l $::p_nf $k]}
proc pgate {k} {return [gate_x $::xc $::p_l $::p_nf $k]}
set dummy_dx [expr {[half_width $pair_l $n_nf] + 0.3 + [half_width $pair_l 1]}]
set foot_x [expr {$xc + [pitch $foot_l 1] / 2}]
set strap_dx 0.8
set jog_dx 0.7
set se_x 0.2

# The kit's SRAM macros hold another cell of this name on the search path.
drc off
path search ""
load sense_amp

# nfet row: SAO, cross, sense, input, tail, input, senseb, cross, SAOB
mos nfet $pair_w $pair_l $n_nf $xc $n_mid
foreach side {-1 1} {
    mos nfet $pair_w $pair_l 1 [expr {$xc + $side * $dummy_dx}] $n_mid
}

# footer, tail on its left
mos nfet $foot_w $foot_l 1 $foot_x [expr {($f_bot + $f_top) / 2}]

# pfet row: sense, VDD, SAO, VDD, SAOB, VDD, senseb
mos pfet $p_w $p_l $p_nf $xc $p_mid

# wells and rails
rect nwell 0 [expr {$p_bot - 0.31}] $cell_w [expr {$vdd_y + 0.4}]
rail psd psc $vss_y 0 $cell_w
rail nsd nsc $vdd_y 0 $cell_w

# dummies: gates, sources and drains on VSS
foreach side {-1 1} {
    set x [expr {$xc + $side * $dummy_dx}]
    set x1 [expr {[sd_x $x $pair_l 1 0] - 0.115}]
    set x2 [expr {[sd_x $x $pair_l 1 1] + 0.115}]
    vwire poly $x $n_bot [expr {$n_bot - 0.32}] $pair_l
    polycon $x [expr {$n_bot - 0.32}]
    rect li [expr {$x1 + 0.03}] $n_bot [expr {$x2 - 0.03}] [expr {$n_bot - 0.405}]
    rect m1 $x1 [expr {$n_bot + 0.1}] $x2 $vss_y
}

# tail down to the footer, footer source to VSS, footer gate on SE
vwire m1 [nx 2] $f_top $n_bot
vwire m1 [expr {$foot_x + [pitch $foot_l 1] / 2}] $vss_y $f_bot
set se_gate_x [expr {$xc - 0.2}]
vwire poly $foot_x $f_bot $y_se $foot_l
rect poly $se_gate_x [expr {$y_se - 0.135}] [expr {$foot_x + $foot_l / 2}] [expr {$y_se + 0.135}]
gatecon $se_gate_x $y_se

# sense and senseb: vias on the nfet row, out on metal2 and up to the pfet row's ends
foreach {k kp} {1 0 3 6} {
    via [nx $k] $n_mid
    hwire m2 $n_mid [nx $k] [px $kp]
    vwire m2 [px $kp] $n_mid $p_mid 0.2
    via [px $kp] $p_mid
}

# input gates under the bitlines
foreach k {1 2} {
    vwire poly [ngate $k] $n_top $y_gate $pair_l
    gatecon [ngate $k] $y_gate
}
foreach k {1 2} {
    vwire m2 [ngate $k] $y_gate $cell_h 0.2
}

# cross-coupled gates: each side's nfet and pfet gates share a local-interconnect strap
foreach {k kp side} {0 2 -1 3 3 1} {
    vwire poly [ngate $k] $n_top $y_gate $pair_l
    polycon [ngate $k] $y_gate
    vwire poly [pgate $kp] $p_bot $y_jog $p_l
    set jog_x [expr {$xc + $side * $jog_dx}]
    rect poly [pgate $kp] [expr {$y_jog - 0.135}] $jog_x [expr {$y_jog + 0.135}]
    polycon $jog_x $y_jog
    vwire li [expr {$xc + $side * $strap_dx}] $y_gate $y_jog 0.17
}

# outputs: each side's nfet and pfet drains joined, then crossed over to the other side's strap
foreach {k kp} {0 2 4 4} {
    vwire m1 [nx $k] [expr {$n_top - 0.1}] $y_jog
    vwire m1 [px $kp] $y_jog [expr {$p_bot + 0.1}]
    hwire m1 $y_jog [nx $k] [px $kp]
}
mcon [expr {$xc - $strap_dx}] $y_saob
hwire m1 $y_saob [expr {$xc - $strap_dx}] [nx 4]
mcon [expr {$xc + $strap_dx}] $y_sao
hwire m1 $y_sao [expr {$xc + $strap_dx}] [nx 0]

# SE: the pfet gates pairwise on poly bars over the row, then down both edges to the footer's gate
# A route down one edge alone put 0.15 fF more of SE on the near sense node than on the far one.
foreach {k0 k1 kv} {0 1 1 4 5 5} {
    rect poly [expr {[pgate $k0] - $p_l / 2}] [expr {$y_bar - 0.135}] \
        [expr {[pgate $k1] + $p_l / 2}] [expr {$y_bar + 0.135}]
    foreach k [list $k0 $k1] {
        vwire poly [pgate $k] $p_top $y_bar $p_l
    }
    polycon [px $kv] $y_bar
}
hwire li $y_bar $se_x [expr {$cell_w - $se_x}] 0.17
foreach x [list $se_x [expr {$cell_w - $se_x}]] {
    mcon $x $y_bar
    via $x $y_bar
    vwire m2 $x $y_se $y_bar 0.2
}
hwire m2 $y_se $se_x [expr {$cell_w - $se_x}]

# pfet sources to VDD
foreach k {1 3 5} {
    vwire m1 [px $k] [expr {$p_top - 0.1}] $vdd_y
}

# back to the origin
box values 0 0 [um [expr {$cell_w + 1}]] [um [expr {$cell_h + 1}]]
select area
move w [um 0]
move s [um 0]
select clear
set off 0.0

port_label BL m2 [ngate 1] [expr {$cell_h - 0.1}]
port_label BLB m2 [ngate 2] [expr {$cell_h - 0.1}]
port_label SE m2 $se_x $y_se
port_label SAO m1 [expr {([nx 0] + [px 2]) / 2}] $y_jog
port_label SAOB m1 [expr {([nx 4] + [px 4]) / 2}] $y_jog
port_label VDD m1 [expr {$cell_w / 2}] $vdd_y
port_label VSS m1 [expr {$cell_w / 2}] $vss_y

# save renames the cell after its path, so the GDS goes first
file mkdir build/layout
gds write build/layout/sense_amp.gds
save build/layout/sense_amp.mag
puts [format "sense_amp: %.3f x %.3f um" $cell_w $cell_h]
quit -noprompt
