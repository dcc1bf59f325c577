# Lengths are in um.
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# SIZES
# MOS: W, L and fingers of one half (of the core for MQ, MR, MIP and MIN), drawn as equal
# units. Resistors: W and L of one half (of the core for RQ, RR and RG), as parallel units or
# series strips.
set sizes {
    M1  {W 120  L 0.13 fingers 24 units 4}
    MB  {W 48   L 0.13 fingers 24 units 2}
    MBR {W 40   L 0.13 fingers 20 units 2}
    MDR {W 40   L 0.13 fingers 10}
    MSR {W 40   L 0.13 fingers 10}
    MPR {W 40   L 0.13 fingers 8}
    MPD {W 0.15 L 2}
    MPS {W 0.15 L 2}
    MIP {W 2    L 0.13 fingers 1}
    MIN {W 1    L 0.13 fingers 1}
    MQ  {W 3950 L 2    fingers 395 unit 11}
    MR  {W 515  L 1    fingers 24 units 2}
    RD  {W 4    L 3.75 units 2}
    RS  {W 4    L 5.9  units 2}
    RB  {W 1    L 2.2}
    RBR {W 1.3  L 2.6}
    RB1 {W 0.5  L 11.1 segments 1}
    RB2 {W 0.5  L 90   segments 8}
    RBB {W 0.5  L 56   segments 9}
    RG  {W 1    L 4.4}
    RQ  {W 196  L 3.75 units 14}
    RR  {W 146  L 3.75 units 10}
    CC  {W 50   L 50}
    CB  {W 26   L 26}
    CG  {W 15.2 L 15.2}
    CV  {W 16.9 L 16.9}
    CF  {W 52.5 L 52.5}
    CH  {W 10.6 L 10.6}
}

# ORDER AND NETS
# A is the signal half, B the dummy half. MB (M) and MBR (R) share one row.
set halves {A sig B ref}
set m1_order {A B A B B A B A}
set aux_order {M A R A M B R B R B M B R A M A}
set res_order {A B B A}

# Top plate first, as LVS reads the first terminal.
set plates {
    CC {a g}
    CB {x b}
    CG {cg d_ref}
    CV {d_ref vdd}
    CF {d_ref ripple}
    CH {d_ref vss}
}

set bus_widths {vdd 0.8 vss 0.8 vq 1.2 ripple 0.8}
set jumper_widths {vq 1.6 vdd 1.6}
set near_nets {x_sig b_sig a_sig g_sig d_sig}
set near_both_sides 1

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

proc finger_width {device} {
    return [expr {double([size $device W]) / [size $device fingers]}]
}

# Sources on even columns, drains on odd ones
proc columns {fingers source drain} {
    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$column % 2 ? $drain : $source}]
    }
    return $columns
}

proc device {row device type fingers source drain gate side} {
    mos $row $type [finger_width $device] [size $device L] [columns $fingers $source $drain] $gate $side
}

# Series strips from start to end, joined alternately above and below the row. side is
# where start leaves the strip.
proc strips {row device part start end side} {
    set count [size $device segments]
    set length [expr {double([size $device L]) / $count}]
    set previous $start
    for {set strip 1} {$strip <= $count} {incr strip} {
        set next [expr {$strip == $count ? $end : "[string tolower $device]_${part}_$strip"}]
        if {$side eq "up"} {
            res $row [size $device W] $length $previous $next
            set side down
        } else {
            res $row [size $device W] $length $next $previous
            set side up
        }
        if {$strip < $count && $side eq "up"} {lappend ::row_up($row) $next}
        set previous $next
    }
}

# Rail capacitor units, handed out row by row
set mq_left [size MQ fingers]
proc mq_units {row count} {
    set pitch [size MQ unit]
    for {set unit 0} {$unit < $count} {incr unit} {
        set fingers [expr {min($pitch, $::mq_left)}]
        if {$fingers <= 0} return
        if {$unit > 0} {tie $row p 9.0 vss}
        device $row MQ nmos $fingers vss vss vq top
        set ::mq_left [expr {$::mq_left - $fingers}]
    }
}

# ROWS
# Bottom to top: the load legs and RBB, MB with MBR and the range switches, RS, M1, RD, the
# bias dividers, then the quiet rail (MQ with RQ) and the reference filter's RR and MR.
row load {a_sig a_ref b_sig b_ref range_n}
strips load RBB A vbmb b_sig down
res load [size RB W] [size RB L] a_sig vq
res load [size RBR W] [size RBR L] a_sig leg_sig
tie load n 4.0 vq
device load MPR pmos [size MPR fingers] vq leg_sig range_n top
device load MPR pmos [size MPR fingers] vq leg_ref range_n top
tie load n 4.0 vq
res load [size RBR W] [size RBR L] a_ref leg_ref
res load [size RB W] [size RB L] a_ref vq
strips load RBB B b_ref vbmb up

# MPD and MPS of each half sit in the spaces, drawn by hand below.
set island_width 6.6
row aux {vss vdd dr_sig dr_ref range}
tie aux p 3.0 vss
device aux MIN nmos 1 vss range_n range top
tie aux n 1.6 vdd
device aux MIP pmos 1 vdd range_n range top
space aux $island_width 2.2
device aux MSR nmos [size MSR fingers] vss sr_sig range top
device aux MDR nmos [size MDR fingers] dr_sig a_sig range top
tie aux p 3.0 vss
dummy aux nmos [finger_width MB] [size MB L] bottom vss
set index 0
foreach {kind part} $aux_order {
    if {$index == 4} {tie aux p 3.0 vss}
    if {$kind eq "M"} {
        device aux MB nmos [expr {[size MB fingers] / [size MB units]}] vss [net a $part] [net b $part] bottom
    } else {
        device aux MBR nmos [expr {[size MBR fingers] / [size MBR units]}] [net sr $part] [net dr $part] \
            [net b $part] bottom
    }
    incr index
}
dummy aux nmos [finger_width MB] [size MB L] bottom vss
tie aux p 3.0 vss
device aux MDR nmos [size MDR fingers] dr_ref a_ref range top
device aux MSR nmos [size MSR fingers] vss sr_ref range top
space aux $island_width 2.2
tie aux n 1.6 vdd
tie aux p 3.0 vss

row rs {x_sig x_ref}
set rs_width [expr {double([size RS W]) / [size RS units]}]
foreach part $res_order {
    res rs $rs_width [size RS L] [net x $part] vss
}

row m1 {d_sig d_ref g_sig g_ref}
set m1_fingers [expr {[size M1 fingers] / [size M1 units]}]
tie m1 p 4.0 vss
dummy m1 nmos [finger_width M1] [size M1 L] top vss
foreach part $m1_order {
    device m1 M1 nmos $m1_fingers [net x $part] [net d $part] [net g $part] top
}
dummy m1 nmos [finger_width M1] [size M1 L] top vss
tie m1 p 4.0 vss

row rd {vdd}
set rd_width [expr {double([size RD W]) / [size RD units]}]
foreach part $res_order {
    res rd $rd_width [size RD L] vdd [net d $part]
}

row bias {vq cg}
strips bias RB2 A vss g_sig down
res bias [size RB1 W] [size RB1 L] vq g_sig
res bias [size RB1 W] [size RB1 L] vq g_ref
strips bias RB2 B g_ref vss down
res bias [size RG W] [size RG L] cg vss

row mr {vq ripple}
set mr_fingers [expr {[size MR fingers] / [size MR units]}]
tie mr p 9.0 vss
mq_units mr 2
tie mr p 20.0 vss
for {set unit 0} {$unit < [size MR units]} {incr unit} {
    device mr MR nmos $mr_fingers vss vss ripple top
}
tie mr p 20.0 vss
mq_units mr 2
tie mr p 9.0 vss

row rr {vdd}
set rr_width [expr {double([size RR W]) / [size RR units]}]
for {set unit 0} {$unit < [size RR units]} {incr unit} {
    res rr $rr_width [size RR L] vdd ripple
}

set rq_width [expr {double([size RQ W]) / [size RQ units]}]
row rq_low {vq}
mq_units rq_low 1
tie rq_low p 9.0 vss
for {set unit 0} {$unit < [size RQ units] / 2} {incr unit} {
    res rq_low $rq_width [size RQ L] vq vdd
}
tie rq_low p 9.0 vss
mq_units rq_low 1

row rq_high {vdd}
for {set unit 0} {$unit < [size RQ units] / 2} {incr unit} {
    res rq_high $rq_width [size RQ L] vdd vq
}

set mq_rows 0
while {$mq_left > 0} {
    row mq$mq_rows {vq}
    mq_units mq$mq_rows 6
    incr mq_rows
}

place_rows

# CHANNELS
proc channel_of {row} {return [lsearch $::rows $row]}
set top_channel [llength $rows]
set a_channel [channel_of aux]
set x_channel [channel_of m1]
set g_channel [channel_of rd]
set bias_channel [expr {[channel_of bias] + 1}]
set ripple_channel [channel_of rr]
set rail_vdd_channel [channel_of rq_low]

# EXTENTS
set array_left 0
set array_right 0
foreach row {load aux rs m1 rd} {
    set array_left [expr {min($array_left, $row_left($row))}]
    set array_right [expr {max($array_right, $row_right($row))}]
}
set rows_left 0
set rows_right 0
foreach row $rows {
    set rows_left [expr {min($rows_left, $row_left($row))}]
    set rows_right [expr {max($rows_right, $row_right($row))}]
}

# Metal4 taken by stacks, kept from the jumpers
proc hold {x channel} {
    lappend ::jumper_columns [list $x $channel $channel 0.6]
}

# CB LANES
# Cb of each half beside the array: x on TopMetal1 from the lane next to the array, b on
# Metal5 from the outer one.
set x_lane_offset 1.5
set b_lane_offset 3.7
foreach part {A B} side {-1 1} {
    set edge [expr {$side < 0 ? $array_left : $array_right}]
    set x_lane($part) [expr {$edge + $side * $x_lane_offset}]
    set b_lane($part) [expr {$edge + $side * $b_lane_offset}]
    tap [net x $part] $x_lane($part) $x_channel high
    tap [net b $part] $b_lane($part) $a_channel high
    hold $x_lane($part) $x_channel
    hold $b_lane($part) $a_channel
}
set cb_half [expr {[size CB W] / 2.0}]
set cb_offset [expr {$b_lane_offset + 1.6 + $cb_half}]

# CC RISERS
# a drops to Cc's top plate on TopMetal1, g crosses the array on TopMetal1 to a Metal5 tab of
# the bottom plate below the ring.
set cc_a 10.0
set cc_g 6.0
foreach part {A B} side {-1 1} {
    tap [net a $part] [expr {$side * $cc_a}] $a_channel high
    tap [net g $part] [expr {$side * $cc_g}] $g_channel low
    hold [expr {$side * $cc_a}] $a_channel
    hold [expr {$side * $cc_g}] $g_channel
}

# ISLANDS
# MPD and MPS are 0.15 um wide, too narrow for the generator's gate strap, so each gets a
# contact of its own in the middle of its 2 um gate.
set islands {}
foreach unit $row_units(aux) {
    if {[dict get $unit kind] eq "space"} {lappend islands [dict get $unit x]}
}
set weak_offset 1.6
set weak_contact 1.22
proc weak_pins {part center} {
    # device center, then source, gate and drain columns
    set sign [expr {$part eq "A" ? 1 : -1}]
    set pins {}
    foreach {device drain} [list MPD [net dr $part] MPS [net sr $part]] offset [list -$::weak_offset $::weak_offset] {
        set x [expr {$center + $sign * $offset}]
        lappend pins $device $x $drain [expr {$x - $sign * $::weak_contact}] [expr {$x + $sign * $::weak_contact}]
    }
    return $pins
}
foreach part {A B} center $islands {
    foreach {device x drain source_x drain_x} [weak_pins $part $center] {
        tap vdd $source_x [expr {$a_channel + 1}] low
        tap range $x [expr {$a_channel + 1}] low
        if {$device eq "MPD"} {
            tap $drain $drain_x [expr {$a_channel + 1}] low
        } else {
            tap $drain $drain_x $a_channel high
        }
    }
}

# REFERENCE FILTER PLACES
# CG, CF, CV and CH side by side over the rail rows, CF in the middle. d_ref runs under them on
# TopMetal1, ripple reaches CF from a lane between CG and CF, vdd reaches CV from a lane on its
# right, cg reaches CG from a lane on its left,
# and vss reaches CH from a lane on its right.
set cf_half [expr {[size CF W] / 2.0}]
set cg_half [expr {[size CG W] / 2.0}]
set cv_half [expr {[size CV W] / 2.0}]
set cf_x 0.0
set cg_x [expr {$cf_x - $cf_half - 3.6 - $cg_half}]
set cv_x [expr {$cf_x + $cf_half + 3.6 + $cv_half}]
set ripple_lane [expr {$cf_x - $cf_half - 1.8}]
set cg_lane [expr {$cg_x - $cg_half - 2.5}]
set cv_lane [expr {$cv_x + $cv_half + 2.0}]
set dref_x [expr {$cf_x + 14.0}]
set ch_half [expr {[size CH W] / 2.0}]
set ch_x [expr {$cv_lane + 2.0 + $ch_half}]
set ch_lane [expr {$ch_x + $ch_half + 2.0}]
tap ripple $ripple_lane $ripple_channel low
tap cg $cg_lane $bias_channel low
tap vdd $cv_lane $rail_vdd_channel high
tap d_ref $dref_x $g_channel low
hold $ripple_lane $ripple_channel
hold $cg_lane $bias_channel
hold $cv_lane $rail_vdd_channel
hold $dref_x $g_channel
tap vss $ch_lane $rail_vdd_channel high
hold $ch_lane $rail_vdd_channel

# RING TIES
set ring_left [expr {min($rows_left - 3.0, $array_left - $cb_offset - $cb_half - 1.5)}]
set ring_right [expr {max($rows_right + 3.0, $array_right + $cb_offset + $cb_half + 1.5)}]
set mq_first [channel_of mq0]
tap vss $ring_left $mq_first high
tap vss $ring_right $mq_first high

route

# TOP CELL
load rgc_core -silent
box values 0 0 0 0
draw_rows

# SUBSTRATE RING
# The ring paints pwell over all it surrounds, so it goes before the n-wells.
set ring_bottom [expr {$channel_bottom(0) - 0.6}]
set ring_top [expr {$channel_top($top_channel) + 0.6}]
box values [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um \
    [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um
sg13g2::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
set vss_y [bus_y vss $mq_first high]
foreach x [list $ring_left $ring_right] {
    stack $x $vss_y 1 3
}

# N-WELLS
# Each well is painted around its units and left out over the devices' cells, which carry
# their own: Magic refuses an n-well of the top cell over a device of a subcell.
proc unit_index {row kind type which} {
    set found {}
    set index 0
    foreach unit $::row_units($row) {
        if {[dict get $unit kind] eq $kind && (![dict exists $unit type] || [dict get $unit type] eq $type)} {
            lappend found $index
        }
        incr index
    }
    return [lindex $found $which]
}

proc erase_well {x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    erase nwell
}

proc well {row first last half} {
    set units [lrange $::row_units($row) $first $last]
    set left [expr {[dict get [lindex $units 0] x] - [unit_width [lindex $units 0]] / 2.0 - 0.4}]
    set right [expr {[dict get [lindex $units end] x] + [unit_width [lindex $units end]] / 2.0 + 0.4}]
    set y $::row_y($row)
    rect nwell $left [expr {$y - $half}] $right [expr {$y + $half}]
    foreach unit $units {
        if {[dict get $unit kind] ne "mos"} continue
        set x [dict get $unit x]
        set edge [expr {[unit_width $unit] / 2.0 + 0.31}]
        set fw [dict get $unit fw]
        set sign [expr {[dict get $unit side] eq "top" ? 1 : -1}]
        erase_well [expr {$x - $edge}] [expr {$y - $sign * ($fw / 2.0 + 0.31) - 0.095}] \
            [expr {$x + $edge}] [expr {$y + $sign * ($fw / 2.0 + 0.31) - 0.095}]
    }
}

well load [unit_index load tie n 0] [unit_index load tie n 1] 3.0
well aux [unit_index aux tie n 0] [unit_index aux space {} 0] 1.6
well aux [unit_index aux space {} 1] [unit_index aux tie n 1] 1.6

# WEAK PULL-UPS
# Sources and gates rise to vdd and range above the row, MPD's drain to dr above it and MPS's
# to sr below it.
set weak_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w [size MPD W] l [size MPD L] nf 1 guard 0 \
    topc 0 botc 0 conn_gates 1 full_metal 1 viagate 0 diffcov 100 viasrc 100 viadrn 100 doports 0]
set y $row_y(aux)
set upper [expr {$a_channel + 1}]
foreach part {A B} center $islands {
    foreach {device x drain source_x drain_x} [weak_pins $part $center] {
        place $weak_cell $x $y
        erase_well [expr {$x - 1.68}] [expr {$y - 0.46}] [expr {$x + 1.68}] [expr {$y + 0.46}]
        rect poly [expr {$x - 0.15}] [expr {$y + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.7}]
        rect polycont [expr {$x - 0.08}] [expr {$y + 0.47}] [expr {$x + 0.08}] [expr {$y + 0.63}]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 0.35}] [expr {$x + 0.15}] [expr {$y + 0.8}]
        via 1 $x [expr {$y + 0.8}]
        vwire metal2 $x [expr {$y + 0.8}] [bus_y range $upper low] 0.2
        via 2 $x [bus_y range $upper low]
        foreach column [list $source_x $drain_x] {
            rect metal1 [expr {$column - 0.15}] [expr {$y - 0.2}] [expr {$column + 0.15}] [expr {$y + 0.2}]
        }
        vwire metal2 $source_x $y [bus_y vdd $upper low] 0.2
        via 2 $source_x [bus_y vdd $upper low]
        if {$device eq "MPD"} {
            set target [bus_y $drain $upper low]
        } else {
            set target [bus_y $drain $a_channel high]
        }
        vwire metal2 $drain_x $y $target 0.2
        via 2 $drain_x $target
    }
}

# MIM CAPACITORS
proc mim {device x y} {
    place [mim_cell [size $device W] [size $device L]] $x $y
}

# Cb beside the array, plates reached from the lanes
foreach part {A B} side {-1 1} {
    set x_y [bus_y [net x $part] $x_channel high]
    set b_y [bus_y [net b $part] $a_channel high]
    set edge [expr {$side < 0 ? $array_left : $array_right}]
    set cb_x [expr {$edge + $side * $cb_offset}]
    set cb_y [expr {$b_y + $cb_half - 1.5}]
    set entry [expr {min($x_y, $cb_y + $cb_half - 1.5)}]
    mim CB $cb_x $cb_y
    stack $x_lane($part) $x_y 3 6
    vwire metal6 $x_lane($part) [expr {$x_y + 0.85}] [expr {$entry - 0.85}] 1.7
    hwire metal6 $x_lane($part) [expr {$cb_x - $side * ($cb_half - 1.0)}] $entry 1.7
    stack $b_lane($part) $b_y 3 5
    hwire metal5 $b_lane($part) [expr {$cb_x - $side * $cb_half}] $b_y 1.0
}

# Cc below the ring
set cc_half [expr {[size CC W] / 2.0}]
foreach part {A B} side {-1 1} {
    set cc_x [expr {$side * ($cc_half + 1.0)}]
    set cc_y [expr {$ring_bottom - 1.2 - $cc_half - 0.6}]
    mim CC $cc_x $cc_y
    set a_x [expr {$side * $cc_a}]
    set a_y [bus_y [net a $part] $a_channel high]
    stack $a_x $a_y 3 6
    vwire metal6 $a_x $a_y [expr {$cc_y + $cc_half - 1.0}] 1.7
    set g_x [expr {$side * $cc_g}]
    set g_y [bus_y [net g $part] $g_channel low]
    set tab_y [expr {$ring_bottom + 0.5}]
    stack $g_x $g_y 3 6
    vwire metal6 $g_x $g_y $tab_y 1.7
    via 5 $g_x $tab_y
    vwire metal5 $g_x [expr {$cc_y + $cc_half}] $tab_y 1.0
}

# Reference filter over the rail rows
set mim_bottom [expr {[row_bottom mr] + 0.5}]
set bar_y [expr {$mim_bottom - 2.5}]
mim CF $cf_x [expr {$mim_bottom + $cf_half}]
set cg_y [expr {$mim_bottom + $cg_half}]
mim CG $cg_x $cg_y
set cv_y [expr {$mim_bottom + $cv_half}]
mim CV $cv_x $cv_y
set ch_y [expr {$mim_bottom + $ch_half}]
mim CH $ch_x $ch_y

set dref_y [bus_y d_ref $g_channel low]
stack $dref_x $dref_y 3 6
vwire metal6 $dref_x $dref_y [expr {$mim_bottom + 1.0}] 1.7
hwire metal6 [expr {$cg_x - 0.85}] [expr {$ch_x + 0.85}] $bar_y 1.7
vwire metal6 $cv_x $bar_y [expr {$mim_bottom + 1.0}] 1.7
vwire metal6 $ch_x $bar_y [expr {$mim_bottom + 1.0}] 1.7
via 5 $cg_x $bar_y
vwire metal5 $cg_x $bar_y $mim_bottom 1.0

set cg_bus [bus_y cg $bias_channel low]
stack $cg_lane $cg_bus 3 6
vwire metal6 $cg_lane $cg_bus $cg_y 1.7
hwire metal6 [expr {$cg_lane - 0.85}] [expr {$cg_x - $cg_half + 1.0}] $cg_y 1.7

set ripple_y [bus_y ripple $ripple_channel low]
stack $ripple_lane $ripple_y 3 5
hwire metal5 $ripple_lane [expr {$cf_x - $cf_half}] $ripple_y 1.0

set vdd_y [bus_y vdd $rail_vdd_channel high]
stack $cv_lane $vdd_y 3 5
vwire metal5 $cv_lane $vdd_y $cv_y 1.0
hwire metal5 $cv_lane [expr {$cv_x + $cv_half}] $cv_y 1.0

set ch_vss_y [bus_y vss $rail_vdd_channel high]
stack $ch_lane $ch_vss_y 3 5
vwire metal5 $ch_lane $ch_vss_y $ch_y 1.0
hwire metal5 $ch_lane [expr {$ch_x + $ch_half}] $ch_y 1.0

# PORTS
bus_label x_sig $x_channel high inp
bus_label vdd [expr {$g_channel + 1}] low
bus_label vss $mq_first high
bus_label d_sig $g_channel low
bus_label d_ref $g_channel low
bus_label vbmb 0 high
bus_label range [expr {$a_channel + 1}] low
set index 0
foreach name {vdd vss inp d_sig d_ref vbmb range} {
    port $name index [incr index]
}

# OUTPUT
select top cell
puts "Size: [expr {$ring_right - $ring_left}] by [expr {$ring_top - ($ring_bottom - 2.4 - 2 * $cc_half)}] um"
puts "Array: $array_left to $array_right, rows $rows_left to $rows_right"
foreach row $rows {puts "Row $row: $row_left($row) to $row_right($row), y $row_y($row)"}
drc catchup
puts "DRC errors in Magic: [drc listall count total]"
foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] at [lrange [lindex $boxes 0] 0 3]"}
writeall force
gds write rgc_core
quit -noprompt
