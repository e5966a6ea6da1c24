# ---------------------------------------------------------------------------
# tayra_switches.tcl    S1, S2, S3 and the multiplexer in Magic
# ---------------------------------------------------------------------------

set drawing_cell tayra_switches
source [file join [file dirname [info script]] drawing.tcl]

# Devices as in the schematic: kind, W and L in um, drain, gate, source.
# Every NMOS body is VSS and every PMOS body VDDA.
set devices {
    M1   n  0.3  0.45  VC1      S1       VSS
    M2   n  0.3  0.45  VC2      S2       VBE2
    M3   n  0.3  0.45  IS       GATE0    VBE2
    M4   n  0.3  0.45  IS       GATE1    VC1
    M5   n  0.3  0.45  IS       GATE2    VC2
    M10  n  0.3  0.45  IS       DUMPON   DUMP
    M11  n  0.3  0.45  DUMPON   ST[0]    VSS
    M12  n  0.3  0.45  DUMPON   ST[1]    VSS
    M13  n  0.3  0.45  DUMPON   ST[2]    VSS
    M14  p  0.3  0.45  STACK1   ST[1]    VDDA
    M15  p  0.3  0.45  STACK2   ST[2]    STACK1
    M16  p  0.3  0.45  DUMPON   ST[0]    STACK2
    M29  n  2.0  0.45  STEER    DUMPON   VSS
    M30  p  0.3  4.0   STEER    DUMPON   VDDA
    M31  n  0.3  0.45  STEERB   STEER    VSS
    M32  p  0.3  0.45  STEERB   STEER    VDDA
    M33  n  0.3  0.45  ST[0]    STEER    GATE0
    M34  p  0.3  0.45  GATE0    STEERB   ST[0]
    M35  n  0.3  0.45  ST[1]    STEER    GATE1
    M36  p  0.3  0.45  GATE1    STEERB   ST[1]
    M37  n  0.3  0.45  ST[2]    STEER    GATE2
    M38  p  0.3  0.45  GATE2    STEERB   ST[2]
    M39  n  0.3  0.45  GATE0    STEERB   VSS
    M40  n  0.3  0.45  GATE1    STEERB   VSS
    M41  n  0.3  0.45  GATE2    STEERB   VSS
    M6   n  0.3  0.45  VC1      MUXC1    VIN
    M7   p  0.3  0.45  VIN      MUXC1B   VC1
    M8   n  0.3  0.45  VC2      MUXC2    VIN
    M9   p  0.3  0.45  VIN      MUXC2B   VC2
    M17  n  0.3  0.45  MUXC1    MUX      VSS
    M18  n  0.3  0.45  MUXC1    MUXC2    VSS
    M19  p  0.3  0.45  STACKC1  MUX      VDDA
    M20  p  0.3  0.45  MUXC1    MUXC2    STACKC1
    M21  n  0.3  0.45  MUXC2    MUXB     VSS
    M22  n  0.3  0.45  MUXC2    MUXC1    VSS
    M23  p  0.3  0.45  STACKC2  MUXB     MUX
    M24  p  0.3  0.45  MUXC2    MUXC1    STACKC2
    M25  n  0.3  0.45  MUXC1B   MUXC1    VSS
    M26  p  0.3  0.45  MUXC1B   MUXC1    VDDA
    M27  n  0.3  0.45  MUXC2B   MUXC2    VSS
    M28  p  0.3  0.45  MUXC2B   MUXC2    VDDA
}

set ports {VDDA VSS IS VC1 VC2 VBE2 DUMP S1 S2 ST[2] ST[1] ST[0] MUX MUXB VIN}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# One slot a device, left to right, with '-' for an empty slot. NMOS slot
# i sits at x = i * pitch and PMOS slot j at x = (j + 1/2) * pitch, so the
# stubs of the two rows never share a column. The C1 side is left of x = 0
# and the C2 side its mirror image.
set nmos_first -12
set nmos_row {
    M31 M10 M39 M33 M40 M35 M17 M18 M25 M4  M1  M6
    M3
    M8  M2  M5  M27 M22 M21 M37 M41 M11 M12 M13 M29
}
set pmos_first -10
set pmos_row {
    -   M30 -   M32 M34 M36 M19 M20 M26 M7
    M9  M28 M24 M23 M38 M14 M15 M16
}

# Devices drawn with the drain on the right
set flipped {M2 M5 M8 M21 M22 M27 M37 M41 M7 M23 M24 M28 M38}

# Pairs drawn as mirror images about x = 0, so that S1 and S2, the two
# halves of S3 and the two transmission gates put equal wiring and equal
# charge on VC1 and VC2
set mirrored {
    {M6 M8}   {M1 M2}   {M4 M5}   {M25 M27} {M18 M22} {M17 M21}
    {M35 M37} {M40 M41} {M7 M9}   {M26 M28} {M20 M24} {M19 M23}
    {M36 M38}
}

# ---------------------------------------------------------------------------
# Routing channel, bottom track first
# ---------------------------------------------------------------------------

# One Metal3 track a slot, reached by Metal2 stubs from the terminals.
# Nets that share a slot lie on opposite sides and must not meet. The
# analog nets take the tracks next to the NMOS row, the multiplexer gates
# follow after one free slot, and the gates of the PMOS halves of the
# multiplexer lie next to the PMOS row. A gate stub that runs across the
# channel beside the drain and source stubs of its own switch puts up to
# 1.8 fF on VC2, IS or V_BE2, which pulled V_BE2 down by 19 mV at a
# multiplexer move and kicked IS by 100 mV in an S3 break. The drain stub
# of the 4 um M30 falls within spacing of an NMOS column, so STEER lies
# above every track that this column reaches.
set tracks {
    {VC1 VC2}
    IS
    VBE2
    VIN
    DUMP
    {}
    MUXC1
    MUXC2
    {S1 S2}
    {GATE1 GATE2}
    {GATE0 STACK1}
    {STACKC1 STACKC2}
    MUX
    MUXB
    ST[0]
    ST[1]
    ST[2]
    DUMPON
    STACK2
    STEERB
    STEER
    {MUXC1B MUXC2B}
}
set rails {VSS VDDA}

# ---------------------------------------------------------------------------
# Geometry, in um
# ---------------------------------------------------------------------------

set pitch         2.8
set nmos_y        0.0
set track_first   0.75
set track_pitch   0.6
set track_half    0.1
set pmos_gap      1.0

# Stubs are 0.2 um wide and sit 0.035 um outside the drain and source
# pads, which keeps them 0.25 um from the gate pad of their own device.
set stub_half     0.1
set stub_shift    0.035
set stub_end      0.145
set via_half      0.1
set strap_half    0.15
set pad_half      0.105
set pad_grow      0.35

# Taps and rails, from the row's bounding box outwards
set tap_gap       0.6
set tap_half      0.18
set cut_half      0.08
set rail_half     0.3
set well_margin   0.62

set metal_space   0.21
set diff_edge     0.15

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc mirror_of {row slot} {
    if {$row eq "n"} { return [expr {-$slot}] }
    return [expr {-1 - $slot}]
}

# ---------------------------------------------------------------------------
# Table checks
# ---------------------------------------------------------------------------

foreach {name kind width length drain gate source} $devices {
    if {[info exists device($name)]} { fail "device $name is listed twice" }
    if {$kind ni {n p}} { fail "device $name has kind '$kind', not n or p" }
    set device($name) [list $kind $width $length $drain $gate $source]
    foreach net [list $drain $gate $source] { set used($net) 1 }
}
if {[array size device] != 41} {
    fail "the table holds [array size device] devices, the schematic 41"
}
foreach port $ports {
    if {![info exists used($port)]} { fail "port $port reaches no device" }
}

foreach {row first line} [list n $nmos_first $nmos_row p $pmos_first $pmos_row] {
    set slot $first
    foreach name $line {
        if {$name ne "-"} {
            if {![info exists device($name)]} { fail "placed device $name is not in the table" }
            if {[info exists place($name)]} { fail "device $name is placed twice" }
            if {[lindex $device($name) 0] ne $row} { fail "device $name is placed in the wrong row" }
            set place($name) [list $row $slot]
        }
        incr slot
    }
}
foreach name [array names device] {
    if {![info exists place($name)]} { fail "device $name is not placed" }
}
foreach name $flipped {
    if {![info exists device($name)]} { fail "flipped device $name is not in the table" }
}

foreach pair $mirrored {
    lassign $pair left right
    lassign $place($left) row slot
    if {$place($right) ne [list $row [mirror_of $row $slot]]} {
        fail "$left and $right are not placed as mirror images"
    }
    if {[lrange $device($left) 0 2] ne [lrange $device($right) 0 2]} {
        fail "$left and $right differ in kind or size"
    }
    if {([lsearch $flipped $left] < 0) == ([lsearch $flipped $right] < 0)} {
        fail "$left and $right are drawn in the same orientation"
    }
}

set slot_index 0
foreach nets $tracks {
    foreach net $nets {
        if {[info exists track($net)]} { fail "net $net has two tracks" }
        set track($net) $slot_index
    }
    incr slot_index
}
foreach net [array names used] {
    if {$net ni $rails && ![info exists track($net)]} { fail "net $net has no track" }
}

# ---------------------------------------------------------------------------
# Device cells from the kit's generators
# ---------------------------------------------------------------------------

# NMOS gates are contacted on top and PMOS gates at the bottom, both
# facing the channel. The gate contact is moved 0.08 um further out than
# the generator's default, because at W = 0.3 um its Metal1 comes within
# 0.168 um of the drain and source pads, corner to corner, which the kit's
# KLayout deck flags (M1.b). A source on a rail gets no via. Terminal
# offsets are read from the generated labels.
set gate_contact 0.3

foreach name [lsort [array names device]] {
    lassign $device($name) kind width length drain gate source
    set tied [expr {$source in $rails}]
    set variant ${kind}_${width}_${length}_$tied
    set variant_of($name) $variant
    if {[info exists cell($variant)]} { continue }

    if {$kind eq "n"} {
        set options [list sg13g2::sg13_hv_nmos topc 1 botc 0]
    } else {
        set options [list sg13g2::sg13_hv_pmos topc 0 botc 1]
    }
    lappend options w $width l $length guard 0 gate_to_polycont $gate_contact \
        viasrc [expr {$tied ? 0 : 100}]
    set cell($variant) tayra_switches_[string map {. p} $variant]
    generate $cell($variant) "MOS for $name" {*}$options

    load $cell($variant)
    select top cell
    set bounds($variant) [box values]
    foreach terminal {D S G} {
        goto $terminal
        lassign [box values] x y
        set offset($variant,$terminal) [list $x $y]
    }
}

cellname create tayra_switches
load tayra_switches

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

set track_last [expr {$track_first + ([llength $tracks] - 1) * $track_pitch}]
set pmos_y [expr {$track_last + $track_half + $stub_end + $pmos_gap}]

foreach name [lsort -dictionary [array names device]] {
    lassign $place($name) row slot
    set variant $variant_of($name)
    if {$row eq "n"} {
        set x [expr {$slot * $pitch}]
        set y $nmos_y
    } else {
        set x [expr {($slot + 0.5) * $pitch}]
        set y $pmos_y
    }
    set flip [expr {[lsearch $flipped $name] >= 0}]

    box values [at $x] [at $y] [at $x] [at $y]
    getcell $cell($variant) child 0 0
    if {$flip} { sideways }
    identify $name

    lassign $bounds($variant) left bottom right top
    set half [expr {abs([lindex $offset($variant,D) 0]) + $diff_edge}]
    lappend extent($row) [list [expr {$x - $half}] [expr {$x + $half}] $name]
    lappend bottoms($row) [expr {$y + $bottom}]
    lappend tops($row) [expr {$y + $top}]

    lassign [lrange $device($name) 3 5] drain gate source
    foreach terminal {D G S} net [list $drain $gate $source] {
        lassign $offset($variant,$terminal) dx dy
        if {$flip} { set dx [expr {-$dx}] }
        lappend terminals [list $name $row $net [expr {$x + $dx}] [expr {$y + $dy}] \
            [expr {$dx == 0 ? 0 : ($dx < 0 ? -1 : 1)}]]
    }
}

# neighbours in a row keep their diffusions well apart
foreach row {n p} {
    set previous {}
    foreach item [lsort -real -index 0 $extent($row)] {
        if {$previous ne "" && [lindex $item 0] - [lindex $previous 1] < 1.0} {
            fail "the diffusions of [lindex $previous 2] and [lindex $item 2] come within 1 um"
        }
        set previous $item
    }
}

# ---------------------------------------------------------------------------
# Stubs to the channel, straps to the rails
# ---------------------------------------------------------------------------

set nmos_rail [expr {[tcl::mathfunc::min {*}$bottoms(n)] - $tap_gap - $tap_half}]
set pmos_rail [expr {[tcl::mathfunc::max {*}$tops(p)] + $tap_gap + $tap_half}]

foreach terminal $terminals {
    lassign $terminal name row net x y side

    if {$net in $rails} {
        set rail [expr {$row eq "n" ? $nmos_rail : $pmos_rail}]
        if {($row eq "n") != ($net eq "VSS")} { fail "$name ties $net from the wrong row" }
        rect m1 [expr {$x - $strap_half}] [tcl::mathfunc::min $y $rail] \
            [expr {$x + $strap_half}] [tcl::mathfunc::max $y $rail]
        continue
    }

    # the generated drain and source pads are under the Metal1 minimum
    # area, so each grows away from its gate
    if {$side != 0} {
        set away [expr {$row eq "n" ? -1 : 1}]
        set near [expr {$y - $away * $pad_half}]
        set far [expr {$y + $away * $pad_grow}]
        rect m1 [expr {$x - $strap_half}] [tcl::mathfunc::min $near $far] \
            [expr {$x + $strap_half}] [tcl::mathfunc::max $near $far]
    }

    set centre [expr {$x + $side * $stub_shift}]
    set level [expr {$track_first + $track($net) * $track_pitch}]
    if {$row eq "n"} {
        set low [expr {$y - $stub_end}]
        set high [expr {$level + $stub_end}]
    } else {
        set low [expr {$level - $stub_end}]
        set high [expr {$y + $stub_end}]
    }
    lappend stubs [list $net [expr {$centre - $stub_half}] [expr {$centre + $stub_half}] $low $high]
    lappend reach($net) $centre
}

# stubs of different nets must keep the Metal2 spacing
set count [llength $stubs]
for {set first 0} {$first < $count} {incr first} {
    lassign [lindex $stubs $first] net left right low high
    for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
        lassign [lindex $stubs $second] other left2 right2 low2 high2
        if {$net eq $other} { continue }
        set gap_x [expr {max($left2 - $right, $left - $right2)}]
        set gap_y [expr {max($low2 - $high, $low - $high2)}]
        if {$gap_x < $metal_space && $gap_y < $metal_space} {
            fail "the stubs of $net and $other come too close at x = $left um"
        }
    }
}

foreach stub $stubs {
    lassign $stub net left right low high
    rect m2 $left $low $right $high
    set level [expr {$track_first + $track($net) * $track_pitch}]
    rect via2 $left [expr {$level - $via_half}] $right [expr {$level + $via_half}]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

foreach nets $tracks {
    set spans {}
    foreach net $nets {
        set left [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.25}]
        if {$right - $left < 1.0} { set right [expr {$left + 1.0}] }
        set span($net) [list $left $right]
        lappend spans [list $left $right $net]
    }
    set previous {}
    foreach item [lsort -real -index 0 $spans] {
        if {$previous ne "" && [lindex $item 0] - [lindex $previous 1] < 0.5} {
            fail "[lindex $previous 2] and [lindex $item 2] meet on their shared track"
        }
        set previous $item
    }
}

foreach net [array names span] {
    lassign $span($net) left right
    set level [expr {$track_first + $track($net) * $track_pitch}]
    rect m3 $left [expr {$level - $track_half}] $right [expr {$level + $track_half}]
}

# ---------------------------------------------------------------------------
# Taps, rails and the n-well
# ---------------------------------------------------------------------------

foreach row {n p} {
    set sorted [lsort -real -index 0 $extent($row)]
    set row_left($row) [lindex $sorted 0 0]
    set row_right($row) [tcl::mathfunc::max {*}[lmap item $sorted {lindex $item 1}]]
}

# the PMOS cells bring their own well, 0.62 um around the diffusion
set well_left [expr {$row_left(p) - $well_margin}]
set well_right [expr {$row_right(p) + $well_margin}]
set well_bottom [tcl::mathfunc::min {*}$bottoms(p)]
rect nwell $well_left $well_bottom $well_right [expr {$pmos_rail + $tap_half + $well_margin}]

foreach {row rail diffusion contact} [list n $nmos_rail hvpsd hvpsc p $pmos_rail hvnsd hvnsc] {
    set left $row_left($row)
    set right $row_right($row)
    rect $diffusion $left [expr {$rail - $tap_half}] $right [expr {$rail + $tap_half}]
    rect m1 $left [expr {$rail - $rail_half}] $right [expr {$rail + $rail_half}]
    rect $contact [expr {$left + 0.1}] [expr {$rail - $cut_half}] \
        [expr {$right - 0.1}] [expr {$rail + $cut_half}]
    set rail_span($row) [list $left $right $rail]
}

# ---------------------------------------------------------------------------
# Port labels
# ---------------------------------------------------------------------------

# Signal ports at the outer end of their track, rails at their left end
foreach port $ports {
    if {$port eq "VSS" || $port eq "VDDA"} {
        lassign $rail_span([expr {$port eq "VSS" ? "n" : "p"}]) left right rail
        box values [at $left] [at [expr {$rail - $rail_half}]] \
            [at [expr {$left + 1.0}]] [at [expr {$rail + $rail_half}]]
        set layer m1
    } else {
        lassign $span($port) left right
        set level [expr {$track_first + $track($port) * $track_pitch}]
        if {$left + $right > 0} { set left [expr {$right - 0.4}] }
        box values [at $left] [at [expr {$level - $track_half}]] \
            [at [expr {$left + 0.4}]] [at [expr {$level + $track_half}]]
        set layer m3
    }
    label $port c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "tayra_switches: [box width] x [box height] um"
puts "  [llength $terminals] terminals, [llength $stubs] stubs, [llength $tracks] track slots"
gds write [layout_file]
quit -noprompt
