# ---------------------------------------------------------------------------
# drawing.tcl    shared procedures of the Magic drawing scripts
# ---------------------------------------------------------------------------

# Each script sets drawing_cell before it sources this file.

proc fail {message} {
    global drawing_cell
    puts stderr "$drawing_cell.tcl: $message"
    exit 1
}

# coordinates are rounded to the 5 nm grid, which drops the float residue
proc at {value} {
    return [format %.3fum $value]
}

proc rect {layer left bottom right top} {
    box values [at $left] [at $bottom] [at $right] [at $top]
    paint $layer
}

# The GDS goes into $LAYOUT_DIR, or build/layout when it is not set.
proc layout_file {} {
    global drawing_cell env
    if {[info exists env(LAYOUT_DIR)]} {
        set folder $env(LAYOUT_DIR)
    } else {
        set folder build/layout
    }
    file mkdir $folder
    return [file join $folder $drawing_cell.gds]
}

# a kit device from its Magic generator, renamed to cell
proc generate {cell what args} {
    if {[catch {set generated [magic::gencell_makecell {*}$args]} problem]} {
        fail "$what generator: $problem"
    }
    cellname rename $generated $cell
}
