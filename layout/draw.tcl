# Lengths are in um.

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    if {$level < 5} {
        rect $lower [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        rect $upper [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        rect via$level [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
    } else {
        rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# Magic cuts a via drawn over an area into an array.
proc via_area {level x1 y1 x2 y2} {
    set inset [expr {$level < 5 ? 0.1 : 0.35}]
    rect metal$level $x1 $y1 $x2 $y2
    rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICE CELLS
# One cell for each set of parameters
proc finger_pitch {length} {
    return [expr {$length + 0.38}]
}

# contact_cover is the share of each source and drain column that is contacted and under Metal1.
proc mos_cell {type finger_width length fingers gate_side {via_cover 20} {contact_cover 100}} {
    set key [list $type $finger_width $length $fingers $gate_side $via_cover $contact_cover]
    if {![info exists ::cells($key)]} {
        set top [expr {$gate_side eq "top"}]
        set ::cells($key) [magic::gencell_makecell sg13g2::sg13_lv_$type w $finger_width l $length nf $fingers \
            guard 0 topc $top botc [expr {!$top}] conn_gates 1 full_metal 1 viagate 0 diffcov $contact_cover \
            viasrc $via_cover viadrn $via_cover doports 0]
    }
    return $::cells($key)
}

# rppd needs bar 0: bar contacts break CntB.h1.
# Narrow strips get no via1 from the generator, whose Metal2 pads would be under M2.d.
proc rppd_cell {width length count} {
    set key [list rppd $width $length $count]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::rppd w $width l $length nx $count guard 0 bar 0 \
            doports 0 vias [expr {$width >= 1.0}]]
    }
    return $::cells($key)
}

proc mim_cell {width length} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $width l $length doports 0]
}

# ROWS
# Rows are listed from the bottom. Channel i lies below row i and the last channel above the
# last row. A channel holds Metal3 buses in two groups: low for the row below it, high for the
# row above, so that Metal2 columns from the two rows never meet. A net with buses in two
# groups is joined by a Metal4 jumper.
set rows {}
set extra_taps {}
set jumper_columns {}
set near_nets {}
set near_both_sides 0  ;# near nets also 1.2 um from the track before them
set bus_widths {vdd 0.8 vss 0.8}
set jumper_widths {}

proc row {name up} {
    lappend ::rows $name
    set ::row_up($name) $up
    set ::row_units($name) {}
}

# columns: one net for each source or drain column, left to right ("" is left open)
proc mos {row type finger_width length columns gate gate_side {contact_cover 100}} {
    lappend ::row_units($row) [dict create kind mos type $type fw $finger_width l $length \
        columns $columns gate $gate side $gate_side cover $contact_cover]
}

proc res {row width length top bottom} {
    lappend ::row_units($row) [dict create kind res w $width l $length top $top bottom $bottom]
}

# A two-finger dummy whose terminals are all tied to net by Metal1
proc dummy {row type finger_width length gate_side net} {
    lappend ::row_units($row) [dict create kind dummy type $type fw $finger_width l $length \
        columns [list $net $net $net] gate $net side $gate_side]
}

# A substrate or well tie: a strip of contacts to net
proc tie {row type height net} {
    lappend ::row_units($row) [dict create kind tie type $type h $height net $net]
}

# Room for devices that the script draws and wires itself
proc space {row width height} {
    lappend ::row_units($row) [dict create kind space w $width h $height]
}

proc unit_width {unit} {
    switch [dict get $unit kind] {
        mos - dummy {
            return [expr {([llength [dict get $unit columns]] - 1) * [finger_pitch [dict get $unit l]] + 0.3}]
        }
        res {return [expr {[dict get $unit w] + 0.4}]}
        tie {return 0.3}
        space {return [dict get $unit w]}
    }
}

# Height above and below the cell origin, with the gate tap's via pad
proc unit_reach {unit} {
    switch [dict get $unit kind] {
        mos - dummy {
            set half [expr {[dict get $unit fw] / 2.0}]
            if {[dict get $unit side] eq "top"} {
                return [list [expr {$half + 0.65}] [expr {$half + 0.2}]]
            }
            return [list [expr {$half + 0.2}] [expr {$half + 0.65}]]
        }
        res {
            set half [expr {[dict get $unit l] / 2.0 + 0.5}]
            return [list $half $half]
        }
        tie - space {
            set half [expr {[dict get $unit h] / 2.0}]
            return [list $half $half]
        }
    }
}

proc bus_width {net} {
    if {[dict exists $::bus_widths $net]} {return [dict get $::bus_widths $net]}
    return 0.5
}

# Bus of a net in a channel and group, by where a column leaves its row
proc bus_key {net row direction} {
    set index [lsearch $::rows $row]
    if {$direction eq "up"} {return [list [expr {$index + 1}] low $net]}
    return [list $index high $net]
}

proc tap {net x channel group} {
    lappend ::extra_taps [list [list $channel $group $net] $x]
}

# X PLACEMENT
# Units sit left to right with their gaps, each row centred on x = 0.
proc place_rows {} {
    foreach row $::rows {
        set units $::row_units($row)
        set total 0
        set previous ""
        foreach unit $units {
            set kind [dict get $unit kind]
            if {$previous ne ""} {
                set total [expr {$total + ($kind eq "res" || $previous eq "res" ? 1.2 : 0.84)}]
            }
            set total [expr {$total + [unit_width $unit]}]
            set previous $kind
        }
        set x [expr {-$total / 2.0}]
        set placed {}
        set previous ""
        set above 0
        set below 0
        foreach unit $units {
            set kind [dict get $unit kind]
            if {$previous ne ""} {
                set x [expr {$x + ($kind eq "res" || $previous eq "res" ? 1.2 : 0.84)}]
            }
            set width [unit_width $unit]
            dict set unit x [expr {$x + $width / 2.0}]
            lappend placed $unit
            lassign [unit_reach $unit] up down
            set above [expr {max($above, $up)}]
            set below [expr {max($below, $down)}]
            set x [expr {$x + $width}]
            set previous $kind
        }
        set ::row_units($row) $placed
        set ::row_left($row) [expr {-$total / 2.0}]
        set ::row_right($row) [expr {$total / 2.0}]
        set ::row_above($row) $above
        set ::row_below($row) $below
    }
}

# TAPS
# Gate taps go on columns whose Metal2 leaves on the other side, at least three columns apart
# (four in devices of eight fingers or more). Each tap's Metal2 couples to the source and drain
# columns beside it, so taps are kept few, and the Metal1 gate strap joins the fingers.
proc collect_taps {} {
    set ::taps {}
    foreach row $::rows {
        foreach unit $::row_units($row) {
            set kind [dict get $unit kind]
            set x [dict get $unit x]
            if {$kind eq "res"} {
                lappend ::taps [list [bus_key [dict get $unit top] $row up] $x res_top $row $unit]
                lappend ::taps [list [bus_key [dict get $unit bottom] $row down] $x res_bottom $row $unit]
                continue
            }
            if {$kind eq "space"} continue
            if {$kind eq "tie"} {
                set net [dict get $unit net]
                set direction [expr {$net in $::row_up($row) ? "up" : "down"}]
                lappend ::taps [list [bus_key $net $row $direction] $x tied $row $unit]
                continue
            }
            set columns [dict get $unit columns]
            set fingers [expr {[llength $columns] - 1}]
            set pitch [finger_pitch [dict get $unit l]]
            set gate_direction [expr {[dict get $unit side] eq "top" ? "up" : "down"}]
            if {$kind eq "dummy"} {
                set net [lindex $columns 0]
                set direction [expr {$net in $::row_up($row) ? "up" : "down"}]
                lappend ::taps [list [bus_key $net $row $direction] [expr {$x - $pitch}] tied $row $unit]
                continue
            }
            set spacing [expr {$fingers >= 8 ? 4 : 3}]
            set last -99
            for {set column 0} {$column <= $fingers} {incr column} {
                set cx [expr {$x + ($column - $fingers / 2.0) * $pitch}]
                set net [lindex $columns $column]
                set direction ""
                if {$net ne ""} {
                    set direction [expr {$net in $::row_up($row) ? "up" : "down"}]
                    lappend ::taps [list [bus_key $net $row $direction] $cx column $row $unit]
                } else {
                    lappend ::taps [list {} $cx open $row $unit]
                }
                if {$direction ne $gate_direction && $column - $last >= $spacing} {
                    lappend ::taps [list [bus_key [dict get $unit gate] $row $gate_direction] $cx gate $row $unit]
                    set last $column
                }
            }
        }
    }
    foreach extra $::extra_taps {
        lappend ::taps [list {*}$extra extra {} {}]
    }
}

# BUSES
proc extend {key x} {
    if {![info exists ::span($key)]} {
        set ::span($key) [list $x $x]
        return
    }
    lassign $::span($key) low high
    set ::span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc claim_jumper {x first last width} {
    foreach used $::jumper_columns {
        lassign $used other low high other_width
        if {$first <= $high && $low <= $last && abs($other - $x) < ($width + $other_width) / 2.0 + 0.5} {
            return 0
        }
    }
    lappend ::jumper_columns [list $x $first $last $width]
    return 1
}

proc group_rank {key} {
    lassign $key channel group
    return [expr {2 * $channel + ($group eq "high")}]
}

# Consecutive buses of a net are joined where their spans overlap, or else between them.
proc plan_jumpers {} {
    set ::jumpers {}
    set nets {}
    foreach key [array names ::span] {
        dict lappend nets [lindex $key 2] $key
    }
    dict for {net keys} $nets {
        set keys [lsort -command {apply {{a b} {expr {[group_rank $a] - [group_rank $b]}}}} $keys]
        set width [expr {[bus_width $net] > 0.5 ? 0.8 : 0.4}]
        if {[dict exists $::jumper_widths $net]} {set width [dict get $::jumper_widths $net]}
        for {set index 1} {$index < [llength $keys]} {incr index} {
            set lower [lindex $keys [expr {$index - 1}]]
            set upper [lindex $keys $index]
            lassign $::span($lower) a1 a2
            lassign $::span($upper) b1 b2
            set start [expr {(max($a1, $b1) + min($a2, $b2)) / 2.0}]
            set first [lindex $lower 0]
            set last [lindex $upper 0]
            set found 0
            for {set step 0} {$step < 400 && !$found} {incr step} {
                set x [expr {$start + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.1}]
                set found [claim_jumper $x $first $last $width]
            }
            if {!$found} {error "no Metal4 column for a $net jumper near x = $start"}
            set reach [expr {max(0.4, $width / 2.0)}]
            extend $lower [expr {$x - $reach}]
            extend $lower [expr {$x + $reach}]
            extend $upper [expr {$x - $reach}]
            extend $upper [expr {$x + $reach}]
            lappend ::jumpers [list $net $x $lower $upper $width]
        }
    }
}

# Left-edge packing: buses whose spans do not overlap share a track. Nets in near_nets take
# the tracks next to their row, 1.2 um apart, because outp beside outn couples about 5 fF
# more at 0.4 um.
proc pack_tracks {} {
    array unset ::tracks
    set keys [lsort -command {apply {{a b} {
        set near_a [expr {[lindex $a 2] in $::near_nets}]
        set near_b [expr {[lindex $b 2] in $::near_nets}]
        if {$near_a != $near_b} {return [expr {$near_b - $near_a}]}
        expr {[lindex $::span($a) 0] < [lindex $::span($b) 0] ? -1 : 1}
    }}} [array names ::span]]
    foreach key $keys {
        lassign $key channel group net
        lassign $::span($key) low high
        set group_key [list $channel $group]
        if {![info exists ::tracks($group_key)]} {set ::tracks($group_key) {}}
        set placed 0
        set index 0
        foreach track $::tracks($group_key) {
            lassign $track end width near members
            set is_near [expr {$net in $::near_nets}]
            if {$end + 0.6 <= $low && $near == $is_near} {
                lset ::tracks($group_key) $index [list $high [expr {max($width, [bus_width $net])}] $near \
                    [linsert $members end $key]]
                set placed 1
                break
            }
            incr index
        }
        if {!$placed} {
            lappend ::tracks($group_key) [list $high [bus_width $net] [expr {$net in $::near_nets}] [list $key]]
        }
    }
}

# Y PLACEMENT
proc place_tracks {channel group y} {
    set group_key [list $channel $group]
    if {![info exists ::tracks($group_key)]} {return $y}
    set order $::tracks($group_key)
    if {$group eq "high"} {set order [lreverse $order]}
    set index 0
    foreach track $order {
        lassign $track end width near members
        set y [expr {$y + $width / 2.0}]
        foreach key $members {set ::bus_y($key) $y}
        set next_near [expr {$::near_both_sides && [lindex $order [incr index] 2] eq "1"}]
        set y [expr {$y + $width / 2.0 + ($near || $next_near ? 1.2 : 0.4)}]
    }
    return $y
}

proc place_channels {} {
    set y 0.0
    set count [llength $::rows]
    for {set channel 0} {$channel <= $count} {incr channel} {
        set ::channel_bottom($channel) $y
        set y [expr {$y + 0.3}]
        set y [place_tracks $channel low $y]
        set y [place_tracks $channel high $y]
        set y [expr {$y - 0.1}]
        set ::channel_top($channel) $y
        if {$channel < $count} {
            set row [lindex $::rows $channel]
            set ::row_y($row) [expr {$y + $::row_below($row)}]
            set y [expr {$::row_y($row) + $::row_above($row)}]
        }
    }
}

proc route {} {
    collect_taps
    array unset ::span
    foreach tap $::taps {
        lassign $tap key x
        if {$key ne ""} {
            extend $key [expr {$x - 0.15}]
            extend $key [expr {$x + 0.15}]
        }
    }
    plan_jumpers
    pack_tracks
    place_channels
}

proc bus_y {net channel group} {
    return $::bus_y([list $channel $group $net])
}

# DRAWING
proc draw_unit {row unit} {
    set kind [dict get $unit kind]
    set x [dict get $unit x]
    set y $::row_y($row)
    switch $kind {
        mos {
            set fingers [expr {[llength [dict get $unit columns]] - 1}]
            place [mos_cell [dict get $unit type] [dict get $unit fw] [dict get $unit l] $fingers [dict get $unit side] \
                20 [dict get $unit cover]] $x $y
        }
        dummy {
            set fw [dict get $unit fw]
            set pitch [finger_pitch [dict get $unit l]]
            place [mos_cell [dict get $unit type] $fw [dict get $unit l] 2 [dict get $unit side] 0] $x $y
            set low [expr {$y - $fw / 2.0 - 0.1}]
            set high [expr {$y + $fw / 2.0 + 0.21}]
            if {[dict get $unit side] eq "bottom"} {
                set low [expr {$y - $fw / 2.0 - 0.21}]
                set high [expr {$y + $fw / 2.0 + 0.1}]
            }
            rect metal1 [expr {$x - $pitch - 0.13}] $low [expr {$x + $pitch + 0.13}] $high
        }
        res {
            place [rppd_cell [dict get $unit w] [dict get $unit l] 1] $x $y
        }
        tie {
            set half [expr {[dict get $unit h] / 2.0}]
            set diffusion [expr {[dict get $unit type] eq "p" ? "psd" : "nsd"}]
            set contact [expr {[dict get $unit type] eq "p" ? "psc" : "nsc"}]
            rect $diffusion [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
            rect $contact [expr {$x - 0.08}] [expr {$y - $half + 0.07}] [expr {$x + 0.08}] [expr {$y + $half - 0.07}]
            rect metal1 [expr {$x - 0.08}] [expr {$y - $half + 0.02}] [expr {$x + 0.08}] [expr {$y + $half - 0.02}]
        }
    }
}

proc draw_tap {tap} {
    lassign $tap key x kind row unit
    if {$kind eq "extra"} return
    set y $::row_y($row)
    if {$key ne ""} {set target $::bus_y($key)}
    switch $kind {
        column {
            vwire metal2 $x $y $target 0.2
            via 2 $x $target
        }
        open {
            vwire metal2 $x [expr {$y - 0.4}] [expr {$y + 0.4}] 0.26
        }
        tied {
            via 1 $x $y
            vwire metal2 $x $y $target 0.2
            via 2 $x $target
        }
        gate {
            set fw [dict get $unit fw]
            set sign [expr {[dict get $unit side] eq "top" ? 1 : -1}]
            set strap [expr {$y + $sign * ($fw / 2.0 + 0.125)}]
            set gate_y [expr {$y + $sign * ($fw / 2.0 + 0.4)}]
            rect metal1 [expr {$x - 0.17}] [expr {$strap - $sign * 0.08}] [expr {$x + 0.17}] [expr {$gate_y + $sign * 0.17}]
            via 1 $x $gate_y
            vwire metal2 $x $gate_y $target 0.2
            via 2 $x $target
        }
        res_top - res_bottom {
            set sign [expr {$kind eq "res_top" ? 1 : -1}]
            set pad [expr {$y + $sign * ([dict get $unit l] / 2.0 + 0.24)}]
            if {[dict get $unit w] < 1.0} {via 1 $x $pad}
            vwire metal2 $x $pad $target 0.36
            via 2 $x $target
        }
    }
}

proc draw_rows {} {
    foreach row $::rows {
        foreach unit $::row_units($row) {
            draw_unit $row $unit
        }
    }
    foreach tap $::taps {
        draw_tap $tap
    }
    foreach key [array names ::bus_y] {
        lassign $::span($key) low high
        hwire metal3 $low $high $::bus_y($key) [bus_width [lindex $key 2]]
    }
    foreach jumper $::jumpers {
        lassign $jumper net x lower upper width
        set y1 $::bus_y($lower)
        set y2 $::bus_y($upper)
        vwire metal4 $x $y1 $y2 $width
        foreach y [list $y1 $y2] {
            if {$width > 0.5} {
                via_area 3 [expr {$x - $width / 2.0}] [expr {$y - 0.3}] [expr {$x + $width / 2.0}] [expr {$y + 0.3}]
            } else {
                via 3 $x $y
            }
        }
    }
}

# A port label in the middle of a net's bus
proc bus_label {name channel group {label ""}} {
    set key [list $channel $group $name]
    lassign $::span($key) low high
    if {$label eq ""} {set label $name}
    port_label $label metal3 [expr {($low + $high) / 2.0}] $::bus_y($key)
}

proc row_bottom {row} {return [expr {$::row_y($row) - $::row_below($row)}]}
proc row_top {row} {return [expr {$::row_y($row) + $::row_above($row)}]}
