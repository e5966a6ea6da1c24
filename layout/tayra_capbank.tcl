# ---------------------------------------------------------------------------
# tayra_capbank.tcl    common-centroid cap_cmim bank in Magic
# ---------------------------------------------------------------------------

set drawing_cell tayra_capbank
source [file join [file dirname [info script]] drawing.tcl]

# Placement, top row first: 1 is a C1 unit, 2 a C2 unit, F a core fill
# dummy and D a ring dummy. The table must stay symmetric about both axes,
# so that C1 and C2 share one centroid.
set placement {
    DDDDDDDDDDDD
    DFF222222FFD
    D2222222222D
    D2222222222D
    D2222112222D
    D2221111222D
    D2222112222D
    D2222222222D
    D2222222222D
    DFF222222FFD
    DDDDDDDDDDDD
}

# Nets of each kind of unit, and its instance prefix as in the schematic
array set top_net    {1 VC1  2 VC2   F VSS  D VSS}
array set bottom_net {1 VSS  2 VBE2  F VSS  D VSS}
array set prefix     {1 c1   2 c2    F cf   D cr}
array set expected   {1 8    2 74    F 8    D 42}

# ---------------------------------------------------------------------------
# Geometry, in um
# ---------------------------------------------------------------------------

set unit_size    28.81
set pitch_x      32.0
set pitch_y      40.0
set plate_half   15.005
set top_half     14.205

# Routing channel above each row, offsets from the Metal5 edge of the row
# below. TopMetal2 buses take the top plates and Metal4 buses the bottom
# plates, and the two never overlap.
set channel_bus(VC2)   {m7 0.5 2.5}
set channel_bus(VC1)   {m7 4.5 6.5}
set channel_bus(VSS)   {m4 7.0 8.0}
set channel_bus(VBE2)  {m4 8.4 9.4}
set top_tab_end        6.5
set bottom_tab_end     7.0
set strap_via          {8.2 9.4}

# Every active unit gets the same tab on both plates, whichever bus it
# lands on, so that the wire per unit is equal in C1 and C2. Magic's own
# MIM.e check flags each tab where it crosses the MIM edge, because tab
# and plate sit in different cells. The kit's KLayout deck passes them.
set top_tab      {-12.0 -10.0}
set bottom_tab   {10.0 12.0}

# C1 top plates are joined on TopMetal1 across the gaps and channels
# between them, and leave the cluster by one TopMetal2 bus from the tab
# of the unit named here (row and column, from 0 at the bottom left).
# A bus through every C1 row gave C1 twice the wiring capacitance per
# unit of C2, and C2/C1 came out 0.7% low.
set c1_exit      {5 4}
set c1_link      {-1.0 1.0}

# Vertical trunks left of the array, one per net, and the left edge
array set trunk {
    VBE2  {m5 -20.0 -18.0}
    VSS   {m5 -24.0 -22.0}
    VC2   {m6 -29.0 -27.0}
}
set left_edge    -33.0

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc bus_centre {net} {
    global channel_bus
    lassign $channel_bus($net) layer low high
    return [expr {($low + $high) / 2.0}]
}

# ---------------------------------------------------------------------------
# Placement table check
# ---------------------------------------------------------------------------

set rows [lreverse $placement]
set row_count [llength $rows]
set column_count [string length [lindex $rows 0]]
foreach kind {1 2 F D} { set count($kind) 0 }

for {set row 0} {$row < $row_count} {incr row} {
    set line [lindex $rows $row]
    if {[string length $line] != $column_count} {
        fail "placement row [expr {$row_count - $row}] has [string length $line] units, not $column_count"
    }
    foreach kind [split $line ""] {
        if {![info exists count($kind)]} { fail "unknown unit '$kind' in the placement table" }
        incr count($kind)
    }
    set mirrored [lindex $rows [expr {$row_count - 1 - $row}]]
    if {$line ne [string reverse $line] || $line ne $mirrored} {
        fail "placement row [expr {$row_count - $row}] breaks the symmetry of the table"
    }
}
foreach kind {1 2 F D} {
    if {$count($kind) != $expected($kind)} {
        fail "the table holds $count($kind) units of kind $kind, the schematic $expected($kind)"
    }
}

proc kind_at {row column} {
    global rows
    return [string index [lindex $rows $row] $column]
}
if {[kind_at {*}$c1_exit] ne "1"} {
    fail "the C1 exit at row [lindex $c1_exit 0], column [lindex $c1_exit 1] is no C1 unit"
}

# ---------------------------------------------------------------------------
# Unit cell from the kit's device generator
# ---------------------------------------------------------------------------

generate tayra_capbank_unit cap_cmim sg13g2::cap_cmim w $unit_size l $unit_size

cellname create tayra_capbank
load tayra_capbank

# ---------------------------------------------------------------------------
# Units and their tabs
# ---------------------------------------------------------------------------

foreach kind {1 2 F D} { set serial($kind) 0 }

for {set row 0} {$row < $row_count} {incr row} {
    set kinds [split [lindex $rows $row] ""]
    for {set column 0} {$column < $column_count} {incr column} {
        set kind [lindex $kinds $column]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]

        box values ${x}um ${y}um ${x}um ${y}um
        getcell tayra_capbank_unit child 0 0
        identify $prefix($kind)_$serial($kind)
        incr serial($kind)

        # bottom plate down to its Metal4 bus
        set channel [expr {$y - $pitch_y + $plate_half}]
        lassign $bottom_tab left right
        rect m5 [expr {$x + $left}] [expr {$channel + $bottom_tab_end}] \
            [expr {$x + $right}] [expr {$y - $plate_half + 1.0}]
        set net $bottom_net($kind)
        set centre [expr {$channel + [bus_centre $net]}]
        rect via4 [expr {$x + $left + 0.5}] [expr {$centre - 0.4}] \
            [expr {$x + $right - 0.5}] [expr {$centre + 0.4}]
        lappend users([expr {$row - 1}],$net) [expr {$x + $right}]

        # dummy top plate tied to its bottom tab, so no plate floats
        if {$top_net($kind) eq "VSS"} {
            rect m6 [expr {$x + $left}] [expr {$channel + $bottom_tab_end}] \
                [expr {$x + $right}] [expr {$y - $top_half + 1.0}]
            lassign $strap_via low high
            rect via5 [expr {$x + $left + 0.4}] [expr {$channel + $low}] \
                [expr {$x + $right - 0.4}] [expr {$channel + $high}]
            continue
        }

        # top plate up to its TopMetal2 bus
        set channel [expr {$y + $plate_half}]
        lassign $top_tab left right
        rect m6 [expr {$x + $left}] [expr {$y + $top_half - 1.0}] \
            [expr {$x + $right}] [expr {$channel + $top_tab_end}]
        set net $top_net($kind)
        if {$kind eq "1" && [list $row $column] ne $c1_exit} { continue }
        set centre [expr {$channel + [bus_centre $net]}]
        rect via6 [expr {$x + $left + 0.05}] [expr {$centre - 0.95}] \
            [expr {$x + $right - 0.05}] [expr {$centre + 0.95}]
        lappend users($row,$net) [expr {$x + $right}]
    }
}

# ---------------------------------------------------------------------------
# C1 cluster links
# ---------------------------------------------------------------------------

lassign $c1_link low high
for {set row 0} {$row < $row_count} {incr row} {
    for {set column 0} {$column < $column_count} {incr column} {
        if {[kind_at $row $column] ne "1"} { continue }
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {[kind_at $row [expr {$column + 1}]] eq "1"} {
            rect m6 [expr {$x + $top_half - 1.0}] [expr {$y + $low}] \
                [expr {$x + $pitch_x - $top_half + 1.0}] [expr {$y + $high}]
        }
        if {$row + 1 < $row_count && [kind_at [expr {$row + 1}] $column] eq "1"} {
            rect m6 [expr {$x + $low}] [expr {$y + $top_half - 1.0}] \
                [expr {$x + $high}] [expr {$y + $pitch_y - $top_half + 1.0}]
        }
    }
}

# ---------------------------------------------------------------------------
# Channel buses and trunks
# ---------------------------------------------------------------------------

foreach name [lsort [array names users]] {
    lassign [split $name ,] row net
    lassign $channel_bus($net) layer low high
    set channel [expr {$row * $pitch_y + $plate_half}]
    set bottom [expr {$channel + $low}]
    set top [expr {$channel + $high}]
    set centre [expr {($bottom + $top) / 2.0}]
    lappend span($net) $bottom $top
    if {![info exists trunk($net)]} {
        rect $layer $left_edge $bottom [tcl::mathfunc::max {*}$users($name)] $top
        continue
    }
    lassign $trunk($net) trunk_layer trunk_left trunk_right
    rect $layer $trunk_left $bottom [tcl::mathfunc::max {*}$users($name)] $top

    if {$layer eq "m4"} {
        rect via4 [expr {$trunk_left + 0.5}] [expr {$centre - 0.4}] \
            [expr {$trunk_right - 0.5}] [expr {$centre + 0.4}]
    } else {
        rect via6 [expr {$trunk_left + 0.05}] [expr {$centre - 0.95}] \
            [expr {$trunk_right - 0.05}] [expr {$centre + 0.95}]
    }
}

# port labels at the top of each trunk, and at the end of the C1 bus
foreach net {VC1 VC2 VBE2 VSS} {
    if {![info exists span($net)]} { fail "no unit connects to $net" }
    set bottom [tcl::mathfunc::min {*}$span($net)]
    set top [tcl::mathfunc::max {*}$span($net)]
    if {[info exists trunk($net)]} {
        lassign $trunk($net) layer left right
        rect $layer $left $bottom $right $top
        box values ${left}um [expr {$top - 2.0}]um ${right}um ${top}um
    } else {
        set layer [lindex $channel_bus($net) 0]
        box values ${left_edge}um ${bottom}um [expr {$left_edge + 2.0}]um ${top}um
    }
    label $net c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "tayra_capbank: [box width] x [box height] um"
foreach kind {1 2 F D} { puts "  $prefix($kind): $serial($kind) units" }
gds write [layout_file]
quit -noprompt
