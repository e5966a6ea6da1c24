# ---------------------------------------------------------------------------
# tayra_bjt.tcl    npn13G2 array, DEM switches and mirror in Magic
# ---------------------------------------------------------------------------

set drawing_cell tayra_bjt
source [file join [file dirname [info script]] drawing.tcl]

# Array sites, top row first: a digit is the array unit of that number and
# D a shorted dummy. Unit k is read in column order, so that the lines of a
# column's units lie side by side and unit 4 sits in the centre.
set placement {
    DDDDD
    D036D
    D147D
    D258D
    DDDDD
}

# MOS devices as in the schematic: kind, W and L in um, drain, gate, source.
# Every NMOS body is VSS and every PMOS body VDDA.
set devices {
    MQ1   p  2.0  30.0  A1    PB    VDDA
    MQ1C  p  2.0  2.0   F1    PC    A1
    MI    p  2.0  30.0  A2    PB    VDDA
    MIC   p  2.0  2.0   IS    PC    A2
    MK    p  2.0  30.0  A4    PB    VDDA
    MKC   p  2.0  2.0   KD    PC    A4
    MD    p  0.5  30.0  A5    PB    VDDA
    MDC   p  0.5  2.0   DUMP  PC    A5
    MKP   p  0.5  0.5   KAB   KA    VDDA
    MKV   n  0.5  0.5   KD    KA    VBE2
    MKD   n  0.5  0.5   KD    KAB   DUMP
    MKN   n  0.5  0.5   KAB   KA    VSS
}
for {set k 0} {$k < 9} {incr k} {
    lappend devices MF\[$k\] n 20.0 0.5 F1   SEL\[$k\]  U\[$k\]
    lappend devices MS\[$k\] n 0.5  0.5 VBE1 SEL\[$k\]  U\[$k\]
    lappend devices MB\[$k\] n 2.5 0.5 VBE2 SELB\[$k\] U\[$k\]
}

set ports {VDDA VSS PB PC KA VBE1 VBE2 IS DUMP}
for {set k 8} {$k >= 0} {incr k -1} { lappend ports SEL\[$k\] }
for {set k 8} {$k >= 0} {incr k -1} { lappend ports SELB\[$k\] }

# ---------------------------------------------------------------------------
# Geometry, in um
# ---------------------------------------------------------------------------

# Array sites. The kit's npn13G2 cell has its origin on the emitter and a
# substrate ring 0.5 um wide from 2.65 um out (3.08 um at the top).
set pitch_x       7.5
set pitch_y       8.0
set ring_inner    {-2.65 -2.63 2.65 3.08}
set ring_contact  {-3.0 -2.98 3.0 3.43}

# Diode strap left of the emitter, joining the collector bar (top) and the
# base bar (bottom) of the kit's cell
set strap         {-1.55 -1.25}
set strap_via     -1.4
set bar_collector {1.01 1.25}
set bar_base      {-1.26 -1.02}
set emitter_bar   {0.5 3.1 -0.35 0.35}
set emitter_via   2.9

# Each column carries the Metal3 lines of its three units, top unit
# outermost, between two grounded guard lines, so that every line has a
# neighbour on both sides. Offsets are from the site centre.
set line_offset   {-3.2 -2.6 -2.0}
set guard_offset  {-3.8 -1.4}
set line_half     0.15

# Switch row: one slot a unit, MF, MS and MB from left to right. MB is drawn
# with its source on the left, so the three sources face each other. MB is
# much shorter than MF and is drawn with its top level with MF's, so that
# its strips reach the strap and the V_BE2 bus without Metal2 extensions.
set device_pitch  2.2
set oxide_edge    0.86
set switch_y      -19.0
set ms_drop       9.75
set jog_first     -5.0
set jog_pitch     0.6
set strap_y       -9.2
set bus_y(VBE2)   -10.6
set bus_y(F1)     -13.0
set bus_y(VBE1)   -27.5
set bus_half      0.2
set link_y        -29.8
set port_end      -32.6
set rail_half     0.3
set tap_half      0.18
set cut_half      0.08
set tap_gap       0.6
set strap_left    -18.0
set strap_right   42.6
set shield_top    -4.0

# Routing channel right of the switch row: one Metal4 trunk a net, reached
# by Metal3 stubs from both sides
set trunk_order   {VBE1 F1 VBE2 IS DUMP KD KAB KA}
set trunk_first   44.0
set trunk_pitch   1.0
set trunk_half    0.2

# Mirror stack, top row first: each row holds a cascode on the left and
# its current source on the right, in one n-well. MQ1 and MI, whose ratio
# sets the reading, are the middle pair, with MK and MD as their outer
# neighbours. MKP shares the well above them.
set mirror_rows {
    -14.5  MKP  -
    -18.0  MKC  MK
    -22.0  MQ1C MQ1
    -26.0  MIC  MI
    -30.0  MDC  MD
}
set cascode_x     54.0
set diffusion_gap 1.0
set pb_offset     -8.0
set well_margin   0.62
set well_tap_gap  0.7

# Keep-alive NMOS column, dump unit and reservoir capacitor
set column_x      54.0
set column_rows   {MKV 3.5 MKD 1.0 MKN -1.5}
set column_tap    {55.5 56.1}
set dump_site     {55.5 9.0}
set reservoir     {50.0 28.0}
set reservoir_size 25.8

set metal_space   0.21

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# A wire is painted and kept for the spacing check of its layer
proc wire {layer net left bottom right top} {
    global wires
    rect $layer $left $bottom $right $top
    lappend wires [list $layer $net $left $bottom $right $top]
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell name x y {flip 0}} {
    box values [at $x] [at $y] [at $x] [at $y]
    getcell $cell child 0 0
    if {$flip} { sideways }
    identify $name
}

proc port_label {net layer left bottom right top} {
    global labelled
    lappend labelled $net
    box values [at $left] [at $bottom] [at $right] [at $top]
    label $net c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------
# Table checks
# ---------------------------------------------------------------------------

foreach {name kind width length drain gate source} $devices {
    if {[info exists device($name)]} { fail "device $name is listed twice" }
    if {$kind ni {n p}} { fail "device $name has kind '$kind', not n or p" }
    set device($name) [list $kind $width $length $drain $gate $source]
}
if {[array size device] != 39} {
    fail "the table holds [array size device] MOS devices, the schematic 39"
}

set rows [lreverse $placement]
set row_count [llength $rows]
set column_count [string length [lindex $rows 0]]
if {$row_count != 5 || $column_count != 5} { fail "the array table is not 5 by 5" }
set dummies 0
for {set row 0} {$row < $row_count} {incr row} {
    set line [lindex $rows $row]
    if {[string length $line] != $column_count} { fail "array row [expr {$row_count - $row}] is not 5 sites long" }
    for {set column 0} {$column < $column_count} {incr column} {
        set kind [string index $line $column]
        set edge [expr {$row == 0 || $column == 0 || $row == 4 || $column == 4}]
        if {$kind eq "D"} {
            if {!$edge} { fail "a dummy sits inside the array at row $row, column $column" }
            incr dummies
            continue
        }
        if {$edge || ![string is digit $kind]} { fail "site '$kind' at row $row, column $column is no inner unit" }
        if {[info exists site($kind)]} { fail "unit $kind is placed twice" }
        set site($kind) [list $row $column]
    }
}
if {[array size site] != 9 || $dummies != 16} { fail "the array holds [array size site] units and $dummies dummies, not 9 and 16" }

# Unit k must take the k-th line from the left, or the fan-out would cross
for {set k 0} {$k < 9} {incr k} {
    lassign $site($k) row column
    set line_x($k) [expr {$column * $pitch_x + [lindex $line_offset [expr {3 - $row}]]}]
    if {$k > 0 && $line_x($k) <= $line_x([expr {$k - 1}])} {
        fail "the line of unit $k lies left of the line of unit [expr {$k - 1}]"
    }
}

# ---------------------------------------------------------------------------
# Cells: the kit's npn13G2, generated MOS devices and the capacitor
# ---------------------------------------------------------------------------

# Magic's own npn13G2 generator writes GDS that the kit's deck refuses, so
# the kit's cell is read as it is drawn.
gds readonly true
set library $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
if {![file readable $library]} { fail "no kit cell library at $library" }
gds read $library
if {[lsearch [cellname list allcells] npn13G2] < 0} { fail "the kit library holds no npn13G2 cell" }

# NMOS gates are contacted below the device and PMOS gates too, and every
# terminal gets its Metal2 strip. Terminal offsets are read from the labels,
# the span of the source and drain strips from the Metal2 under the label.
foreach name [lsort [array names device]] {
    lassign $device($name) kind width length
    set variant ${kind}_${width}_${length}
    set variant_of($name) $variant
    if {[info exists cell($variant)]} { continue }
    if {$kind eq "n"} {
        set options [list sg13g2::sg13_hv_nmos]
    } else {
        set options [list sg13g2::sg13_hv_pmos]
    }
    lappend options w $width l $length topc 0 botc 1 guard 0
    set cell($variant) tayra_bjt_[string map {. p} $variant]
    generate $cell($variant) "MOS for $name" {*}$options
    load $cell($variant)
    select top cell
    set bounds($variant) [box values]
    foreach terminal {D S G} {
        goto $terminal
        lassign [box values] x y
        set offset($variant,$terminal) [list $x $y]
    }
    lassign $bounds($variant) - low - high
    lassign $offset($variant,S) x
    box values [at [expr {$x - 0.02}]] [at $low] [at [expr {$x + 0.02}]] [at $high]
    select area m2
    lassign [select bbox] - low - high
    select clear
    set strip($variant) [list $low $high]
}

generate tayra_bjt_reservoir cap_cmim sg13g2::cap_cmim w $reservoir_size l $reservoir_size

cellname create tayra_bjt
load tayra_bjt

# Terminal of a placed device, as {x y}
proc terminal {name which} {
    global place_of variant_of offset
    lassign $place_of($name) x y flip
    lassign $offset($variant_of($name),$which) dx dy
    if {$flip} { set dx [expr {-$dx}] }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc put {name x y {flip 0}} {
    global cell variant_of place_of
    place $cell($variant_of($name)) $name $x $y $flip
    set place_of($name) [list $x $y $flip]
}

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

lassign $ring_inner inner_left inner_bottom inner_right inner_top
lassign $ring_contact contact_left contact_bottom contact_right contact_top
lassign $strap strap_l strap_r
set half_x [expr {$pitch_x / 2.0}]
set half_y [expr {$pitch_y / 2.0}]

# Every site gets the same substrate ring, emitter tie and diode strap. A
# unit's strap goes up to its line, a dummy's strap to the ring.
proc unit_wiring {x y net} {
    global inner_left inner_bottom inner_right inner_top
    global contact_left contact_bottom contact_right contact_top
    global strap_l strap_r strap_via bar_collector bar_base emitter_bar emitter_via
    global half_x half_y

    # Ring contacts and the Metal1 mesh around the ring. Magic reports each
    # contact as a problem ("parent and child disagree on CIF" for pSD),
    # because its pSD overlaps the kit cell's. The union it writes is what
    # the kit's deck checks.
    rect psc [expr {$x + $contact_left}] [expr {$y + $contact_bottom}] \
        [expr {$x + $contact_left + 0.2}] [expr {$y + $contact_top}]
    rect psc [expr {$x + $contact_right - 0.2}] [expr {$y + $contact_bottom}] \
        [expr {$x + $contact_right}] [expr {$y + $contact_top}]
    rect psc [expr {$x + $contact_left}] [expr {$y + $contact_bottom}] \
        [expr {$x + $contact_right}] [expr {$y + $contact_bottom + 0.2}]
    rect psc [expr {$x + $contact_left}] [expr {$y + $contact_top - 0.2}] \
        [expr {$x + $contact_right}] [expr {$y + $contact_top}]
    rect m1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $inner_left}] [expr {$y + $half_y}]
    rect m1 [expr {$x + $inner_right}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect m1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $inner_bottom}]
    rect m1 [expr {$x - $half_x}] [expr {$y + $inner_top}] [expr {$x + $half_x}] [expr {$y + $half_y}]

    # emitter to the ring
    lassign $emitter_bar left right low high
    rect m2 [expr {$x + $left}] [expr {$y + $low}] [expr {$x + $right}] [expr {$y + $high}]
    via via1 [expr {$x + $emitter_via}] $y

    # collector and base joined
    lassign $bar_collector low high
    rect m1 [expr {$x + $strap_l}] [expr {$y + $low}] [expr {$x - 0.9}] [expr {$y + $high}]
    lassign $bar_base low high
    rect m1 [expr {$x + $strap_l}] [expr {$y + $low}] [expr {$x - 0.9}] [expr {$y + $high}]
    rect m1 [expr {$x + $strap_l}] [expr {$y + [lindex $bar_base 0]}] \
        [expr {$x + $strap_r}] [expr {$y + [lindex $bar_collector 1]}]

    if {$net eq "VSS"} {
        rect m1 [expr {$x + $inner_left - 0.1}] [expr {$y - 0.15}] [expr {$x + $strap_l}] [expr {$y + 0.15}]
        return
    }
    via via1 [expr {$x + $strap_via}] $y
}

set serial 0
for {set row 0} {$row < $row_count} {incr row} {
    for {set column 0} {$column < $column_count} {incr column} {
        set kind [string index [lindex $rows $row] $column]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {$kind eq "D"} {
            place npn13G2 QX_$serial $x $y
            unit_wiring $x $y VSS
            incr serial
        } else {
            place npn13G2 Q_$kind $x $y
            unit_wiring $x $y U\[$kind\]
        }
    }
}
set array_right [expr {($column_count - 1) * $pitch_x + $half_x}]
set array_top [expr {($row_count - 1) * $pitch_y + $half_y}]

# ---------------------------------------------------------------------------
# Switch row
# ---------------------------------------------------------------------------

# MB's top level with MF's
set force_variant $variant_of(MF\[0\])
set back_variant $variant_of(MB\[0\])
lassign $bounds($force_variant) - - - row_top
set back_y [expr {$switch_y + $row_top - [lindex $bounds($back_variant) 3]}]

# A via lands on a strip only with the Metal2 endcap (V2.c1) to spare
proc check_landing {name which y} {
    global place_of variant_of strip
    lassign $place_of($name) - y_device
    lassign $strip($variant_of($name)) low high
    if {$y - 0.15 < $y_device + $low || $y + 0.15 > $y_device + $high} {
        fail "a via at y = $y leaves no Metal2 endcap on the [string map {D drain S source} $which] strip of $name\
            ([format %.3f [expr {$y_device + $low}]] to [format %.3f [expr {$y_device + $high}]])"
    }
}

set slot_pitch [expr {3 * $device_pitch}]
for {set k 0} {$k < 9} {incr k} {
    set slot_x($k) [expr {$line_x(4) + ($k - 4) * $slot_pitch}]
    put MF\[$k\] [expr {$slot_x($k) - $device_pitch}] $switch_y
    put MS\[$k\] $slot_x($k) [expr {$switch_y - $ms_drop}]
    put MB\[$k\] [expr {$slot_x($k) + $device_pitch}] $back_y 1
}

set row_left [expr {$slot_x(0) - $device_pitch - $oxide_edge}]
set row_right [expr {$slot_x(8) + $device_pitch + $oxide_edge}]
set top_rail [expr {$switch_y + $row_top + $tap_gap + $tap_half}]
set bottom_rail [expr {$link_y - 1.0}]

for {set k 0} {$k < 9} {incr k} {
    set unit U\[$k\]

    # sources joined by the unit's strap, where its line lands
    lassign [terminal MF\[$k\] S] x_force
    lassign [terminal MS\[$k\] S] x_sense y_sense
    lassign [terminal MB\[$k\] S] x_back
    wire m3 $unit [expr {$x_force - $line_half}] [expr {$strap_y - $line_half}] \
        [expr {$x_back + $line_half}] [expr {$strap_y + $line_half}]
    via via2 $x_force $strap_y
    via via2 $x_back $strap_y
    wire m2 $unit [expr {$x_sense - 0.1}] [expr {$y_sense - 0.2}] [expr {$x_sense + 0.1}] [expr {$strap_y + 0.15}]
    via via2 $x_sense $strap_y

    # drains to their buses
    lassign [terminal MF\[$k\] D] x
    via via2 $x $bus_y(F1)
    lassign [terminal MB\[$k\] D] x
    via via2 $x $bus_y(VBE2)
    foreach {name which y} [list MF\[$k\] S $strap_y MB\[$k\] S $strap_y MF\[$k\] D $bus_y(F1) MB\[$k\] D $bus_y(VBE2)] {
        check_landing $name $which $y
    }
    lassign [terminal MS\[$k\] D] x y
    wire m2 VBE1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$bus_y(VBE1) + 0.15}]
    via via2 $x $bus_y(VBE1)

    # gates down to the port row, SEL[k] joined under MF and MS
    lassign [terminal MF\[$k\] G] x_gate y_gate
    lassign [terminal MS\[$k\] G] x_sense_gate
    set select SEL\[$k\]
    wire m2 $select [expr {$x_gate - 0.14}] [expr {$link_y - 0.15}] [expr {$x_sense_gate + 0.14}] [expr {$link_y + 0.15}]
    wire m2 $select [expr {$x_sense_gate - 0.14}] [expr {$link_y - 0.15}] [expr {$x_sense_gate + 0.14}] $y_gate
    wire m2 $select [expr {$x_gate - 0.14}] $port_end [expr {$x_gate + 0.14}] $y_gate
    port_label $select m2 [expr {$x_gate - 0.14}] $port_end [expr {$x_gate + 0.14}] [expr {$port_end + 0.5}]

    lassign [terminal MB\[$k\] G] x_gate y_gate
    set select SELB\[$k\]
    wire m2 $select [expr {$x_gate - 0.14}] $port_end [expr {$x_gate + 0.14}] $y_gate
    port_label $select m2 [expr {$x_gate - 0.14}] $port_end [expr {$x_gate + 0.14}] [expr {$port_end + 0.5}]
}

# buses across the row and on to their trunks
for {set index 0} {$index < [llength $trunk_order]} {incr index} {
    set trunk_x([lindex $trunk_order $index]) [expr {$trunk_first + $index * $trunk_pitch}]
}
foreach net {F1 VBE2 VBE1} {
    set y $bus_y($net)
    wire m3 $net $row_left [expr {$y - $bus_half}] [expr {$trunk_x($net) + 0.15}] [expr {$y + $bus_half}]
    lappend reach($net) $y
}

# substrate rails above and below the row, joined at both ends
foreach rail [list $top_rail $bottom_rail] {
    rect hvpsd $row_left [expr {$rail - $tap_half}] $row_right [expr {$rail + $tap_half}]
    rect hvpsc [expr {$row_left + 0.1}] [expr {$rail - $cut_half}] [expr {$row_right - 0.1}] [expr {$rail + $cut_half}]
    wire m1 VSS $strap_left [expr {$rail - $rail_half}] $strap_right [expr {$rail + $rail_half}]
}
wire m1 VSS $strap_left [expr {$bottom_rail - $rail_half}] [expr {$strap_left + 0.6}] $shield_top
wire m1 VSS [expr {$strap_right - 0.6}] [expr {$bottom_rail - $rail_half}] $strap_right $shield_top
port_label VSS m1 $strap_left [expr {$bottom_rail - $rail_half}] [expr {$strap_left + 0.6}] [expr {$bottom_rail + 0.3}]

# Metal1 under the fan-out and the channel, so that every line runs over
# the same plane
lassign $column_tap tap_left tap_right
wire m1 VSS $strap_left [expr {$top_rail - $rail_half}] $tap_right $shield_top

# ---------------------------------------------------------------------------
# Unit lines and fan-out
# ---------------------------------------------------------------------------

# Each line runs from its unit down to the strap of its slot, with one jog
# on its own level: the outer lines jog first, so that no two cross. The
# lines that jog less run on above their unit, so that every unit carries
# the same length of wire to its switches.
for {set k 0} {$k < 9} {incr k} {
    lassign $site($k) row column
    set unit_y($k) [expr {$row * $pitch_y}]
    set stub($k) [expr {abs([lindex $line_offset [expr {3 - $row}]] - $strap_via)}]
    set jog($k) [expr {abs($slot_x($k) - $line_x($k))}]
    set level [expr {$k < 4 ? $k : 8 - $k}]
    set jog_y($k) [expr {$jog_first - $level * $jog_pitch}]
    lappend needs [expr {$unit_y($k) + $line_half + $jog($k) + $stub($k)}]
}
set common [tcl::mathfunc::max {*}$needs]

for {set k 0} {$k < 9} {incr k} {
    set unit U\[$k\]
    set x $line_x($k)
    set column_x_k [expr {[lindex $site($k) 1] * $pitch_x}]
    set top [expr {$common - $jog($k) - $stub($k)}]

    # tap from the unit's strap
    wire m2 $unit [expr {$x - $line_half}] [expr {$unit_y($k) - 0.15}] \
        [expr {$column_x_k + $strap_r}] [expr {$unit_y($k) + 0.15}]
    via via2 $x $unit_y($k)

    if {$k == 4} {
        wire m3 $unit [expr {$x - $line_half}] [expr {$strap_y - $line_half}] [expr {$x + $line_half}] $top
    } else {
        set low [tcl::mathfunc::min $x $slot_x($k)]
        set high [tcl::mathfunc::max $x $slot_x($k)]
        wire m3 $unit [expr {$x - $line_half}] [expr {$jog_y($k) - $line_half}] [expr {$x + $line_half}] $top
        wire m3 $unit [expr {$low - $line_half}] [expr {$jog_y($k) - $line_half}] \
            [expr {$high + $line_half}] [expr {$jog_y($k) + $line_half}]
        wire m3 $unit [expr {$slot_x($k) - $line_half}] [expr {$strap_y - $line_half}] \
            [expr {$slot_x($k) + $line_half}] [expr {$jog_y($k) + $line_half}]
    }
    set line_length($k) [expr {$top - $strap_y + $jog($k) + $stub($k)}]
    lappend tops $top
}
for {set k 1} {$k < 9} {incr k} {
    if {abs($line_length($k) - $line_length(0)) > 0.01} {
        fail "unit $k has [format %.2f $line_length($k)] um of line, unit 0 [format %.2f $line_length(0)] um"
    }
}

# guards along each column, tied down to the mesh below the bottom row
set guard_top [expr {[tcl::mathfunc::max {*}$tops] + $line_half}]
set guard_foot [expr {-$half_y + 0.6}]
for {set column 1} {$column <= 3} {incr column} {
    foreach guard $guard_offset {
        set x [expr {$column * $pitch_x + $guard}]
        wire m3 VSS [expr {$x - $line_half}] [expr {$guard_foot - $line_half}] [expr {$x + $line_half}] $guard_top
        via via2 $x $guard_foot
        wire m2 VSS [expr {$x - $line_half}] [expr {$guard_foot - $line_half}] [expr {$x + $line_half}] [expr {$guard_foot + 0.65}]
        via via1 $x [expr {$guard_foot + 0.5}]
    }
}

# the plane goes on under the lines above the array
wire m1 VSS [expr {$line_x(0) - 1.0}] [expr {$array_top - 0.5}] \
    [expr {$line_x(8) + 1.0}] [expr {[tcl::mathfunc::max {*}$tops] + 0.5}]

# ---------------------------------------------------------------------------
# Mirror stack
# ---------------------------------------------------------------------------

proc half_width {name} {
    global variant_of offset
    return [expr {abs([lindex $offset($variant_of($name),D) 0]) + 0.15}]
}

set source_x {}
foreach {y cascode source} $mirror_rows {
    put $cascode $cascode_x $y
    if {$source eq "-"} { continue }
    set x [expr {$cascode_x + [half_width $cascode] + $diffusion_gap + [half_width $source]}]
    if {$source_x ne "" && abs($x - $source_x) > 0.001} { fail "the current sources of the stack are not aligned" }
    set source_x $x
    put $source $x $y

    # cascode source to current source drain
    lassign [terminal $cascode S] x_left y_link
    lassign [terminal $source D] x_right
    wire m2 [lindex $device($source) 3] [expr {$x_left - 0.1}] [expr {$y_link - 0.1}] \
        [expr {$x_right + 0.1}] [expr {$y_link + 0.1}]
}

# gate lines, supply line and the n-well tap strip
set pb_x [expr {$source_x + $pb_offset}]
lassign [terminal MK S] vdda_x
set tap_x [expr {$vdda_x + 0.15 + $well_tap_gap + $tap_half}]
set stack_top [lindex $mirror_rows 0]
set stack_bottom [lindex $mirror_rows end-2]

foreach {y cascode source} $mirror_rows {
    if {$source eq "-"} { continue }
    lassign [terminal $source G] - y_gate
    via via2 $pb_x $y_gate
    lappend stack_reach(PB) $y_gate
    lassign [terminal $cascode G] - y_gate
    via via2 $cascode_x $y_gate
    lappend stack_reach(PC) $y_gate
    lassign [terminal $source S] x y_source
    via via2 $x $y_source
    lappend stack_reach(VDDA) $y_source
    rect m1 $x [expr {$y_source - 0.15}] $tap_x [expr {$y_source + 0.15}]
}
foreach {net x} [list PB $pb_x PC $cascode_x VDDA $vdda_x] {
    set top [expr {[tcl::mathfunc::max {*}$stack_reach($net)] + 0.15}]
    wire m3 $net [expr {$x - $line_half}] $port_end [expr {$x + $line_half}] $top
    port_label $net m3 [expr {$x - $line_half}] $port_end [expr {$x + $line_half}] [expr {$port_end + 0.5}]
}

# Taps on both sides of the stack keep every PMOS within the 20 um of a
# well tie that latch-up allows. They are joined above the well.
set left_tap_x [expr {$cascode_x - [half_width MKC] - $well_tap_gap - $tap_half}]
set well_bottom [expr {$stack_bottom - 1.2}]
set well_top [expr {$stack_top + 1.2}]
foreach x [list $left_tap_x $tap_x] {
    rect hvnsd [expr {$x - $tap_half}] [expr {$well_bottom + $well_margin}] \
        [expr {$x + $tap_half}] [expr {$well_top - $well_margin}]
    rect hvnsc [expr {$x - $cut_half}] [expr {$well_bottom + $well_margin + 0.1}] \
        [expr {$x + $cut_half}] [expr {$well_top - $well_margin - 0.1}]
    wire m1 VDDA [expr {$x - $rail_half}] [expr {$well_bottom + $well_margin}] \
        [expr {$x + $rail_half}] [expr {$well_top + 0.6}]
}
wire m1 VDDA [expr {$left_tap_x - $rail_half}] [expr {$well_top}] [expr {$tap_x + $rail_half}] [expr {$well_top + 0.6}]
rect nwell [expr {$left_tap_x - $tap_half - $well_margin}] $well_bottom \
    [expr {$tap_x + $tap_half + $well_margin}] $well_top

# MKP: source to the tap strip, drain and gate to the channel
lassign [terminal MKP S] x y
rect m1 $x [expr {$y - 0.15}] $tap_x [expr {$y + 0.15}]

# ---------------------------------------------------------------------------
# Keep-alive column, dump unit and reservoir
# ---------------------------------------------------------------------------

foreach {name y} $column_rows {
    put $name $column_x $y
}
lassign [terminal MKN S] x y
rect m1 $x [expr {$y - 0.15}] $tap_right [expr {$y + 0.15}]
set column_bottom [expr {[lindex $column_rows end] - 1.0}]
set column_top [expr {[lindex $column_rows 1] + 1.0}]
rect hvpsd [expr {($tap_left + $tap_right) / 2.0 - $tap_half}] $column_bottom \
    [expr {($tap_left + $tap_right) / 2.0 + $tap_half}] $column_top
rect hvpsc [expr {($tap_left + $tap_right) / 2.0 - $cut_half}] [expr {$column_bottom + 0.1}] \
    [expr {($tap_left + $tap_right) / 2.0 + $cut_half}] [expr {$column_top - 0.1}]

lassign $dump_site dump_x dump_y
place npn13G2 QD $dump_x $dump_y
unit_wiring $dump_x $dump_y DUMP
wire m1 VSS $tap_left $shield_top $tap_right [expr {$dump_y - $half_y + 0.5}]
set dump_line [expr {$dump_x + [lindex $line_offset end]}]
wire m2 DUMP [expr {$dump_line - $line_half}] [expr {$dump_y - 0.15}] \
    [expr {$dump_x + $strap_r}] [expr {$dump_y + 0.15}]

# The reservoir's top plate leaves on a TopMetal1 tab below the capacitor
# and comes down to the V_BE1 trunk. Its bottom plate steps down to the
# array's Metal1 from its left margin.
lassign $reservoir cap_x cap_y
place tayra_bjt_reservoir XCR $cap_x $cap_y
set cap_edge [expr {$cap_y - $reservoir_size / 2.0 - 0.6}]
set tab_x $trunk_x(VBE1)
rect m6 [expr {$tab_x - 1.2}] [expr {$cap_edge - 4.1}] [expr {$tab_x + 1.2}] [expr {$cap_edge + 1.5}]
rect m5 [expr {$tab_x - 1.2}] [expr {$cap_edge - 4.1}] [expr {$tab_x + 1.2}] [expr {$cap_edge - 1.7}]
rect via5 [expr {$tab_x - 0.6}] [expr {$cap_edge - 3.2}] [expr {$tab_x + 0.6}] [expr {$cap_edge - 2.0}]
wire m4 VBE1 [expr {$tab_x - 1.2}] [expr {$cap_edge - 4.1}] [expr {$tab_x + 1.2}] [expr {$cap_edge - 1.7}]
via via4 $tab_x [expr {$cap_edge - 3.7}] 0.2
set trunk_end(VBE1) [expr {$cap_edge - 3.7}]

set plate_x [expr {$cap_x - $reservoir_size / 2.0 - 0.3}]
set plate_y [expr {$cap_y - 8.0}]
via via4 $plate_x $plate_y 0.15
wire m4 VSS [expr {$plate_x - 1.2}] [expr {$plate_y - 0.25}] [expr {$plate_x + 0.25}] [expr {$plate_y + 0.25}]
via via3 [expr {$plate_x - 0.95}] $plate_y 0.1
wire m3 VSS [expr {$plate_x - 2.15}] [expr {$plate_y - 0.25}] [expr {$plate_x - 0.7}] [expr {$plate_y + 0.25}]
via via2 [expr {$plate_x - 1.9}] $plate_y 0.1
wire m2 VSS [expr {$plate_x - 3.1}] [expr {$plate_y - 0.25}] [expr {$plate_x - 1.65}] [expr {$plate_y + 0.25}]
via via1 [expr {$plate_x - 2.85}] $plate_y 0.1
rect m1 $array_right [expr {$plate_y - 0.3}] [expr {$plate_x - 2.6}] [expr {$plate_y + 0.3}]

# Narrow strips that carry no stub are lengthened to the Metal2 minimum area
foreach {name which} {MKP S MKN S MD S} {
    lassign [terminal $name $which] x y
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.6}]
}

# ---------------------------------------------------------------------------
# Channel stubs and trunks
# ---------------------------------------------------------------------------

# Pins reached from the right, as {device terminal}: drains and sources at
# their label, gates on a Metal2 tab below the pad, and the sources of the
# column raised on Metal2 above the device.
set right_pins {
    MQ1C D  MIC D  MKC D  MDC D  MKP D  MKP G
    MKV D   MKV S  MKV G  MKD D  MKD S  MKD G  MKN D  MKN G
}
foreach {name which} $right_pins {
    lassign $device($name) kind width length drain gate source
    set net [dict get [list D $drain G $gate S $source] $which]
    lassign [terminal $name $which] x y
    if {$which eq "G"} {
        wire m2 $net [expr {$x - 0.14}] [expr {$y - 0.45}] [expr {$x + 0.14}] $y
        set y [expr {$y - 0.25}]
    } elseif {$which eq "S"} {
        wire m2 $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.95}]
        set y [expr {$y + 0.8}]
    } elseif {$width < 1.0} {
        wire m2 $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.6}]
    }
    via via2 $x $y
    wire m3 $net [expr {$trunk_x($net) - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lappend reach($net) $y
}

# the dump unit's line
wire m3 DUMP [expr {$trunk_x(DUMP) - 0.15}] [expr {$dump_y - 0.15}] [expr {$dump_line + 0.15}] [expr {$dump_y + 0.15}]
via via2 $dump_line $dump_y
lappend reach(DUMP) $dump_y

foreach net $trunk_order {
    if {![info exists reach($net)]} { fail "no pin reaches the trunk of $net" }
    set x $trunk_x($net)
    set bottom [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
    set top [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    if {[info exists trunk_end($net)]} { set top [tcl::mathfunc::max $top $trunk_end($net)] }
    wire m4 $net [expr {$x - $trunk_half}] $bottom [expr {$x + $trunk_half}] $top
    foreach y $reach($net) {
        via via3 $x $y
    }
    if {$net in $ports} {
        port_label $net m4 [expr {$x - $trunk_half}] $bottom [expr {$x + $trunk_half}] [expr {$bottom + 0.5}]
    }
}

# ---------------------------------------------------------------------------
# Spacing of the drawn wires
# ---------------------------------------------------------------------------

set count [llength $wires]
for {set first 0} {$first < $count} {incr first} {
    lassign [lindex $wires $first] layer net left bottom right top
    for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
        lassign [lindex $wires $second] layer2 net2 left2 bottom2 right2 top2
        if {$layer ne $layer2 || $net eq $net2} { continue }
        set gap_x [expr {max($left2 - $right, $left - $right2)}]
        set gap_y [expr {max($bottom2 - $top, $bottom - $top2)}]
        if {$gap_x < $metal_space && $gap_y < $metal_space} {
            fail "$net and $net2 come too close on $layer near ([format %.2f $left], [format %.2f $bottom])"
        }
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

foreach port $ports {
    if {[lsearch -exact $labelled $port] < 0} { fail "port $port has no label" }
}

select top cell
puts "tayra_bjt: [box width] x [box height] um"
puts "  9 units and $dummies dummies, [format %.2f $line_length(0)] um of line a unit"
gds write [layout_file]
quit -noprompt
