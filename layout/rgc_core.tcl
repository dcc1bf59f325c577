# Lengths are in um.
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# SIZES
# MOS: W and fingers of one half, drawn as equal units. Resistors: W and L of one half,
# as parallel units or series segments. RR, MR and the MIMs are single devices of the core.
set sizes {
    M1  {W 120  L 0.13 fingers 24 units 4}
    MB  {W 48   L 0.13 fingers 24 units 4}
    RD  {W 4    L 3.75 units 2}
    RS  {W 4    L 5.9  units 2}
    RB  {W 1    L 2.2  units 1}
    RB1 {W 0.5  L 12.2 segments 2}
    RB2 {W 0.5  L 90   segments 2}
    RBB {W 0.5  L 56   segments 2}
    RR  {W 104  L 3.75 units 4}
    MR  {W 453  L 1    fingers 24 units 2}
    CC  {W 50   L 50}
    CB  {W 26   L 26}
    CG  {W 15   L 15}
    CV  {W 15.4 L 15.4}
    CF  {W 40.8 L 40.8}
}

# ORDER AND NETS
# A is the signal half, B the dummy half.
set mos_order {A B A B B A B A}
set res_order {A B B A}
set halves {A sig B ref}

# Top plate first, as LVS reads the first terminal.
set plates {
    CC {a g}
    CB {x b}
    CG {d_ref vss}
    CV {d_ref vdd}
    CF {d_ref ripple}
}

# Floorplan, bottom to top: bus rows (net and width) and device rows (height)
set floorplan {
    buses {a_sig 0.5 a_ref 0.5 b_sig 0.5 b_ref 0.5}
    row {MB 3.4}
    buses {vss 0.8}
    row {RS 7.3}
    buses {x_ref 0.8 x_sig 0.8}
    row {M1 6.4}
    buses {g_sig 0.5 g_ref 0.5 d_ref 0.8 d_sig 0.8}
    row {RD 5.0}
    buses {vdd 0.8}
}

# Resistor units sit between MOS units, on these slot boundaries.
set res_slots {-2 -1 1 2}

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]

# HELPERS
proc size {device key} {
    return [dict get $::sizes $device $key]
}

proc net {name part} {
    return ${name}_[dict get $::halves $part]
}

# Metal4 columns are claimed once, so that no two vertical wires meet. A pair sits at
# the same distance either side of the centre, the nearest free one at or beyond offset.
proc free {x} {
    foreach used $::columns {
        if {abs($used - $x) < 0.9} {return 0}
    }
    return 1
}

proc claim {x} {
    if {![free $x]} {error "metal4 column at $x is taken"}
    lappend ::columns $x
    return $x
}

proc claim_pair {offset} {
    while {![free [expr {$::center - $offset}]] || ![free [expr {$::center + $offset}]]} {
        set offset [expr {$offset + 0.1}]
    }
    claim [expr {$::center - $offset}]
    claim [expr {$::center + $offset}]
    return $offset
}
set columns {}

# DEVICE CELLS
# Via1 covers only the middle of each source and drain column, so drain and source Metal2
# do not run side by side along the fingers (x to d coupling).
proc nmos_cell {device finger_width fingers gate_side {via_cover 20}} {
    set top [expr {$gate_side eq "top"}]
    return [magic::gencell_makecell sg13g2::sg13_lv_nmos w $finger_width l [size $device L] nf $fingers \
        guard 0 topc $top botc [expr {!$top}] conn_gates 1 full_metal 1 viagate 0 \
        viasrc $via_cover viadrn $via_cover doports 0]
}

# TOP CELL
load rgc_core -silent
box values 0 0 0 0

# ROWS
set y 0
foreach {kind items} $floorplan {
    foreach {name width} $items {
        if {$kind eq "row"} {
            set row_start($name) $y
            set y [expr {$y + $width}]
        } else {
            set bus($name) [expr {$y + $width / 2.0}]
            set bus_width($name) $width
            set y [expr {$y + $width + 0.4}]
        }
    }
}

# COLUMN GRID
set pitch 0.51
set gap 0.84
set unit_fingers [expr {[size M1 fingers] / [size M1 units]}]
set unit_half [expr {$unit_fingers * $pitch / 2.0 + 0.15}]
set slot [expr {2 * $unit_half + $gap}]
set dummy_offset [expr {$unit_half + $gap + $pitch + 0.15}]
set center 0.0
proc slot_x {index count spacing} {
    return [expr {$::center + ($index - ($count - 1) / 2.0) * $spacing}]
}
set array_left [expr {[slot_x 0 8 $slot] - $dummy_offset - $pitch - 1.0}]
set array_right [expr {-$array_left}]
set ring_left [expr {$array_left - 0.6}]
set ring_right [expr {$array_right + 0.6}]

# MOS ROWS
# Odd columns are drains and even ones sources. The gate strap is tapped at columns 2 and 4,
# whose sources leave on the far side, so gate and drain columns never cross.
proc mos_row {device y gate_side drain gate source} {
    set fingers [expr {[size $device fingers] / [size $device units]}]
    set finger_width [expr {double([size $device W]) / [size $device fingers]}]
    set cell [nmos_cell $device $finger_width $fingers $gate_side]
    set sign [expr {$gate_side eq "top" ? 1 : -1}]
    set strap [expr {$y + $sign * ($finger_width / 2.0 + 0.125)}]
    set gate_y [expr {$y + $sign * ($finger_width / 2.0 + 0.4)}]
    set count [llength $::mos_order]
    set index 0
    foreach part $::mos_order {
        set x [slot_x $index $count $::slot]
        place $cell $x $y
        for {set column 0} {$column <= $fingers} {incr column} {
            set cx [expr {$x + ($column - $fingers / 2.0) * $::pitch}]
            set name [net [expr {$column % 2 ? $drain : $source}] $part]
            if {$name eq "vss_[dict get $::halves $part]"} {set name vss}
            vwire metal2 $cx $y $::bus($name) 0.2
            via 2 $cx $::bus($name)
        }
        foreach column {2 4} {
            set cx [expr {$x + ($column - $fingers / 2.0) * $::pitch}]
            rect metal1 [expr {$cx - 0.17}] [expr {$strap - $sign * 0.08}] [expr {$cx + 0.17}] [expr {$gate_y + $sign * 0.17}]
            via 1 $cx $gate_y
            set name [net $gate $part]
            vwire metal2 $cx $gate_y $::bus($name) 0.2
            via 2 $cx $::bus($name)
        }
        incr index
    }

    # End dummies: metal1 over the whole device ties drain, gate and source to the ring.
    set dummy [nmos_cell $device $finger_width 2 $gate_side 0]
    set low [expr {$y - $finger_width / 2.0 - 0.1}]
    set high [expr {$y + $finger_width / 2.0 + 0.21}]
    if {$sign < 0} {
        set low [expr {$y - $finger_width / 2.0 - 0.21}]
        set high [expr {$y + $finger_width / 2.0 + 0.1}]
    }
    foreach side {-1 1} {
        set x [expr {$::center + $side * ([slot_x [expr {$count - 1}] $count $::slot] - $::center + $::dummy_offset)}]
        place $dummy $x $y
        rect metal1 [expr {$x - $side * ($::pitch + 0.13)}] $low [expr {$side < 0 ? $::ring_left : $::ring_right}] $high
    }
}

set finger_mb [expr {double([size MB W]) / [size MB fingers]}]
mos_row MB [expr {$row_start(MB) + 0.3 + $finger_mb / 2.0 + 0.58}] bottom a b vss
set finger_m1 [expr {double([size M1 W]) / [size M1 fingers]}]
mos_row M1 [expr {$row_start(M1) + 0.3 + $finger_m1 / 2.0 + 0.095}] top d g x

# RESISTOR ROWS
# Parallel units on the slot boundaries, where their stubs pass between MOS columns
proc res_row {device top bottom} {
    set width [expr {double([size $device W]) / [size $device units]}]
    set length [size $device L]
    set cell [rppd_cell $width $length 1]
    set y [expr {$::row_start($device) + $length / 2.0 + 0.63}]
    set pad [expr {$length / 2.0 + 0.24}]
    foreach part $::res_order boundary $::res_slots {
        set x [expr {$::center + $boundary * $::slot}]
        place $cell $x $y
        foreach {side name} [list 1 $top -1 $bottom] {
            if {$name ne "vss" && $name ne "vdd"} {set name [net $name $part]}
            vwire metal2 $x [expr {$y + $side * $pad}] $::bus($name) 0.36
            via 2 $x $::bus($name)
        }
    }
    return $y
}

set y_rs [res_row RS x vss]
res_row RD vdd d

# BIAS RESISTORS
# Each resistor is a serpentine of equal strips with its ends at the bottom; the two halves
# of a pair sit side by side in the same orientation.
set strip_pitch 0.98
set block_bottom [expr {$bus(vdd) + 1.6}]
set x [expr {$array_left + 1.0}]
set ends {}
set longest 0
foreach {device low high} {RB1 vdd g RB2 g vss RBB vbmb b} {
    set segments [size $device segments]
    set length [expr {double([size $device L]) / $segments}]
    set cell [rppd_cell [size $device W] $length $segments]
    set longest [expr {max($longest, $length)}]
    foreach part {A B} {
        set first [expr {$x + $strip_pitch / 2.0}]
        set middle [expr {$x + $segments * $strip_pitch / 2.0}]
        set y [expr {$block_bottom + $length / 2.0}]
        place $cell $middle $y
        for {set strip 0} {$strip < $segments - 1} {incr strip} {
            set end [expr {$strip % 2 ? -1 : 1}]
            set pad_y [expr {$y + $end * ($length / 2.0 + 0.24)}]
            set left [expr {$first + $strip * $strip_pitch}]
            hwire metal1 [expr {$left - 0.23}] [expr {$left + $strip_pitch + 0.23}] $pad_y 0.29
        }
        set pad_y [expr {$y - $length / 2.0 - 0.24}]
        lappend ends $low $part $first $pad_y $high $part [expr {$first + ($segments - 1) * $strip_pitch}] $pad_y
        set x [expr {$x + $segments * $strip_pitch + 0.6}]
    }
    set x [expr {$x + 0.6}]
}
set block_top [expr {$block_bottom + $longest + 0.5}]

set vbmb_ends {}
foreach {name part x pad_y} $ends {
    switch -- $name {
        vdd {
            via 1 $x $pad_y
            vwire metal2 $x $pad_y $bus(vdd) 0.36
            via 2 $x $bus(vdd)
        }
        vbmb {
            lappend vbmb_ends $x
            via 1 $x $pad_y
            vwire metal2 $x $pad_y [expr {$pad_y - 0.65}] 0.36
        }
        default {
            if {$name ne "vss"} {set name [net $name $part]}
            claim $x
            stack $x $pad_y 1 4
            vwire metal4 $x $pad_y $bus($name) 0.4
            via 3 $x $bus($name)
        }
    }
}
# The vbmb link passes over RD's vdd vias, with M2.b to spare on both sides.
set vbmb_y [expr {$pad_y - 0.65}]
hwire metal2 [lindex $vbmb_ends 0] [lindex $vbmb_ends end] $vbmb_y 0.36

# RB: one unit of each half at the ends of the RS row, mirrored about the centre.
set rb_cell [rppd_cell [size RB W] [size RB L] 1]
set rb_pad [expr {[size RB L] / 2.0 + 0.24}]
set rs_reach [expr {[lindex $res_slots end] * $slot + [size RS W] / [size RS units] / 2.0}]
set rb_offset [claim_pair [expr {$rs_reach + 2.5}]]
foreach part {A B} side {-1 1} {
    set x [expr {$center + $side * $rb_offset}]
    place $rb_cell $x $y_rs
    set top [expr {$y_rs + $rb_pad}]
    set bottom [expr {$y_rs - $rb_pad}]
    stack $x $top 2 4
    vwire metal4 $x $top $bus(vdd) 0.4
    via 3 $x $bus(vdd)
    stack $x $bottom 2 4
    vwire metal4 $x $bottom $bus([net a $part]) 0.4
    via 3 $x $bus([net a $part])
}

# BUSES
foreach name [array names bus] {
    hwire metal3 $array_left $array_right $bus($name) $bus_width($name)
}

# SUBSTRATE RING
set ring_bottom [expr {$bus(a_sig) - 1.6}]
set ring_top [expr {$block_top + 1.2}]
box values [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um \
    [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um
sg13g2::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
foreach x [list [expr {$array_left + 0.3}] [expr {$array_right - 0.3}]] {
    stack $x $bus(vss) 2 3
    rect metal1 $x [expr {$bus(vss) - 0.25}] [expr {$x < 0 ? $ring_left : $ring_right}] [expr {$bus(vss) + 0.25}]
    via 1 $x $bus(vss)
}

# MIM CAPACITORS
# Cb beside the array on each side, Cc below each half.
proc mim {device part x y} {
    set cell [mim_cell [size $device W] [size $device L]]
    place $cell $x $y
    lassign [dict get $::plates $device] top bottom
    if {$part ne ""} {
        set top [net $top $part]
        set bottom [net $bottom $part]
    }
    return [list $top $bottom]
}

set stack_lane 2.2
foreach part {A B} side {-1 1} {
    set edge [expr {$side < 0 ? $ring_left : $ring_right}]
    set half_width [expr {[size CB W] / 2.0}]
    set x [expr {$edge + $side * (2 * $stack_lane + 1.0 + $half_width + 0.6)}]
    set y [expr {$bus(b_sig) - 2.0 + $half_width}]
    lassign [mim CB $part $x $y] top bottom
    set top_x [expr {$edge + $side * $stack_lane}]
    set bottom_x [expr {$edge + $side * (2 * $stack_lane)}]
    hwire metal3 [expr {$side < 0 ? $array_left : $array_right}] $top_x $bus($top) $bus_width($top)
    stack $top_x $bus($top) 3 6
    hwire metal6 $top_x [expr {$x - $side * ($half_width - 1.0)}] $bus($top) 1.7
    hwire metal3 [expr {$side < 0 ? $array_left : $array_right}] $bottom_x $bus($bottom) $bus_width($bottom)
    stack $bottom_x $bus($bottom) 3 5
    hwire metal5 $bottom_x [expr {$x - $side * $half_width}] $bus($bottom) 1.0
    if {$part eq "A"} {set inp_x [expr {$top_x - $side * 1.2}]}
}

# g crosses the array on TopMetal1 and drops to a Metal5 tab of the bottom plate above the
# MIM, where its TopMetal1 keeps TM1.b from the top plate.
set cc_g [claim_pair 6.0]
set cc_a [claim_pair 10.0]
foreach part {A B} side {-1 1} {
    set half_width [expr {[size CC W] / 2.0}]
    set x [expr {$center + $side * ($half_width + 1.0)}]
    set y [expr {$ring_bottom - 1.2 - $half_width - 0.6}]
    lassign [mim CC $part $x $y] top bottom
    set top_x [expr {$center + $side * $cc_a}]
    stack $top_x $bus($top) 3 6
    vwire metal6 $top_x $bus($top) [expr {$y + $half_width - 1.0}] 1.7
    set bottom_x [expr {$center + $side * $cc_g}]
    set bottom_y [expr {$ring_bottom + 0.5}]
    stack $bottom_x $bus($bottom) 3 6
    vwire metal6 $bottom_x $bus($bottom) $bottom_y 1.7
    via 5 $bottom_x $bottom_y
    vwire metal5 $bottom_x [expr {$y + $half_width}] $bottom_y 1.0
}

# REFERENCE FILTER
# CF spans the right of the cell above the vdd bus, over RR, with CG and CV on it. MR sits left
# of the ring in a substrate ring of its own. Magic keeps Via4 0.81 um clear of a MIM (MIM.i),
# so Metal4 reaches a bottom plate only through a Metal5 tab outside the MIM.
set side_edge [expr {$ring_right + 2 * $stack_lane + 2.2 + [size CB W]}]
set filter_bottom [expr {$bus(vdd) + 1.2}]

set cf_right $side_edge
set cf_left [expr {$cf_right - [size CF W] - 1.2}]
set cf_top [expr {$filter_bottom + [size CF L] + 1.2}]
lassign [mim CF "" [expr {($cf_left + $cf_right) / 2.0}] [expr {($filter_bottom + $cf_top) / 2.0}]] top bottom

set cg_bottom [expr {$cf_top + 1.6}]
set cg_right [expr {$cf_left + [size CG W] + 1.2}]
set cg_top [expr {$cg_bottom + [size CG L] + 1.2}]
mim CG "" [expr {($cf_left + $cg_right) / 2.0}] [expr {($cg_bottom + $cg_top) / 2.0}]

set cv_left [expr {$cg_right + 1.6}]
set cv_right [expr {$cv_left + [size CV W] + 1.2}]
set cv_top [expr {$cg_bottom + [size CV L] + 1.2}]
mim CV "" [expr {($cv_left + $cv_right) / 2.0}] [expr {($cg_bottom + $cv_top) / 2.0}]

# d_ref from its bus to the top plates of CF, CG and CV
set top_x [expr {$ring_right + $stack_lane}]
hwire metal3 $array_right $top_x $bus($top) $bus_width($top)
stack $top_x $bus($top) 3 6
vwire metal6 $top_x $bus($top) [expr {$filter_bottom + 2.0}] 1.7
foreach {left right} [list $cf_left $cg_right $cv_left $cv_right] {
    rect metal6 [expr {$left + 2.0}] [expr {$cf_top - 1.2}] [expr {$right - 2.0}] [expr {$cg_bottom + 1.2}]
}

# vss: two columns beside the ring rise from the vss bus, the inner one to a Metal5 link into
# CG's bottom plate, the outer one to the source and drain straps of MR.
set vss_inner [expr {$ring_left - 1.0}]
set vss_outer [expr {$ring_left - 3.3}]
set link_bottom [expr {$cg_bottom + 0.5}]
set link_top [expr {$cg_top - 0.5}]
hwire metal3 $array_left [expr {$ring_left - 3.8}] $bus(vss) $bus_width(vss)
foreach {x width} [list $vss_inner 1.4 $vss_outer 1.0] {
    via_area 3 [expr {$x - $width / 2.0}] [expr {$bus(vss) - 0.4}] [expr {$x + $width / 2.0}] [expr {$bus(vss) + 0.4}]
}
rect metal4 [expr {$vss_inner - 0.7}] $bus(vss) [expr {$vss_inner + 0.7}] $link_top
via_area 4 [expr {$vss_inner - 0.7}] $link_bottom [expr {$vss_inner + 0.7}] $link_top
rect metal5 [expr {$vss_inner - 0.7}] $link_bottom [expr {$cf_left + 1.0}] $link_top

# RR
# Four wide units stacked right of the ring, the lowest one's head on the vdd bus. Neighbouring
# units share a strap, vdd on the outer and middle ones and ripple on the other two. A Metal4
# bar joins the vdd straps at the right end, and another joins the ripple straps at the left.
set units [size RR units]
set rr_width [expr {double([size RR W]) / $units}]
set rr_half [expr {$rr_width / 2.0}]
set rr_head [expr {[size RR L] / 2.0 + 0.215}]
set rr_pitch [expr {[size RR L] + 1.55}]  ;# EXTBlock 0.31 apart
set rr_x [expr {$ring_right + 3.4 + $rr_half}]
set rr_y [expr {$bus(vdd) + $rr_head}]
set rr_cell [rppd_cell $rr_width [size RR L] 1]
for {set unit 0} {$unit < $units} {incr unit} {
    place $rr_cell $rr_x [expr {$rr_y + $unit * $rr_pitch}]
}

set bar_left [expr {$rr_x - $rr_half - 2.0}]
set bar_right [expr {$rr_x + $rr_half + 0.5}]
set strap_top [expr {$rr_y + ($units - 1) * $rr_pitch + $rr_head + 0.6}]
set ripple_straps {}
hwire metal3 $array_right [expr {$bar_right + 1.5}] $bus(vdd) 1.6
rect metal4 $bar_right [expr {$bus(vdd) - 0.8}] [expr {$bar_right + 1.5}] $strap_top
for {set strap 0} {$strap <= $units} {incr strap} {
    set low [expr {$strap == 0 ? $rr_y - $rr_head - 0.3 : $rr_y + ($strap - 1) * $rr_pitch + $rr_head - 0.2}]
    set high [expr {$strap == $units ? $strap_top : $rr_y + $strap * $rr_pitch - $rr_head + 0.2}]
    rect metal2 [expr {$rr_x - $rr_half}] $low [expr {$rr_x + $rr_half}] $high
    via_area 2 [expr {$rr_x - $rr_half + 0.2}] $low [expr {$rr_x + $rr_half - 0.2}] $high
    if {$strap % 2} {
        via_area 3 [expr {$rr_x - $rr_half + 0.5}] $low [expr {$rr_x + $rr_half - 0.5}] $high
        rect metal4 $bar_left $low [expr {$rr_x + $rr_half - 0.5}] $high
        lappend ripple_straps $low $high
    } else {
        rect metal3 [expr {$rr_x - $rr_half}] $low [expr {$bar_right + 1.5}] $high
        via_area 3 $bar_right $low [expr {$bar_right + 1.5}] $high
    }
}

# ripple: the RR bar runs on Metal4 under CF to a Metal5 tab of CF's bottom plate, and a Metal5
# strap takes the tab across the ring to MR's gates.
set tab_left [expr {$cf_left - 4.6}]
set ripple_low [lindex $ripple_straps 0]
set ripple_high [lindex $ripple_straps end]
rect metal4 $tab_left $ripple_low [expr {$bar_left + 1.5}] $ripple_high
rect metal5 $tab_left $ripple_low $cf_left [expr {$cf_top - 4.0}]
via_area 4 [expr {$tab_left + 0.2}] $ripple_low [expr {$cf_left - 0.3}] $ripple_high

# vdd: the RR bar rises on Metal4 to a Metal5 tab of CV's bottom plate, right of CV.
set vdd_tab_top [expr {$link_bottom + 3.0}]
rect metal4 $bar_right $strap_top [expr {$bar_right + 1.5}] $vdd_tab_top
via_area 4 $bar_right $link_bottom [expr {$bar_right + 1.5}] $vdd_tab_top
rect metal5 [expr {$cv_right - 1.0}] $link_bottom $side_edge $vdd_tab_top

# MR
# Units stacked upwards, gates strapped on top and tapped up to a Metal2 line that runs left to
# a Metal3 spine. Sources and drains share a Metal2 strap across the middle of each unit, which
# runs right to the outer vss column and ties the block's substrate ring on its way.
set units [size MR units]
set fingers [expr {[size MR fingers] / $units}]
set finger_width [expr {double([size MR W]) / [size MR fingers]}]
set mr_cell [nmos_cell MR $finger_width $fingers top]
set mr_half [expr {$fingers * ([size MR L] + 0.38) / 2.0 + 0.2}]
set mr_pitch [expr {$finger_width + 2.2}]
set mr_x [expr {$vss_outer - 2.2 - $mr_half}]
set mr_ring_left [expr {$mr_x - $mr_half - 1.0}]
set mr_ring_right [expr {$mr_x + $mr_half + 1.0}]
set mr_ring_bottom [expr {$filter_bottom + 0.5}]
set mr_ring_top [expr {$mr_ring_bottom + $units * $mr_pitch + 0.6}]
set spine [expr {$mr_ring_left - 1.2}]
for {set unit 0} {$unit < $units} {incr unit} {
    set y [expr {$mr_ring_bottom + 1.2 + $finger_width / 2.0 + $unit * $mr_pitch}]
    place $mr_cell $mr_x $y
    set strap [expr {$y + $finger_width / 2.0 + 0.125}]
    set gate_y [expr {$y + $finger_width / 2.0 + 0.4}]
    for {set column 0} {$column < $fingers} {incr column 2} {
        set cx [expr {$mr_x + ($column + 0.5 - $fingers / 2.0) * ([size MR L] + 0.38)}]
        rect metal1 [expr {$cx - 0.17}] [expr {$strap - 0.08}] [expr {$cx + 0.17}] [expr {$gate_y + 0.17}]
        via 1 $cx $gate_y
    }
    hwire metal2 $spine [expr {$mr_x + $mr_half}] $gate_y 0.5
    via 2 $spine $gate_y
    rect metal2 [expr {$mr_x - $mr_half}] [expr {$y - 1.8}] $vss_outer [expr {$y + 1.6}]
    via 1 [expr {$mr_ring_right - 0.15}] $y
    stack $vss_outer $y 2 4
    set spine_top $gate_y
}
rect metal4 [expr {$vss_outer - 0.5}] $bus(vss) [expr {$vss_outer + 0.5}] $y
set middle [expr {($mr_ring_bottom + $mr_ring_top) / 2.0}]
box values ${mr_x}um ${middle}um ${mr_x}um ${middle}um
sg13g2::guard_ring [expr {$mr_ring_right - $mr_ring_left}] [expr {$mr_ring_top - $mr_ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]

set strap_y [expr {$ripple_low + 1.5}]
vwire metal3 $spine $strap_y $spine_top 0.6
stack $spine $strap_y 3 5
rect metal5 [expr {$spine - 0.5}] $ripple_low $tab_left [expr {$ripple_low + 3.0}]

# PORTS
port_label inp metal3 $inp_x $bus(x_sig)
port_label vss metal3 [expr {$array_left + 0.5}] $bus(vss)
port_label vdd metal3 [expr {$array_right - 0.5}] $bus(vdd)
port_label d_sig metal3 [expr {$array_right - 0.5}] $bus(d_sig)
port_label d_ref metal3 [expr {$array_right - 0.5}] $bus(d_ref)
port_label vbmb metal2 [expr {([lindex $vbmb_ends 0] + [lindex $vbmb_ends end]) / 2.0}] $vbmb_y
set index 0
foreach name {vdd vss inp d_sig d_ref vbmb} {
    port $name index [incr index]
}

# OUTPUT
select top cell
drc catchup
puts "DRC errors in Magic: [drc listall count total]"
writeall force
gds write rgc_core
quit -noprompt
