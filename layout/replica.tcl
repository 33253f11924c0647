# sizes (um) and counts, as in cells/replica.sp
set cells 16
set k 4
set pd_w 1.26
set pd_l 0.15
set pg_w 0.42
set pg_l 0.20
set pu_w 0.42
set pu_l 0.25
set pre_w 2.0
set pre_l 0.15
set pre_count 2
set switch_w 5.0
set switch_l 0.15
set cap_w 5.0
set cap_l 1.0
set unit_caps 2
# fingers a device: the switch's odd diffusions are on RBL, its even ones on the load
set switch_nf 2
set cap_nf 2
set base_caps 0
# load units on TMS0 and TMS1
set units {1 2}

# the array's bitcell pitch
set cell_w 3.0
set cell_h 4.0

if {$k < 1 || $k >= $cells - 1} {error "replica.tcl: k must leave a dummy cell at each end"}
if {$pre_count != 2} {error "replica.tcl: the precharge is drawn as one two-finger device"}
if {$switch_nf % 2} {error "replica.tcl: a switch needs an even finger count"}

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

# load block columns: VSS taps, capacitors, n switch, precharge and p switch in the VDD well
set sw_fw [expr {$switch_w / $switch_nf}]
set cap_fw [expr {$cap_w / $cap_nf}]
set cap_fingers [expr {max($unit_caps, $base_caps) * $cap_nf}]
set sw_half [half_width $switch_l $switch_nf]
set x_tap [expr {$cell_w + 0.25}]
set x_cap [expr {$x_tap + 0.205 + 0.27 + [half_width $cap_l $cap_fingers]}]
set x_n [expr {$x_cap + [half_width $cap_l $cap_fingers] + 0.27 + $sw_half}]
set well_x1 [expr {$x_n + $sw_half + 0.34}]
set x_p [expr {$well_x1 + 0.18 + $sw_half}]
set x_rbl [sd_x $x_p $switch_l $switch_nf 1]
set x_p [expr {$x_p + max(0, $well_x1 + 0.18 + [half_width $pre_l $pre_count] - $x_rbl)}]
set x_rbl [sd_x $x_p $switch_l $switch_nf 1]
set x_tmsb [expr {$x_rbl + 0.42}]
set x_vdd [expr {max($x_p + $sw_half, $x_rbl + [half_width $pre_l $pre_count]) + 0.475}]
set x_vdd [expr {max($x_vdd, $x_tmsb + 0.54)}]
set well_x2 [expr {$x_vdd + 0.385}]
set block_w [expr {$well_x2 + 0.2}]

# load block rows: precharge band, then one band a load unit
set band_w [expr {max($cap_fw, $sw_fw)}]
set v_load 0.35
set v_d0 [expr {$v_load + 0.5}]
set v_d1 [expr {$v_d0 + $band_w}]
set v_top [expr {$v_d1 + 0.35}]
set v_g [expr {$v_top + 0.55}]
set unit_h [expr {$v_g + 0.45}]
set pre_h [expr {$v_d0 + $pre_w + 0.8}]
set n_units 0
foreach count $units {incr n_units $count}
set block_h [expr {$pre_h + ($n_units + ($base_caps > 0)) * $unit_h}]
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

    # bitline
    via $x_bl [cy [expr {($pgl_bot + $pgl_top) / 2}]]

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

for {set i 0} {$i < $cells} {incr i} {cell $i}

# rails: VSS on even boundaries from the VSS spine, VDDA between from the VDDA spine in its well
set vss_x1 [expr {$spine_w + 0.14}]
set vdda_x2 [expr {$cell_w - $spine_w - 0.14}]
for {set i 0} {$i <= $cells} {incr i 2} {
    rail psd psc [expr {$i * $cell_h}] $vss_x1 $cell_w
}
for {set i 1} {$i < $cells} {incr i 2} {
    set y [expr {$i * $cell_h}]
    rail nsd nsc $y 0 $vdda_x2
    set reach [expr {$cell_h - $v_well}]
    rect nwell 0 [expr {$y - $reach}] [expr {$vdda_x2 - 0.07}] [expr {$y + $reach}]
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

# one load band: capacitors on the load bar, VSS bar over them; with a switch, the switch pair
# from the RBL bar to the load bar and its gates at the top, else the load bar on RBL
proc gate_bar {x y1 y2 nf} {
    global switch_l
    for {set j 0} {$j < $nf} {incr j} {
        vwire poly [gate_x $x $switch_l $nf $j] $y1 $y2 $switch_l
    }
    rect poly [expr {[gate_x $x $switch_l $nf 0] - $switch_l / 2}] [expr {$y2 - 0.135}] \
        [expr {[gate_x $x $switch_l $nf [expr {$nf - 1}]] + $switch_l / 2}] [expr {$y2 + 0.135}]
}
proc load_band {y caps switched} {
    global cap_fw cap_l cap_nf sw_fw switch_l switch_nf x_tap x_cap x_n x_p x_rbl x_tmsb
    global v_load v_d0 v_top v_g
    set nf [expr {$caps * $cap_nf}]
    set y_load [expr {$y + $v_load}]
    set y_top [expr {$y + $v_top}]
    set y_g [expr {$y + $v_g}]
    mos nfet $cap_fw $cap_l $nf $x_cap [expr {$y + $v_d0 + $cap_fw / 2}] \
        [expr {max([half_width $cap_l $nf], $cap_fw / 2) + 1}]
    for {set j 0} {$j < $nf} {incr j} {
        set g [gate_x $x_cap $cap_l $nf $j]
        vwire poly $g $y_load [expr {$y + $v_d0}] $cap_l
        polycon $g $y_load
        mcon $g $y_load
    }
    for {set j 0} {$j <= $nf} {incr j} {
        vwire m1 [sd_x $x_cap $cap_l $nf $j] [expr {$y + $v_d0 + $cap_fw - 0.1}] $y_top
    }
    hwire m1 $y_top $x_tap [expr {[sd_x $x_cap $cap_l $nf $nf] + 0.115}] 0.23
    set x1 [expr {[gate_x $x_cap $cap_l $nf 0] - 0.165}]
    if {!$switched} {
        hwire m1 $y_load $x1 [expr {$x_rbl + 0.16}] 0.23
        via $x_rbl $y_load
        return
    }

    # switch pair: load on the even diffusions, down to the load bar; RBL on the odd, up to the RBL bar
    set y_sw [expr {$y + $v_d0 + $sw_fw / 2}]
    set sw_bot [expr {$y + $v_d0 + 0.1}]
    set sw_top [expr {$y + $v_d0 + $sw_fw - 0.1}]
    set reach [expr {max([half_width $switch_l $switch_nf], $sw_fw / 2) + 1}]
    mos nfet $sw_fw $switch_l $switch_nf $x_n $y_sw $reach
    mos pfet $sw_fw $switch_l $switch_nf $x_p $y_sw $reach
    foreach x [list $x_n $x_p] {
        for {set j 0} {$j <= $switch_nf} {incr j} {
            if {$j % 2} {
                vwire m1 [sd_x $x $switch_l $switch_nf $j] $sw_top $y_top
            } else {
                vwire m1 [sd_x $x $switch_l $switch_nf $j] $y_load $sw_bot
            }
        }
    }
    hwire m1 $y_load $x1 [expr {[sd_x $x_p $switch_l $switch_nf $switch_nf] + 0.115}] 0.23
    via $x_cap $y_load
    hwire m1 $y_top [expr {[sd_x $x_n $switch_l $switch_nf 1] - 0.115}] \
        [expr {[sd_x $x_p $switch_l $switch_nf [expr {$switch_nf - 1}]] + 0.115}] 0.23
    via $x_rbl $y_top

    # gates, TMS through the middle, TMSB out to the right
    gate_bar $x_n [expr {$sw_top + 0.1}] $y_g $switch_nf
    gatecon $x_n $y_g
    gate_bar $x_p [expr {$sw_top + 0.1}] $y_g $switch_nf
    polycon $x_rbl $y_g
    hwire li $y_g $x_rbl [expr {$x_tmsb + 0.085}] 0.17
    mcon $x_tmsb $y_g
    via $x_tmsb $y_g
}

# precharge: two pfets on one diffusion, RBL in the middle, PREB gates joined below
set y $block_y
set y_pre [expr {$y + $v_d0 + $pre_w / 2}]
mos pfet $pre_w $pre_l $pre_count $x_rbl $y_pre
foreach j {0 1} {
    vwire poly [gate_x $x_rbl $pre_l 2 $j] [expr {$y + $v_load}] [expr {$y + $v_d0}] $pre_l
}
rect poly [expr {[gate_x $x_rbl $pre_l 2 0] - $pre_l / 2}] [expr {$y + $v_load - 0.135}] \
    [expr {[gate_x $x_rbl $pre_l 2 1] + $pre_l / 2}] [expr {$y + $v_load + 0.135}]
gatecon $x_rbl [expr {$y + $v_load}]
set y_vdd [expr {$y + $v_d0 + $pre_w + 0.35}]
foreach j {0 2} {
    vwire m1 [sd_x $x_rbl $pre_l 2 $j] [expr {$y + $v_d0 + $pre_w - 0.1}] $y_vdd
}
hwire m1 $y_vdd [expr {[sd_x $x_rbl $pre_l 2 0] - 0.115}] $x_vdd 0.23
via $x_rbl $y_pre
hwire m2 $y_pre $x_bl $x_rbl
set y_preb [expr {$y + $v_load}]

# load bands: the base load on RBL, then the units of each TM select
set y [expr {$y + $pre_h}]
if {$base_caps > 0} {
    load_band $y $base_caps 0
    set y [expr {$y + $unit_h}]
}
set y_tms {}
foreach count $units {
    set y1 $y
    for {set u 0} {$u < $count} {incr u} {
        load_band $y $unit_caps 1
        set y [expr {$y + $unit_h}]
    }
    set y2 [expr {$y - $unit_h}]
    if {$count > 1} {
        vwire m2 $x_cap [expr {$y1 + $v_load}] [expr {$y2 + $v_load}] 0.2
        vwire m2 $x_n [expr {$y1 + $v_g}] [expr {$y2 + $v_g}] 0.2
        vwire m2 $x_tmsb [expr {$y1 + $v_g}] [expr {$y2 + $v_g}] 0.2
    }
    lappend y_tms [expr {$y1 + $v_g}]
}
set y_end [expr {$y - $unit_h + $v_top}]
vwire m2 $x_rbl $y_pre $y_end 0.2

# VDD well with its tap column
rect nwell $well_x1 [expr {$block_y + $v_d0 - 0.18}] $well_x2 [expr {$y - $unit_h + $v_d1 + 0.18}]
vrail nsd nsc $x_vdd [expr {$block_y + $v_d0 - 0.25}] [expr {$y - $unit_h + $v_d1 + 0.25}]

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
port_label PREB m2 $x_rbl $y_preb
port_label TMS0 m2 $x_n [lindex $y_tms 0]
port_label TMS0B m2 $x_tmsb [lindex $y_tms 0]
port_label TMS1 m2 $x_n [lindex $y_tms 1]
port_label TMS1B m2 $x_tmsb [lindex $y_tms 1]
port_label VDDA m1 [expr {$spine_w / 2}] $cell_h
port_label VDD m1 $x_vdd [expr {$block_y + 1.0}]
port_label VSS m1 $x_tap 1.0

# save renames the cell after its path, so the GDS goes first
file mkdir build/layout
gds write build/layout/replica.gds
save build/layout/replica.mag
puts [format "replica: %.3f x %.3f um, cell %.3f x %.3f um, load block %.3f x %.3f um" \
    $block_w $column_h $cell_w $cell_h [expr {$block_w - $cell_w}] $block_h]
quit -noprompt
