# sizes (um), as in cells/sense_amp.sp
set iso_w 0.84
set iso_l 0.15
set iso_nf 1
set latch_n_w 1.0
set latch_p_w 1.0
set latch_l 0.3
set latch_nf 1
set foot_w 2.0
set foot_l 0.15
set foot_nf 2
set inv_n_w 0.42
set inv_p_w 0.42
set inv_l 0.15
set inv_nf 1
set nor_n_w 0.42
set nor_p_w 1.26
set nor_l 0.15
set nor_nf 1

# two columns of the array
set cell_w 6.0

# The wiring below follows these finger counts: one finger a device, the footer split in two.
if {$iso_nf != 1 || $latch_nf != 1 || $inv_nf != 1 || $nor_nf != 1 || $foot_nf != 2} {
    error "sense_amp.tcl routes single-finger devices and a two-finger footer only"
}

source layout/draw.tcl

# rows, bottom up
set vdd_low [expr {0.18 + 0.205}]
set p_bot [expr {$vdd_low + 0.505}]
set p_top [expr {$p_bot + max($nor_p_w, $inv_p_w)}]
set y_low [expr {$p_top + 0.32}]
set y_out [expr {$y_low + 0.3}]
set y_up [expr {$y_out + 0.42}]
set n_bot [expr {$y_up + 0.3}]
set n_top [expr {$n_bot + max($nor_n_w, $inv_n_w)}]
set vss_y [expr {$n_top + 0.505}]
set y_foot [expr {$vss_y + 0.54}]
set f_bot [expr {$y_foot + 0.3}]
set f_top [expr {$f_bot + $foot_w / $foot_nf}]
set ln_bot [expr {$f_top + 0.47}]
set ln_top [expr {$ln_bot + $latch_n_w}]
set y_b [expr {$ln_top + 0.28}]
set y_a [expr {$y_b + 0.34}]
set lp_bot [expr {$y_a + 0.32}]
set lp_top [expr {$lp_bot + $latch_p_w}]
set vdd_high [expr {$lp_top + 0.8}]
set iso_bot [expr {$vdd_high + 0.505}]
set iso_top [expr {$iso_bot + $iso_w}]
set y_top [expr {$iso_top + 0.32}]
set cell_h [expr {$y_top + 0.3}]

# columns
set xc [expr {$cell_w / 2.0}]
set sense_x [sd_x $xc $latch_l 2 0]
set senseb_x [sd_x $xc $latch_l 2 2]
set dummy_dx [expr {[half_width $latch_l 2] + 0.3 + [half_width $latch_l 1]}]
set iso_dx [expr {[pitch $latch_l 2] + [pitch $iso_l 1] / 2}]
set inv_x [expr {$xc + [pitch $inv_l 1] / 2}]
set out_dx [expr {[half_width $inv_l 1] + 0.35 + [half_width $nor_l 2]}]
set nora_x [expr {$inv_x + $out_dx}]
set norb_x [expr {$inv_x - $out_dx}]

# The kit's SRAM macros hold another cell of this name on the search path.
drc off
path search ""
load sense_amp

# isolation pfets
mos pfet $iso_w $iso_l 1 [expr {$xc - $iso_dx}] [expr {($iso_bot + $iso_top) / 2}]
mos pfet $iso_w $iso_l 1 [expr {$xc + $iso_dx}] [expr {($iso_bot + $iso_top) / 2}]

# latch pairs, each on one shared-source diffusion, with a dummy at each end
foreach {type bot w} [list pfet $lp_bot $latch_p_w nfet $ln_bot $latch_n_w] {
    set y [expr {$bot + $w / 2}]
    mos $type $w $latch_l 2 $xc $y
    mos $type $w $latch_l 1 [expr {$xc - $dummy_dx}] $y
    mos $type $w $latch_l 1 [expr {$xc + $dummy_dx}] $y
}

# footer
mos nfet [expr {$foot_w / $foot_nf}] $foot_l $foot_nf $xc [expr {($f_bot + $f_top) / 2}]

# SE inverter and the two output NORs
mos nfet $inv_n_w $inv_l 1 $inv_x [expr {$n_top - $inv_n_w / 2}]
mos pfet $inv_p_w $inv_l 1 $inv_x [expr {$p_bot + $inv_p_w / 2}]
foreach x [list $norb_x $nora_x] {
    mos nfet $nor_n_w $nor_l 2 $x [expr {$n_top - $nor_n_w / 2}]
    mos pfet $nor_p_w $nor_l 2 $x [expr {$p_bot + $nor_p_w / 2}]
}

# wells and rails
rect nwell 0 0 $cell_w [expr {$p_top + 0.31}]
rect nwell 0 [expr {$lp_bot - 0.31}] $cell_w [expr {$iso_top + 0.31}]
rail nsd nsc $vdd_low 0 $cell_w
rail psd psc $vss_y 0 $cell_w
rail nsd nsc $vdd_high 0 $cell_w

# bitlines in from the top, isolation gates on SE
foreach side {-1 1} {
    set bl_x [expr {$xc + $side * ($iso_dx + [pitch $iso_l 1] / 2)}]
    vwire m1 $bl_x [expr {$iso_top - 0.1}] $y_top
    via $bl_x $y_top
    vwire m2 $bl_x $y_top $cell_h 0.2
    set g [expr {$xc + $side * $iso_dx}]
    vwire poly $g $iso_top $y_top $iso_l
    polycon $g $y_top
}
hwire li $y_top [expr {$xc - $iso_dx}] [expr {$xc + $iso_dx}] 0.17
mcon $xc $y_top
via $xc $y_top
vwire m2 $xc $y_up $y_top 0.2

# sense and senseb past the upper rail
foreach x [list $sense_x $senseb_x] {
    via $x [expr {$iso_bot + 0.1}]
    via $x [expr {$lp_top - 0.1}]
    vwire m2 $x [expr {$lp_top - 0.1}] [expr {$iso_bot + 0.1}] 0.2
}

# latch sources and dummies to the rails
vwire m1 $xc $lp_top $vdd_high
foreach side {-1 1} {
    set x [expr {$xc + $side * $dummy_dx}]
    set x1 [expr {[sd_x $x $latch_l 1 0] - 0.115}]
    set x2 [expr {[sd_x $x $latch_l 1 1] + 0.115}]
    vwire poly $x $lp_top [expr {$lp_top + 0.32}] $latch_l
    polycon $x [expr {$lp_top + 0.32}]
    rect li [expr {$x1 + 0.03}] $lp_top [expr {$x2 - 0.03}] $vdd_high
    rect m1 $x1 [expr {$lp_top - 0.1}] $x2 $vdd_high
    vwire poly $x $ln_bot [expr {$ln_bot - 0.32}] $latch_l
    polycon $x [expr {$ln_bot - 0.32}]
    rect li [expr {$x1 + 0.03}] $ln_bot [expr {$x2 - 0.03}] [expr {$ln_bot - 0.405}]
    rect m1 $x1 [expr {$ln_bot + 0.1}] $x2 $vss_y
}

# cross-coupled gates
foreach k {0 1} {
    set g [gate_x $xc $latch_l 2 $k]
    vwire poly $g $ln_top $lp_bot $latch_l
}
vwire m1 $sense_x $ln_top $lp_bot
vwire m1 $senseb_x $ln_top $lp_bot
polycon [gate_x $xc $latch_l 2 0] $y_a
hwire li $y_a [gate_x $xc $latch_l 2 0] $senseb_x 0.17
mcon $senseb_x $y_a
polycon [gate_x $xc $latch_l 2 1] $y_b
hwire li $y_b $sense_x [gate_x $xc $latch_l 2 1] 0.17
mcon $sense_x $y_b

# tail to the footer, footer gates on SE
vwire m1 $xc $f_top $ln_bot
foreach k {0 1} {
    vwire poly [gate_x $xc $foot_l 2 $k] $y_foot $f_bot $foot_l
}
rect poly [expr {[gate_x $xc $foot_l 2 0] - $foot_l / 2}] [expr {$y_foot - 0.135}] \
    [expr {[gate_x $xc $foot_l 2 1] + $foot_l / 2}] [expr {$y_foot + 0.135}]
gatecon $xc $y_foot
foreach k {0 2} {
    vwire m1 [sd_x $xc $foot_l 2 $k] $vss_y $f_bot
}

# sense and senseb down to the output NORs
foreach {x pad} [list $sense_x [expr {$norb_x - [pitch $nor_l 2]}] \
        $senseb_x [expr {$nora_x + [pitch $nor_l 2]}]] {
    via $x [expr {$ln_bot + 0.1}]
    vwire m2 $x $vss_y [expr {$ln_bot + 0.1}] 0.2
    hwire m2 $vss_y $x $pad
    vwire m2 $pad $y_up $vss_y 0.2
}

# SE inverter
set inv_n_bot [expr {$n_top - $inv_n_w}]
set inv_p_top [expr {$p_bot + $inv_p_w}]
vwire poly $inv_x $inv_p_top $inv_n_bot $inv_l
rect poly $xc [expr {$y_up - 0.135}] [expr {$inv_x + $inv_l / 2}] [expr {$y_up + 0.135}]
gatecon $xc $y_up
vwire m1 $xc $n_top $vss_y
vwire m1 $xc $p_bot $vdd_low
set seb_x [sd_x $inv_x $inv_l 1 1]
vwire m1 $seb_x $inv_p_top $inv_n_bot
via $seb_x $y_low

# output NORs: nfets over pfets on shared gates, seb inside, sense or senseb outside
set nor_n_bot [expr {$n_top - $nor_n_w}]
set nor_p_top [expr {$p_bot + $nor_p_w}]
foreach {x side} [list $nora_x 1 $norb_x -1] {
    set dx [pitch $nor_l 2]
    foreach k {0 1} {
        vwire poly [gate_x $x $nor_l 2 $k] $nor_p_top $nor_n_bot $nor_l
    }
    set g_in [expr {$x + $side * $dx / 2}]
    set g_seb [expr {$x - $side * $dx / 2}]
    rect poly $g_in [expr {$y_up - 0.135}] [expr {$x + $side * $dx}] [expr {$y_up + 0.135}]
    gatecon [expr {$x + $side * $dx}] $y_up
    rect poly $g_seb [expr {$y_low - 0.135}] [expr {$x - $side * $dx}] [expr {$y_low + 0.135}]
    gatecon [expr {$x - $side * $dx}] $y_low
    vwire m1 [expr {$x - $dx}] $n_top $vss_y
    vwire m1 [expr {$x + $dx}] $n_top $vss_y
    vwire m1 [expr {$x - $side * $dx}] $p_bot $vdd_low
    vwire m1 $x $y_out $nor_n_bot
    hwire m1 $y_out $x [expr {$x + $side * $dx}] 0.23
    vwire m1 [expr {$x + $side * $dx}] $nor_p_top $y_out
}
hwire m2 $y_low [expr {$norb_x + [pitch $nor_l 2]}] [expr {$nora_x - [pitch $nor_l 2]}]

# one VDD from both rails
rect m2 0.1 [expr {$vdd_low - 0.2}] 0.4 [expr {$vdd_high + 0.2}]
rect via1 0.12 [expr {$vdd_low - 0.13}] 0.38 [expr {$vdd_low + 0.13}]
rect via1 0.12 [expr {$vdd_high - 0.13}] 0.38 [expr {$vdd_high + 0.13}]

# back to the origin
box values 0 0 [um [expr {$cell_w + 1}]] [um [expr {$cell_h + 1}]]
select area
move w [um 0]
move s [um 0]
select clear
set off 0.0

port_label BL m2 [expr {$xc - $iso_dx - [pitch $iso_l 1] / 2}] [expr {$cell_h - 0.1}]
port_label BLB m2 [expr {$xc + $iso_dx + [pitch $iso_l 1] / 2}] [expr {$cell_h - 0.1}]
port_label SE m2 $xc $y_foot
port_label SAO m1 [expr {$nora_x + [pitch $nor_l 2] / 2}] $y_out
port_label SAOB m1 [expr {$norb_x - [pitch $nor_l 2] / 2}] $y_out
port_label VDD m1 [expr {$cell_w / 2}] $vdd_high
port_label VSS m1 [expr {$cell_w / 2}] $vss_y

# save renames the cell after its path, so the GDS goes first
file mkdir build/layout
gds write build/layout/sense_amp.gds
save build/layout/sense_amp.mag
puts [format "sense_amp: %.3f x %.3f um" $cell_w $cell_h]
quit -noprompt
