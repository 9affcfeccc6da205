#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizes.tcl]
source [file join $root netlist devices.tcl]

lassign $argv outdir
set cells [lrange $argv 1 end]
if {$outdir eq "" || [llength $cells] == 0} {
    puts stderr "usage: tclsh netlist/write.tcl OUTDIR CELL..."
    exit 2
}
file mkdir $outdir

foreach cell $cells {
    set source [file join $root netlist cells $cell.tcl]
    if {![file exists $source]} {
        puts stderr "netlist: no writer for cell $cell"
        exit 1
    }
    namespace eval netlist [list variable lines {}]
    source $source
    set handle [open [file join $outdir $cell.spice] w]
    puts $handle "* $cell, written by netlist/write.tcl from design/sizes.tcl"
    puts $handle [join $netlist::lines \n]
    close $handle
}
