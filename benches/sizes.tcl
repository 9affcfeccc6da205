#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizes.tcl]

lassign $argv output
if {$output eq "" || [llength $argv] != 1} {
    puts stderr "usage: tclsh benches/sizes.tcl OUTFILE"
    exit 2
}

file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "* sizes for the testbenches, written by benches/sizes.tcl from design/sizes.tcl"
puts $handle ".param mirror_ratio=$sizes::mirror_ratio"
puts $handle ".param divider_small=$sizes::divider_small divider_large=$sizes::divider_large"
puts $handle ".param biascap_unit=$sizes::biascap_unit biascap_rows=$sizes::biascap_rows biascap_columns=$sizes::biascap_columns"
puts $handle ".param follower_w=$sizes::follower_w follower_l=$sizes::follower_l select_w=$sizes::select_w select_l=$sizes::select_l"
puts $handle ".param column_load_w=$sizes::column_load_w column_load_l=$sizes::column_load_l"
close $handle
