# usage: MEEPA_CELL=NAME magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/build.tcl
set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    set cell $::env(MEEPA_CELL)
    set output [file join $root build mag]
    file mkdir $output
    cd $output
    addpath $output
    drc off
    crashbackups stop

    source [file join $root design sizes.tcl]
    source [file join $root layout primitives util.tcl]
    foreach primitive [lsort [glob [file join $root layout primitives *.tcl]]] {
        source $primitive
    }

    set script [file join $root layout cells $cell.tcl]
    if {![file exists $script]} {
        error "layout: no generator for cell $cell"
    }
    source $script
    if {[cellname list exists $cell] eq "0"} {
        error "layout: $script did not draw cell $cell"
    }

    # write the cell and what this run generated (kit device cells), never the cells
    # that it read: a rewrite of a placed cell can lose its half-grid coordinates
    foreach name [cellname list allcells] {
        if {$name eq $cell || ($name ne "(UNNAMED)" && ![file exists [file join $output $name.mag]])} {
            load $name
            save $name
        }
    }
    load $cell
    if {![file exists [file join $output $cell.mag]]} {
        error "layout: $cell.mag was not written"
    }
} message]} {
    puts stderr "layout error: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
