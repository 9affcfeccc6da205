set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    set cell $::env(MEEPA_CELL)
    set source [file join $root build mag]
    set output [file join $root build gds]
    file mkdir $output
    cd $source
    addpath $source
    drc off
    crashbackups stop

    # magic makes an empty cell for a name that it cannot find, so look first
    if {![file exists [file join $source $cell.mag]]} {
        error "gds: no build/mag/$cell.mag, run make layouts first"
    }
    load $cell
    set path [file join $output $cell.gds]
    file delete -force $path
    gds write $path
    if {![file exists $path]} {
        error "gds: $cell.gds was not written"
    }
} message]} {
    puts stderr "gds error: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
