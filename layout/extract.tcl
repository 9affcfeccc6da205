set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    source [file join $root layout extracted_netlist.tcl]
    set cell $::env(MEEPA_CELL)
    set source [file join $root build mag]
    set schematic [file join $root build netlist $cell.spice]
    set output [file join $root build extracted own]
    set work [file join $output $cell]
    set flat ${cell}_flat

    # magic makes an empty cell for a name that it cannot find, so look first
    if {![file exists [file join $source $cell.mag]]} {
        error "extract: no build/mag/$cell.mag, run make layouts first"
    }
    if {![file exists $schematic]} {
        error "extract: no build/netlist/$cell.spice, run make netlists first"
    }
    set ports [extracted::schematic_ports $schematic $cell]

    file delete -force $work [file join $output $cell.spice]
    file mkdir $work
    cd $work
    addpath $source
    drc off
    crashbackups stop

    # flat copy, top labels only
    load $cell
    flatten -dotoplabels $flat
    load $flat
    select top cell

    # extraction into the work folder
    extract path $work
    extract all
    if {![file exists [file join $work $flat.ext]]} {
        error "extract: magic wrote no $flat.ext"
    }

    extresist threshold 0
    extresist tolerance 1e-6
    extresist simplify on
    extresist all
    if {![file exists [file join $work $flat.res.ext]]} {
        error "extract: extresist wrote no $flat.res.ext"
    }
    set spread [extracted::spread_capacitance [file join $work $flat.ext] [file join $work $flat.res.ext]]
    puts "extract: substrate capacitance of $spread nets spread over their pieces"

    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    set raw [file join $work $flat.spice]
    ext2spice -o $raw
    if {![file exists $raw]} {
        error "extract: ext2spice wrote no $flat.spice"
    }

    set wires [extracted::raise_wires [extracted::read_text $raw]]
    set devices [extracted::post_layout [dict get $wires text]]
    if {[dict get $devices devices] == 0} {
        error "extract: the extraction holds no MOS device"
    }
    set text [extracted::with_ports [dict get $devices text] $cell $ports]
    if {[dict get $wires resistors] == 0} {
        error "extract: the extraction holds no wire resistor"
    }
    set path [file join $output $cell.spice]
    extracted::write_text $path "* $cell, extracted by layout/extract.tcl\n$text"
    puts [format "extract: %d wire resistors, %d raised to %g ohm, smallest %g ohm, largest %g ohm" \
        [dict get $wires resistors] [dict get $wires raised] $extracted::wire_floor \
        [dict get $wires smallest] [dict get $wires largest]]
} message]} {
    puts stderr "extract error: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
