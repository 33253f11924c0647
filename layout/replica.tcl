# sizes (um) and counts, as in cells/replica.sp
set cells 16
set k 2
set pd_w 1.26
set pd_l 0.15
set pg_w 0.42
set pg_l 0.60
set pu_w 0.42
set pu_l 0.30
set pre_w 2.0
set pre_l 0.15
set pre_count 2
set switch_w 3.91
set switch_l 0.15
set cap_w 0.68
set cap_l 1.0
set unit_caps 2
# fingers a device: the switch's odd diffusions are on RBL, its even ones on the load
set switch_nf 2
set cap_nf 1
# switch pairs on TMS0 and TMS1, each pair with its unit of capacitors
set pairs {1 2}
# Metal 1 covers half of each RBL diffusion and half of its neighbours, at opposite ends, which cuts
# RBL's coupling to them by about 45 % and leaves about 1 um of each finger on local interconnect alone.
set rbl_cover 50
set neighbour_cover 50

# the array's bitcell pitch
set cell_w 3.0
set cell_h 4.0

if {$k < 1 || $k >= $cells - 1} {error "replica.tcl: k must leave a dummy cell at each end"}
if {$pre_count != 2} {error "replica.tcl: the precharge is drawn as one two-finger device"}
if {$switch_nf % 2} {error "replica.tcl: a switch needs an even finger count"}
if {[llength $pairs] != 2} {error "replica.tcl: pairs lists TMS0 and TMS1"}

source layout/draw.tcl

# replica cells in the middle of the column, dummies beyond them at both ends
set first [expr {($cells - $k) / 2}]
set last [expr {$first + $k - 1}]

# cell columns: VDDA spine, pull-downs under pull-ups, access devices, VSS spine
set spine_w 0.25
set pg_pitch [pitch $pg_l 1]
set x_pg [expr {$cell_w - $spine_w - 0.3 - $pg_pitch / 2}]
set x_bl [sd_x $x_pg $pg_l 1 1]
set x_pd [expr {$x_pg - [half_width $pg_l 1] - 0.27 - [half_width $pd_l 2]}]
set x_pu [expr {[gate_x $x_pd $pd_l 2 0] - [gate_x 0 $pu_l 2 0]}]
# the word-line via clears the pull-down drain's metal
set x_rwl [expr {[sd_x $x_pd $pd_l 2 2] + 0.42}]
set x_qg [gate_x $x_pd $pd_l 2 0]
set x_vg [gate_x $x_pu $pu_l 2 1]

# cell rows, from the VSS rail: word-line contact, access devices, pull-downs, storage-node
# contact, pull-ups, VDDA gate contact, VDDA rail
set v_rwl 0.55
set pgl_bot [expr {$v_rwl + 0.35}]
set pgl_top [expr {$pgl_bot + $pg_w}]
set pgr_bot [expr {$pgl_top + 0.27}]
set pgr_top [expr {$pgr_bot + $pg_w}]
set pd_bot 0.55
set pd_top [expr {$pd_bot + $pd_w}]
# the generator's well covers the pull-ups' gate ends, 0.31 um past the diffusion
set pu_bot [expr {max($pd_top, $pgr_top) + 0.34 + 0.31}]
set v_well [expr {$pu_bot - 0.31}]
set pu_top [expr {$pu_bot + $pu_w}]
set v_q [expr {($pd_top + $pu_bot) / 2}]
set v_vg [expr {$pu_top + 0.33}]
if {$v_vg + 0.415 > $cell_h} {error "replica.tcl: the cell does not fit its pitch"}
set column_h [expr {$cells * $cell_h}]

# load block columns: VSS taps, n switches, VDD well with the p switches and precharge, capacitors, VSS taps
set sw_fw [expr {$switch_w / $switch_nf}]
set cap_fw [expr {$cap_w / $cap_nf}]
set most_pairs 0
foreach count $pairs {set most_pairs [expr {max($most_pairs, $count)}]}
set sw_span [expr {2 * [half_width $switch_l [expr {$most_pairs * $switch_nf}]]}]
set cap_span [expr {2 * [half_width $cap_l [expr {$most_pairs * $unit_caps * $cap_nf}]]}]
set x_tap [expr {$cell_w + 0.25}]
set n_x1 [expr {$x_tap + 0.205 + 0.27}]
set well_x1 [expr {$n_x1 + $sw_span + 0.34}]
set p_x1 [expr {$well_x1 + 0.18}]
set x_pre [expr {$p_x1 + [half_width $pre_l $pre_count]}]
set x_vdd [expr {$p_x1 + max($sw_span, 2 * [half_width $pre_l $pre_count]) + 0.27 + 0.205}]
set well_x2 [expr {$x_vdd + 0.205 + 0.18}]
set cap_x1 [expr {$well_x2 + 0.34}]
set x_tap2 [expr {$cap_x1 + $cap_span + 0.27 + 0.205}]
set block_w [expr {$x_tap2 + 0.24}]

# precharge band rows: VSS bar, PREB contact, VDD bar, precharge, RBL via at its top
set v_vss0 0.24
set v_preb 0.7
set v_vdd 1.15
set v_pre 1.45
set pre_h [expr {$v_pre + $pre_w + 1.0}]

# load band rows: TM contacts, load bar, devices with the RBL vias at the switches' top, VSS bar
set v_g 0.3
set v_load 0.75
set v_d0 1.25
set v_rbl [expr {$v_d0 + $sw_fw - 0.16}]
set v_vss [expr {$v_d0 + max($sw_fw, $cap_fw) + 0.3}]
set unit_h [expr {$v_vss + 0.45}]
set block_h [expr {$pre_h + [llength $pairs] * $unit_h}]
set block_y [expr {round(($column_h - $block_h) / 2)}]

# The kit's libraries may hold another cell of this name on the search path.
drc off
path search ""
load replica

# one cell, mirrored on odd rows so that neighbours share their rails
proc cy {v} {return [expr {$::base + $::s * $v}]}
proc cell {i} {
    global pg_w pg_l pd_w pd_l pu_w pu_l x_pg x_bl x_pd x_pu x_rwl x_qg x_vg cell_h
    global v_rwl pgl_bot pgl_top pgr_bot pgr_top pd_bot pd_top pu_bot pu_top v_q v_vg
    if {$i % 2} {
        set ::base [expr {($i + 1) * $cell_h}]
        set ::s -1
    } else {
        set ::base [expr {$i * $cell_h}]
        set ::s 1
    }

    # devices
    mos nfet $pg_w $pg_l 1 $x_pg [cy [expr {($pgl_bot + $pgl_top) / 2}]]
    mos nfet $pg_w $pg_l 1 $x_pg [cy [expr {($pgr_bot + $pgr_top) / 2}]]
    mos nfet $pd_w $pd_l 2 $x_pd [cy [expr {($pd_bot + $pd_top) / 2}]]
    mos pfet $pu_w $pu_l 2 $x_pu [cy [expr {($pu_bot + $pu_top) / 2}]]

    # bitline, its via's height kept for the load bands' RBL stubs
    set y [cy [expr {($pgl_bot + $pgl_top) / 2}]]
    via $x_bl $y
    lappend ::bl_vias $y

    # storage node: left access device, pull-down and pull-up drains, right gates
    set pd_q [sd_x $x_pd $pd_l 2 2]
    set pu_q [sd_x $x_pu $pu_l 2 2]
    hwire li [cy [expr {($pgl_bot + $pgl_top) / 2}]] $pd_q [sd_x $x_pg $pg_l 1 0] 0.17
    rect li [expr {min($pd_q, $pu_q) - 0.085}] [cy [expr {$pd_top - 0.1}]] \
        [expr {max($pd_q, $pu_q) + 0.085}] [cy [expr {$pu_bot + 0.1}]]
    vwire poly $x_qg [cy [expr {$pd_top + 0.075}]] [cy $pu_bot] $pu_l
    polycon $x_qg [cy $v_q]
    hwire li [cy $v_q] [expr {$x_qg - 0.165}] [expr {max($pd_q, $pu_q) + 0.085}] 0.17

    # left gates on VDDA, the poly bent across from the pull-down to the pull-up pitch
    set g [gate_x $x_pd $pd_l 2 1]
    rect poly [expr {$g - $pd_l / 2}] [cy [expr {$pd_top + 0.075}]] \
        [expr {$x_vg + $pu_l / 2}] [cy [expr {$pu_bot - 0.075}]]
    vwire poly $x_vg [cy $pu_top] [cy $v_vg] $pu_l
    polycon $x_vg [cy $v_vg]
    set sd [sd_x $x_pu $pu_l 2 1]
    rect li [expr {$sd - 0.085}] [cy [expr {$v_vg - 0.085}]] [expr {$x_vg + 0.165}] [cy $cell_h]
    vwire li $sd [cy $pu_top] [cy $cell_h] 0.17

    # VDDA: pull-down and pull-up sources to the spine, right access device to the rail, its
    # outer side strapped on local interconnect to keep VDDA's metal from under the bitline
    rect m1 0 [cy $pd_bot] [expr {[sd_x $x_pd $pd_l 2 0] + 0.115}] [cy $cell_h]
    set sd0 [sd_x $x_pg $pg_l 1 0]
    rect li [expr {$sd0 - 0.085}] [cy [expr {$pgr_top - 0.05}]] \
        [expr {$x_bl + 0.085}] [cy [expr {$pgr_top + 0.17}]]
    vwire m1 $sd0 [cy $pgr_bot] [cy $cell_h]

    # pull-down source
    vwire m1 $x_pd [cy 0] [cy $pd_bot]

    # word line through both access gates
    vwire poly $x_pg [cy $v_rwl] [cy $pgl_bot] $pg_l
    vwire poly $x_pg [cy $pgl_top] [cy $pgr_bot] $pg_l
    polycon $x_pg [cy $v_rwl]
    if {$i >= $::first && $i <= $::last} {
        hwire li [cy $v_rwl] [expr {$x_rwl - 0.085}] $x_pg 0.17
        mcon $x_rwl [cy $v_rwl]
        via $x_rwl [cy $v_rwl]
    } else {
        vwire li $x_pg [cy 0] [cy $v_rwl] 0.17
    }
}

set bl_vias {}
for {set i 0} {$i < $cells} {incr i} {cell $i}

# rails: VSS on even boundaries from the VSS spine, VDDA between from the VDDA spine in its well, which
# takes in the pull-ups' own wells where their length pushes them past the cell's edge
set vss_x1 [expr {$spine_w + 0.14}]
set vdda_x2 [expr {$cell_w - $spine_w - 0.14}]
for {set i 0} {$i <= $cells} {incr i 2} {
    rail psd psc [expr {$i * $cell_h}] $vss_x1 $cell_w
}
for {set i 1} {$i < $cells} {incr i 2} {
    set y [expr {$i * $cell_h}]
    rail nsd nsc $y 0 $vdda_x2
    set reach [expr {$cell_h - $v_well}]
    rect nwell [expr {min(0, $x_pu - [half_width $pu_l 2] - 0.18)}] [expr {$y - $reach}] \
        [expr {$vdda_x2 - 0.07}] [expr {$y + $reach}]
}
rect m1 0 [expr {$cell_h - 0.24}] $spine_w [expr {$column_h - $cell_h + 0.24}]
rect m1 [expr {$cell_w - $spine_w}] -0.24 [expr {$x_tap - 0.2}] [expr {$column_h + 0.24}]
vrail psd psc $x_tap 0 $column_h

# bitline and replica word line
set y_bl [expr {($pgl_bot + $pgl_top) / 2}]
vwire m2 $x_bl $y_bl [expr {$column_h - $y_bl}] 0.14
set y_rwl1 [expr {$first * $cell_h + ($first % 2 ? $cell_h - $v_rwl : $v_rwl)}]
set y_rwl2 [expr {$last * $cell_h + ($last % 2 ? $cell_h - $v_rwl : $v_rwl)}]
vwire m2 $x_rwl $y_rwl1 $y_rwl2 0.14

# tap column with local interconnect alone, so that bars on metal 1 cross it
proc li_rail {tap contact x y1 y2} {
    rect $tap [expr {$x - 0.205}] [expr {$y1 + 0.25}] [expr {$x + 0.205}] [expr {$y2 - 0.25}]
    rect li [expr {$x - 0.165}] [expr {$y1 + 0.3}] [expr {$x + 0.165}] [expr {$y2 - 0.3}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.38}] [expr {$x + 0.085}] [expr {$y2 - 0.38}]
}

# a device with metal 1 on the top of its RBL diffusions and the bottom of the others; the generator's
# source diffusions are the odd ones
proc rbl_mos {type w l nf x y reach} {
    mos $type $w $l $nf $x $y $reach [dict create viasrc -$::rbl_cover viadrn +$::neighbour_cover]
}

# gates from a device's bottom down to a poly bar
proc gate_bar {x l nf y1 y2} {
    for {set j 0} {$j < $nf} {incr j} {
        vwire poly [gate_x $x $l $nf $j] $y1 $y2 $l
    }
    rect poly [expr {[gate_x $x $l $nf 0] - $l / 2}] [expr {$y2 - 0.135}] \
        [expr {[gate_x $x $l $nf [expr {$nf - 1}]] + $l / 2}] [expr {$y2 + 0.135}]
}

# One load band, the switches next to the column: RBL leaves the switches' odd diffusions at their
# top on metal 2, the load bar and the TM contacts stay below them, the capacitors sit past the well.
proc load_band {y count} {
    global cap_fw cap_l cap_nf unit_caps sw_fw switch_l switch_nf n_x1 p_x1 cap_x1 x_bl x_tap2
    global v_g v_load v_d0 v_rbl v_vss
    set nf [expr {$count * $switch_nf}]
    set x_n [expr {$n_x1 + [half_width $switch_l $nf]}]
    set x_p [expr {$p_x1 + [half_width $switch_l $nf]}]
    set y_g [expr {$y + $v_g}]
    set y_load [expr {$y + $v_load}]
    set y_sw [expr {$y + $v_d0 + $sw_fw / 2}]
    set reach [expr {max([half_width $switch_l $nf], $sw_fw / 2) + 1}]
    rbl_mos nfet $sw_fw $switch_l $nf $x_n $y_sw $reach
    rbl_mos pfet $sw_fw $switch_l $nf $x_p $y_sw $reach

    # switch diffusions: load down to the load bar, RBL through vias to the stub
    foreach x [list $x_n $x_p] {
        for {set j 0} {$j <= $nf} {incr j} {
            set sd [sd_x $x $switch_l $nf $j]
            if {$j % 2} {
                via $sd [expr {$y + $v_rbl}]
            } else {
                vwire m1 $sd $y_load [expr {$y + $v_d0 + 0.1}]
            }
        }
        gate_bar $x $switch_l $nf [expr {$y + $v_d0 + 0.1}] $y_g
        gatecon $x $y_g
    }
    hwire m2 [expr {$y + $v_rbl}] [expr {$x_bl - 0.07}] [sd_x $x_p $switch_l $nf [expr {$nf - 1}]] 0.14
    # a stub that lands beside a bitline via leaves a notch of RBL's own metal 2 under the spacing rule,
    # so the gap between them is filled
    foreach y_via $::bl_vias {
        set gap [expr {abs($y_via - ($y + $v_rbl))}]
        if {$gap > 1e-6 && $gap < 0.5} {
            rect m2 [expr {$x_bl - 0.16}] [expr {min($y_via, $y + $v_rbl) - 0.07}] [expr {$x_bl + 0.16}] \
                [expr {max($y_via, $y + $v_rbl) + 0.07}]
        }
    }

    # capacitors: gates on the load bar, diffusions up to the VSS bar
    set nc [expr {$count * $unit_caps * $cap_nf}]
    set x_c [expr {$cap_x1 + [half_width $cap_l $nc]}]
    mos nfet $cap_fw $cap_l $nc $x_c [expr {$y + $v_d0 + $cap_fw / 2}] \
        [expr {max([half_width $cap_l $nc], $cap_fw / 2) + 1}]
    for {set j 0} {$j < $nc} {incr j} {
        set g [gate_x $x_c $cap_l $nc $j]
        vwire poly $g $y_load [expr {$y + $v_d0}] $cap_l
        polycon $g $y_load
        mcon $g $y_load
    }
    for {set j 0} {$j <= $nc} {incr j} {
        vwire m1 [sd_x $x_c $cap_l $nc $j] [expr {$y + $v_d0 + $cap_fw - 0.1}] [expr {$y + $v_vss}]
    }
    hwire m1 [expr {$y + $v_vss}] [expr {[sd_x $x_c $cap_l $nc 0] - 0.115}] $x_tap2 0.23
    hwire m1 $y_load [expr {[sd_x $x_n $switch_l $nf 0] - 0.115}] \
        [expr {[gate_x $x_c $cap_l $nc [expr {$nc - 1}]] + 0.165}] 0.23
    return [list $x_n $x_p $y_g]
}

# precharge: two pfets on one diffusion, RBL in the middle up to its via, VDD down to the VDD bar,
# PREB gates joined below that
set y $block_y
rbl_mos pfet $pre_w $pre_l $pre_count $x_pre [expr {$y + $v_pre + $pre_w / 2}] 4
gate_bar $x_pre $pre_l $pre_count [expr {$y + $v_pre + 0.1}] [expr {$y + $v_preb}]
gatecon $x_pre [expr {$y + $v_preb}]
foreach j {0 2} {
    vwire m1 [sd_x $x_pre $pre_l 2 $j] [expr {$y + $v_vdd}] [expr {$y + $v_pre + 0.1}]
}
hwire m1 [expr {$y + $v_vdd}] [expr {[sd_x $x_pre $pre_l 2 0] - 0.115}] [expr {$x_vdd + 0.115}] 0.23
mcon $x_vdd [expr {$y + $v_vdd}]
set y_pre [expr {$y + $v_pre + $pre_w - 0.16}]
via $x_pre $y_pre
hwire m2 $y_pre [expr {$x_bl - 0.07}] $x_pre 0.14

# load bands, TMS0 first
set y [expr {$block_y + $pre_h}]
set tm_pins {}
foreach count $pairs {
    lappend tm_pins [load_band $y $count]
    set y [expr {$y + $unit_h}]
}
set y_top [expr {$y - $unit_h + $v_d0 + $sw_fw}]

# VDD well over the precharge and p switches, its taps beside them; VSS taps past the capacitors,
# joined to the column's along the bottom
li_rail nsd nsc $x_vdd [expr {$block_y + $v_vdd - 0.45}] [expr {$y_top + 0.25}]
rect nwell $well_x1 [expr {$block_y + $v_vdd - 0.38}] $well_x2 [expr {$y_top + 0.18}]
vrail psd psc $x_tap2 $block_y [expr {$block_y + $block_h}]
hwire m1 [expr {$block_y + $v_vss0}] $x_tap $x_tap2 0.23

# back to the origin
set top_h [expr {$column_h + 0.5}]
box values 0 0 [um [expr {$block_w + 1}]] [um [expr {$top_h + 1}]]
select area
move w [um 0]
move s [um 0]
select clear
set off 0.0

port_label RBL m2 $x_bl $y_pre
port_label RWL m2 $x_rwl $y_rwl1
port_label PREB m2 $x_pre [expr {$block_y + $v_preb}]
foreach i {0 1} {
    lassign [lindex $tm_pins $i] x_n x_p y_g
    port_label TMS$i m2 $x_n $y_g
    port_label TMS${i}B m2 $x_p $y_g
}
port_label VDDA m1 [expr {$spine_w / 2}] $cell_h
port_label VDD m1 $x_vdd [expr {$block_y + $v_vdd}]
port_label VSS m1 $x_tap 1.0

# save renames the cell after its path, so the GDS goes first
file mkdir build/layout
gds write build/layout/replica.gds
save build/layout/replica.mag
puts [format "replica: %.3f x %.3f um, cell %.3f x %.3f um, load block %.3f x %.3f um" \
    $block_w $column_h $cell_w $cell_h [expr {$block_w - $cell_w}] $block_h]
quit -noprompt
