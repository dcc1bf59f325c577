# Lengths are in um.
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# SIZES
# MOS: W, L and fingers of one device, drawn as units (units per half for the pairs).
# Stacks are series pairs of single fingers of width W. Resistors: W and L of one device,
# drawn as parallel strips (units per half for the pairs).
set sizes {
    M1  {W 84   L 0.13 fingers 6   units 2}
    M1C {W 64   L 0.16 fingers 8   units 1}
    M3  {W 30   L 0.13 fingers 15  units 2}
    MX  {W 24   L 0.13 fingers 6   units 1}
    MPP {W 76   L 0.13 fingers 38  units 1}
    MPD {W 2    L 0.13 stacks 4}
    MT  {W 1056 L 0.3  fingers 132 units 2}
    MS  {W 104  L 0.3  fingers 13  units 1}
    MSX {W 128  L 0.3  fingers 16  units 1}
    MB  {W 8    L 0.3  stacks 4}
    MBR {W 8    L 0.3  stacks 4}
    RL  {W 4    L 2.9  units 2}
    RPP {W 4    L 0.7  units 2}
    RPD {W 1    L 4.35}
    RS  {W 2    L 1}
    CX  {W 9.2  L 9.2}
}

# Devices on the outputs and the tail contact only part of each source and drain column
# (percent). A drain's Metal1 column and the source column facing it couple about 0.15 fF
# per um of finger at full cover, so MPP and M1C, the widest devices on the outputs, get
# 30%, which takes about 4 fF off each output.
set contact_cover {MPP 30 MPD 50 M1C 30 M3 50 MX 50 MT 50}

# NETS
# A is the signal half (dsig, outp), B the reference half.
set halves {
    A {out outp other outn bleed bleed_p drain drain_p steer steer_p cross cross_p
        in dsig control corr}
    B {out outn other outp bleed bleed_n drain drain_n steer steer_n cross cross_n
        in dref control cref}
}

# Short nets take the tracks next to their rows.
set near_nets {outp outn dsig dref}

# The cells go to a folder of their own, because the core's script clears build/layout.
set out [file normalize [file join [file dirname [info script]] .. build layout postamp]]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag ../postamp.gds]

# HELPERS
proc size {device key} {
    return [dict get $::sizes $device $key]
}

proc net {name part} {
    if {[dict exists $::halves $part $name]} {return [dict get $::halves $part $name]}
    return $name
}

proc finger_width {device} {
    return [expr {double([size $device W]) / [size $device fingers]}]
}

proc unit_fingers {device} {
    return [expr {[size $device fingers] / [size $device units]}]
}

# Sources on even columns, drains on odd ones
proc columns {fingers source drain} {
    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$column % 2 ? $drain : $source}]
    }
    return $columns
}

# ABBA, ABBA-ABBA and so on
proc centroid {units} {
    set order {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend order {*}[expr {$unit % 2 ? {B A} : {A B}}]
    }
    return $order
}

proc cover {device} {
    if {[dict exists $::contact_cover $device]} {return [dict get $::contact_cover $device]}
    return 100
}

# A half whose fingers do not divide evenly gets its larger units first (M3: 8 and 7).
proc pair {row device type source drain gate side} {
    set units [size $device units]
    set total [size $device fingers]
    set placed {A 0 B 0}
    foreach part [centroid $units] {
        set index [dict get $placed $part]
        dict incr placed $part
        set fingers [expr {($total + $units - 1 - $index) / $units}]
        mos $row $type [finger_width $device] [size $device L] \
            [columns $fingers [net $source $part] [net $drain $part]] [net $gate $part] $side [cover $device]
    }
}

proc single {row device type source drain gate {units 1}} {
    set fingers [expr {[size $device fingers] / $units}]
    mos $row $type [finger_width $device] [size $device L] [columns $fingers $source $drain] $gate bottom \
        [cover $device]
}

proc stacks {row device type low high gate count {side bottom}} {
    for {set stack 0} {$stack < $count} {incr stack} {
        mos $row $type [size $device W] [size $device L] [list $low "" $high] $gate $side [cover $device]
    }
}

proc pair_dummy {row device type side net} {
    dummy $row $type [finger_width $device] [size $device L] $side $net
}

# FLOORPLAN
# Bottom to top: the bias and tail row, the rest of the tail, the input pair with the
# current sinks, the cascodes with steering, loads and cross pair, the bleeds, and the
# bleeds' degeneration. The ties beside the pair keep its middle within 20 um of a
# substrate tie (LU.b).
row sinks {tail ibias pbias}
set bias_stacks [expr {[size MB stacks] / 2}]
set reference_stacks [expr {[size MBR stacks] / 2}]
set tail_units [size MT units]
stacks sinks MBR nmos vss pbias ibias $reference_stacks
stacks sinks MB nmos vss ibias ibias $bias_stacks
for {set unit 0} {$unit < $tail_units} {incr unit 2} {
    single sinks MT nmos vss tail ibias $tail_units
}
stacks sinks MB nmos vss ibias ibias [expr {[size MB stacks] - $bias_stacks}]
stacks sinks MBR nmos vss pbias ibias [expr {[size MBR stacks] - $reference_stacks}]

# Each unit of this row is drawn as two halves with a substrate tie between them, which
# brings the row's middle within 20 um of a tie (LU.b).
row tail {tail}
for {set unit 1} {$unit < $tail_units} {incr unit 2} {
    single tail MT nmos vss tail ibias [expr {2 * $tail_units}]
    tie tail p 4.0 vss
    single tail MT nmos vss tail ibias [expr {2 * $tail_units}]
}

row input {drain_p drain_n steer_p steer_n cross_p cross_n}
single input MS nmos vss steer_p ibias
single input MS nmos vss steer_n ibias
res input [size RS W] [size RS L] steer_p steer_n
tie input p 4.0 vss
pair_dummy input M1 nmos bottom vss
pair input M1 nmos tail drain in bottom
pair_dummy input M1 nmos bottom vss
tie input p 4.0 vss
single input MSX nmos vss cross_p ibias
single input MSX nmos vss cross_n ibias

# RL units sit between the cascodes and the cross pair, heads up at the outputs. The ties
# beside M1C bring the middle of the row within 20 um of a substrate tie (LU.b).
row output {outp outn}
pair_dummy output M3 nmos bottom vss
pair output M3 nmos steer out control bottom
pair_dummy output M3 nmos bottom vss
tie output p 4.0 vss
pair output M1C nmos drain out vdd bottom
tie output p 4.0 vss
set rl_width [expr {double([size RL W]) / [size RL units]}]
foreach part [centroid [size RL units]] {
    res output $rl_width [size RL L] [net out $part] vdd
}
pair output MX nmos cross out other top

# MPD stacks between MPP and MPN, all in one orientation. pbias leaves upwards with the
# sources, so that no gate tap runs beside the drain columns down to the outputs.
row bleed {vdd pbias bleed_p bleed_n mirror_source}
set bleed_fingers [unit_fingers MPP]
dummy bleed pmos [finger_width MPP] [size MPP L] top vdd
for {set unit 0} {$unit < [size MPP units]} {incr unit} {
    mos bleed pmos [finger_width MPP] [size MPP L] [columns $bleed_fingers bleed_p outp] pbias top [cover MPP]
}
stacks bleed MPD pmos mirror_source pbias pbias [size MPD stacks] top
for {set unit 0} {$unit < [size MPP units]} {incr unit} {
    mos bleed pmos [finger_width MPP] [size MPP L] [columns $bleed_fingers bleed_n outn] pbias top [cover MPP]
}
dummy bleed pmos [finger_width MPP] [size MPP L] top vdd

# RPP and RPN interleaved around RPD, which sits over the MPD stacks
row degeneration {vdd}
set degeneration_width [expr {double([size RPP W]) / [size RPP units]}]
set degeneration_order [centroid [size RPP units]]
set middle [expr {[llength $degeneration_order] / 2}]
foreach part [lrange $degeneration_order 0 [expr {$middle - 1}]] {
    res degeneration $degeneration_width [size RPP L] vdd [net bleed $part]
}
res degeneration [size RPD W] [size RPD L] vdd mirror_source
foreach part [lrange $degeneration_order $middle end] {
    res degeneration $degeneration_width [size RPP L] vdd [net bleed $part]
}

place_rows

# RINGS AND CX
# The substrate ring keeps 3 um from the widest row, for the n-well around the bleeds. CX sits
# right of the ring beside the cross pair, with its plates reached from the cross buses.
set left 0
set right 0
foreach row $rows {
    set left [expr {min($left, $row_left($row))}]
    set right [expr {max($right, $row_right($row))}]
}
set ring_left [expr {$left - 3.0}]
set ring_right [expr {$right + 3.0}]
set well_left [expr {$row_left(bleed) - 1.0}]
set well_right [expr {$row_right(bleed) + 1.0}]
set top_channel [llength $rows]
set bleed_channel [expr {[lsearch $rows bleed] + 1}]
set cx_plate_x [expr {$ring_right + 1.5}]
set cx_bottom_x [expr {$ring_right + 3.5}]
set input_channel [expr {[lsearch $rows input] + 1}]

tap vss $ring_left 0 high
tap vss $ring_right 0 high
tap vdd $well_left $bleed_channel low
tap cross_p $cx_plate_x $input_channel low
tap cross_n $cx_bottom_x $input_channel low

route

# TOP CELL
load postamp -silent
box values 0 0 0 0
draw_rows

# SUBSTRATE RING
# The ring paints pwell over all it surrounds, so it goes before the bleeds' n-well.
set ring_bottom [expr {$channel_bottom(0) - 0.6}]
set ring_top [expr {$channel_top($top_channel) + 0.6}]
box values [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um \
    [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_bottom + $ring_top) / 2.0}]um
sg13g2::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
set vss_y [bus_y vss 0 high]
foreach x [list $ring_left $ring_right] {
    stack $x $vss_y 1 3
}

# BLEED WELL
# An n-tap ring around the bleed row, tied to the vdd bus at its upper left corner
set well_bottom [expr {[row_bottom bleed] - 0.5}]
set well_top [expr {[row_top bleed] + 0.5}]
box values [expr {($well_left + $well_right) / 2.0}]um [expr {($well_bottom + $well_top) / 2.0}]um \
    [expr {($well_left + $well_right) / 2.0}]um [expr {($well_bottom + $well_top) / 2.0}]um
sg13g2::guard_ring [expr {$well_right - $well_left}] [expr {$well_top - $well_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1}]
# The well is painted around the units, whose cells carry their own: Magic refuses an
# n-well of the top cell over a device of a subcell.
rect nwell [expr {$well_left - 0.5}] [expr {$well_bottom - 0.5}] [expr {$well_right + 0.5}] [expr {$well_top + 0.5}]
set bleed_y $row_y(bleed)
foreach unit $row_units(bleed) {
    set half [expr {[unit_width $unit] / 2.0 + 0.31}]
    set x [dict get $unit x]
    set fw [dict get $unit fw]
    set sign [expr {[dict get $unit side] eq "top" ? 1 : -1}]
    box values [expr {$x - $half}]um [expr {$bleed_y - $sign * ($fw / 2.0 + 0.31) - 0.095}]um \
        [expr {$x + $half}]um [expr {$bleed_y + $sign * ($fw / 2.0 + 0.31) - 0.095}]um
    erase nwell
}
set vdd_y [bus_y vdd $bleed_channel low]
via 1 $well_left $well_top
vwire metal2 $well_left $well_top $vdd_y 0.3
via 2 $well_left $vdd_y

# CX
# Top plate on cross_p (TopMetal1), bottom plate on cross_n (Metal5). Via4 keeps 0.81 um
# from the MIM (MIM.i), so the Metal5 wire leaves its stack outside the plate.
set plate_y [bus_y cross_p $input_channel low]
set bottom_y [bus_y cross_n $input_channel low]
set cx_half [expr {[size CX W] / 2.0}]
set cx_x [expr {$cx_bottom_x + 2.5 + $cx_half}]
place [mim_cell [size CX W] [size CX L]] $cx_x [expr {($plate_y + $bottom_y) / 2.0}]
stack $cx_plate_x $plate_y 3 6
hwire metal6 $cx_plate_x [expr {$cx_x - $cx_half + 1.0}] $plate_y 1.7
stack $cx_bottom_x $bottom_y 3 5
hwire metal5 $cx_bottom_x [expr {$cx_x - $cx_half}] $bottom_y 1.0

# PORTS
set output_channel [expr {[lsearch $rows output] + 1}]
set input_gates [lsearch $rows input]
bus_label vdd $top_channel low
bus_label vss 0 high
bus_label dsig $input_gates high
bus_label dref $input_gates high
bus_label outp $output_channel low
bus_label outn $output_channel low
bus_label corr $input_channel high
bus_label cref $input_channel high
bus_label ibias 0 high
set index 0
foreach name {vdd vss dsig dref outp outn corr cref ibias} {
    port $name index [incr index]
}

# OUTPUT
select top cell
puts "Size: [expr {$cx_x + $cx_half + 0.6 - $ring_left}] by [expr {$ring_top - $ring_bottom}] um"
drc catchup
puts "DRC errors in Magic: [drc listall count total]"
writeall force
gds write ../postamp.gds
quit -noprompt
