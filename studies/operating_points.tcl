#!/usr/bin/env tclsh
# usage: tclsh studies/operating_points.tcl
namespace eval points {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $points::root design sizes.tcl]
source [file join $points::root studies ngspice_runs.tcl]
namespace eval points {namespace import ::runs::*}

namespace eval points {
    variable command "tclsh studies/operating_points.tcl"
    variable output [file join $root build operating_points]
    variable document [file join $root doc generated operating_points.rst]
    variable limits [file join $root signoff photoreceptor.limits.toml]
    variable group_file [file join $root build netlist photoreceptor_group.spice]
    variable bench_files [lmap name {dc_path.spice well_diodes.spice op_check.spice} {
        file join $root benches $name
    }]
    # the bench files include these by a path relative to benches/
    variable generated_files [lmap name {element_well.spice sizes.spice} {
        file join $root build benches $name
    }]

    variable photocurrents {10p 10e-12 1n 1e-9 10n 10e-9}
    variable pixels $::sizes::group_pixels

    # devices of pixel 0 by name, role, instance in the pixel and key in design/sizes.tcl
    variable devices {
        M1 feedback xfeedback.xunit1 m1
        M2 amplifier xamplifier.xunit1 m2
        M4 mirror_input xmirror.xinput mirror
        M3 mirror_output xmirror.xout1 mirror
        element_a element_vo xelement.xa element
        element_b element_vfb xelement.xb element
    }
    variable quantities {w l ids ide vgs vds vsb vth gm gmb gds cgg cgs cgd cgb cgsol cgdol lp_cgbov}
    variable nodes {vo vo0 pd pd0 vb vb vfb xdut.xpixel0.vfb middle xdut.xpixel0.xelement.middle}

    variable series_resistance 1e3

    # largest difference between a device's own voltages and those of its nodes
    variable voltage_tolerance 1e-3
}

proc points::case_name {case} {
    return "[dict get $case corner]_[dict get $case label]"
}

# corners

proc points::corners {path} {
    set blocks {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend blocks {}
            }
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            lset blocks end [dict replace [lindex $blocks end] $key [string trim $value \"]]
        }
    }
    if {[llength $blocks] == 0} {
        error "$path lists no corners"
    }
    return [lmap fields $blocks {corner_entry $fields $path}]
}

proc points::corner_entry {fields path} {
    foreach key {name process temp vdd params} {
        if {![dict exists $fields $key]} {
            error "a corner in $path has no $key"
        }
    }
    set name [dict get $fields name]
    set process [dict get $fields process]
    if {$process ni {tt ff ss}} {
        error "corner $name in $path has an unknown process '$process'"
    }
    set cap [expr {[dict exists $fields cap] ? [dict get $fields cap] : "typ"}]
    if {$cap ni {typ bcs wcs}} {
        error "corner $name in $path has an unknown MIM corner '$cap'"
    }
    if {![regexp {(^|[{,\s])cpd\s*=\s*([^,}\s]+)} [dict get $fields params] -> - cpd]} {
        set cpd ""
    }
    foreach {key value} [list temp [dict get $fields temp] vdd [dict get $fields vdd] cpd $cpd] {
        if {![number $value]} {
            error "corner $name in $path has no numeric $key"
        }
    }
    return [dict create corner $name process $process cap $cap temperature [dict get $fields temp] \
        vdd [dict get $fields vdd] cpd $cpd]
}

proc points::cases {corners} {
    variable photocurrents
    set cases {}
    foreach corner $corners {
        foreach {label current} $photocurrents {
            lappend cases [dict merge $corner [dict create label $label iph $current]]
        }
    }
    return $cases
}

# netlist

proc points::cells {path} {
    set lines {}
    foreach line [split [string tolower [read_text $path]] \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            dict set cells $current instances {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index [lindex $words 0] 0] eq "x"} {
            dict with cells $current {
                lappend instances $words
            }
        }
    }
    return $cells
}

# an instance line as its name, nets, cell or model, and parameters
proc points::instance {words} {
    set parameters [lsearch -all -inline -glob $words *=*]
    set plain [lsearch -all -inline -not -glob $words *=*]
    return [dict create name [lindex $plain 0] nets [lrange $plain 1 end-1] model [lindex $plain end] \
        parameters $parameters]
}

proc points::find_instance {cells cell name} {
    foreach words [dict get $cells $cell instances] {
        if {[lindex $words 0] eq $name} {
            return [instance $words]
        }
    }
    error "cell $cell has no instance $name"
}

# the device at the end of path, with its nets named as ngspice names them in the deck
proc points::device {cells path} {
    set cell photoreceptor_group
    if {![dict exists $cells $cell]} {
        error "netlist has no $cell"
    }
    set map {}
    foreach port [dict get $cells $cell ports] {
        dict set map $port [expr {$port in {vss col} ? "0" : [string match sel_n* $port] ? "vdd" : $port}]
    }
    set prefix xdut
    foreach name $path {
        set found [find_instance $cells $cell $name]
        set nets {}
        foreach net [dict get $found nets] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix.$net"}]
        }
        set model [dict get $found model]
        if {![dict exists $cells $model]} {
            break
        }
        set ports [dict get $cells $model ports]
        if {[llength $ports] != [llength $nets]} {
            error "instance $prefix.$name has [llength $nets] nets for the [llength $ports] ports of $model"
        }
        set map {}
        foreach port $ports net $nets {
            dict set map $port $net
        }
        set prefix $prefix.$name
        set cell $model
    }
    if {$name ne [lindex $path end] || [dict exists $cells $model]} {
        error "[join $path .] is not a device"
    }
    if {$model ni {sg13_hv_nmos sg13_hv_pmos} || [llength $nets] != 4} {
        error "$prefix.$name is a $model, not a four-terminal sg13_hv device"
    }

    # units in parallel are the cell's devices of the same model, size and nets
    set units 0
    foreach words [dict get $cells $cell instances] {
        set other [instance $words]
        set other_nets {}
        foreach net [dict get $other nets] {
            lappend other_nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix.$net"}]
        }
        if {$other_nets eq $nets && [dict get $other model] eq $model
                && [lsort [dict get $other parameters]] eq [lsort [dict get $found parameters]]} {
            incr units
        }
    }
    return [dict create spice "n.$prefix.$name.n$model" kind [string range $model end-3 end] \
        nets $nets units $units]
}

# every cap_cmim below the group, as the instance path that ngspice gives it
proc points::capacitors {cells {cell photoreceptor_group} {prefix xdut}} {
    set paths {}
    foreach words [dict get $cells $cell instances] {
        set found [instance $words]
        set model [dict get $found model]
        if {[dict exists $cells $model]} {
            lappend paths {*}[capacitors $cells $model $prefix.[dict get $found name]]
        } elseif {$model eq "cap_cmim"} {
            lappend paths $prefix.[dict get $found name]
        }
    }
    return $paths
}

proc points::pixel_devices {cells} {
    variable devices
    set result {}
    foreach {name role path size} $devices {
        set found [device $cells [concat xpixel0 [split $path .]]]
        lappend result [dict merge $found \
            [dict create device $name role $role instance xdut.xpixel0.$path size $size]]
    }
    return $result
}

# decks

proc points::model_lines {process cap} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    return [list \
        ".lib \"[file join $models cornerMOShv.lib]\" mos_$process" \
        ".lib \"[file join $models cornerCAP.lib]\" cap_$cap" \
        ".lib \"[file join $models cornerDIO.lib]\" dio_tt"]
}

proc points::vector {text} {
    return [string map {. _} [string tolower $text]]
}

proc points::echo_lines {name expression} {
    return [list "let $name = $expression" "echo \"$name = \$&$name\""]
}

# every quantity goes into a vector of its own, because a let that fails leaves an older
# vector of the same name in place, and an echo of a missing vector prints an empty value
proc points::readout {name spice} {
    variable quantities
    set lines {}
    foreach quantity $quantities {
        lappend lines {*}[echo_lines [vector ${name}_$quantity] "@$spice\[$quantity\]"]
    }
    return $lines
}

proc points::node_names {devices} {
    variable nodes
    set names [dict values $nodes]
    foreach found $devices {
        foreach net [dict get $found nets] {
            if {$net ne "0" && $net ni $names} {
                lappend names $net
            }
        }
    }
    return $names
}

proc points::group_deck {case cells devices} {
    variable group_file
    variable bench_files
    variable pixels
    variable series_resistance

    set lines [list "operating points of pixel 0, [case_name $case]"]
    lappend lines {*}[model_lines [dict get $case process] [dict get $case cap]]
    lappend lines ".include \"$group_file\""
    lappend lines ".option gmin=1e-15 abstol=1e-15 chgtol=1e-17"
    lappend lines ".temp [dict get $case temperature]"
    lappend lines ".param vdd=[dict get $case vdd] iph=[dict get $case iph] cpd=[dict get $case cpd]"
    lappend lines "Vsupply vdd 0 {vdd}"
    # every select off with its sel_n on vdd, and col on ground, which loads no pixel
    set ports [lmap port [dict get $cells photoreceptor_group ports] {
        expr {$port in {vss col} ? "0" : [string match sel_n* $port] ? "vdd" : $port}
    }]
    lappend lines "Xdut $ports photoreceptor_group"

    lappend lines "* photodiodes"
    for {set pixel 0} {$pixel < $pixels} {incr pixel} {
        lappend lines "Iph$pixel pd$pixel 0 {iph}" "Cpd$pixel pd$pixel 0 {cpd}"
    }

    # the kit's cap_cmim holds 55 mohm in series with its capacitor. Four of them on vb
    # moved the mirror current at 10 pA by about 3 % through rounding in the solver, so
    # each is raised to 1 kohm before the first op, which changes no dc current.
    lappend lines ".control"
    foreach path [capacitors $cells] {
        lappend lines "alter @r.$path.r1\[resistance\] = $series_resistance"
    }
    lappend lines ".endc"

    foreach path $bench_files {
        lappend lines ".include \"$path\""
    }

    lappend lines ".control" "echo \"case = [case_name $case]\"" "if op_passed"
    foreach node [node_names $devices] {
        lappend lines {*}[echo_lines [vector node_$node] "v($node)"]
    }
    foreach found $devices {
        lappend lines {*}[readout [dict get $found device] [dict get $found spice]]
    }
    lappend lines "end" ".endc" ".end"
    return [join $lines \n]\n
}

# readings

proc points::log_values {text case names} {
    if {[string match "*Transient op started*" $text]} {
        error "operating point needed the transient fallback"
    }
    foreach marker {"simulation(s) aborted" "Timestep too small" "ngspice exit status" "ngspice ended"
            "Error:"} {
        if {[string first $marker $text] >= 0} {
            error "ngspice reported '$marker'"
        }
    }
    if {[regexp -line {^op_check failed: .*$} $text reason]} {
        error $reason
    }
    if {![regexp -line {^op_check passed$} $text]} {
        error "no operating-point check in the log"
    }

    set expected [case_name $case]
    if {![regexp -line {^case = (\S+)\s*$} $text -> logged] || $logged ne $expected} {
        error "log is not of the case $expected"
    }
    set temperatures [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $text]
    if {[llength $temperatures] == 0} {
        error "log gives no temperature"
    }
    foreach {- temperature} $temperatures {
        if {![number $temperature] || abs($temperature - [dict get $case temperature]) > 1e-6} {
            error "log ran at $temperature C, not at [dict get $case temperature] C"
        }
    }

    return [figures $text $names]
}

proc points::figures {text names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
        if {[llength $found] == 0} {
            error "no value for $name"
        }
        if {[llength $found] > 2} {
            error "more than one value for $name"
        }
        set value [string trim [lindex $found 1]]
        if {![number $value]} {
            error "garbled value for $name: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc points::value_names {devices} {
    variable quantities
    set names [lmap node [node_names $devices] {vector node_$node}]
    foreach found $devices {
        foreach quantity $quantities {
            lappend names [vector [dict get $found device]_$quantity]
        }
    }
    return $names
}

proc points::node_voltage {values net} {
    if {$net eq "0"} {
        return 0.0
    }
    return [dict get $values [vector node_$net]]
}

# PSP gives a pMOS its voltages with the sign reversed, and may take the drain as the
# source when the drain is the higher one (lower for a pMOS), so either order is accepted
proc points::check_voltages {found values} {
    variable voltage_tolerance
    set name [dict get $found device]
    set sign [expr {[dict get $found kind] eq "pmos" ? -1 : 1}]
    lassign [lmap net [dict get $found nets] {node_voltage $values $net}] drain gate source bulk
    set reported [lmap quantity {vgs vds vsb} {dict get $values [vector ${name}_$quantity]}]
    foreach {first second} [list $source $drain $drain $source] {
        set expected [list [expr {$sign * ($gate - $first)}] [expr {$sign * ($second - $first)}] \
            [expr {$sign * ($first - $bulk)}]]
        set largest 0.0
        foreach value $reported target $expected {
            set largest [expr {max($largest, abs($value - $target))}]
        }
        if {$largest <= $voltage_tolerance} {
            return
        }
    }
    error "$name reports vgs, vds, vsb of $reported V, which its nodes [dict get $found nets] do not give"
}

proc points::check_size {found values} {
    set name [dict get $found device]
    set size [dict get $found size]
    foreach side {w l} {
        set drawn [expr {[set ::sizes::${size}_$side] * 1e-6}]
        set simulated [dict get $values [vector ${name}_$side]]
        if {abs($simulated - $drawn) > 1e-6 * $drawn} {
            error "$name has $side $simulated m, not the $drawn m of design/sizes.tcl"
        }
    }
    if {[dict get $found role] eq "mirror_output" && [dict get $found units] != $::sizes::mirror_ratio} {
        error "$name has [dict get $found units] units, not the mirror ratio $::sizes::mirror_ratio"
    }
}

proc points::kappa {gm gmb} {
    if {$gm + $gmb <= 0} {
        error "gm + gmb is not positive"
    }
    return [expr {$gm / ($gm + $gmb)}]
}

proc points::case_rows {case text devices} {
    variable nodes
    set values [log_values $text $case [value_names $devices]]
    set rows {}
    foreach found $devices {
        set name [dict get $found device]
        check_size $found $values
        check_voltages $found $values
        set row [dict create]
        foreach key {corner process cap temperature iph} {
            dict set row $key [dict get $case $key]
        }
        foreach key {device role instance units} {
            dict set row $key [dict get $found $key]
        }
        foreach {column quantity} {w w l l id ids id_total ide vgs vgs vds vds vsb vsb vth vth
                gm gm gmb gmb gds gds cgg cgg cgs cgs cgd cgd cgb cgb cgsol cgsol cgdol cgdol
                cgbov lp_cgbov} {
            dict set row $column [dict get $values [vector ${name}_$quantity]]
        }
        dict set row kappa [kappa [dict get $row gm] [dict get $row gmb]]
        foreach {column net} $nodes {
            dict set row $column [node_voltage $values $net]
        }
        lappend rows $row
    }
    return $rows
}

proc points::collect {cases devices directory} {
    set rows {}
    set failures {}
    foreach case $cases {
        set name [case_name $case]
        if {[catch {
            set text [read_text [file join $directory $name deck.log]]
            lappend rows {*}[case_rows $case $text $devices]
        } message]} {
            lappend failures "$name: $message"
        }
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $cases] runs failed\n[join $failures \n]"
    }
    return $rows
}

# report

proc points::columns {} {
    return {corner process cap temperature iph device role instance w l units id id_total vgs vds vsb vth
        gm gmb gds cgg cgs cgd cgb cgsol cgdol cgbov kappa vo pd vb vfb middle}
}

proc points::write_csv {path rows} {
    variable command
    set text "# written by $command, one row per unit in SI units, with units in parallel in the pixel\n"
    append text [join [columns] ,]\n
    foreach row $rows {
        set cells {}
        foreach column [columns] {
            set value [dict get $row $column]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.6g $value]
            }
            lappend cells $value
        }
        append text [join $cells ,]\n
    }
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

proc points::table {headings rows} {
    set widths [lmap heading $headings {string length $heading}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    foreach row [concat [list $headings] $rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells " "]]
        if {$row eq $headings} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

proc points::gate_capacitance {row} {
    return [expr {[dict get $row cgg] + [dict get $row cgsol] + [dict get $row cgdol] + [dict get $row cgbov]}]
}

proc points::select {rows args} {
    set selected {}
    foreach row $rows {
        set match 1
        foreach {key value} $args {
            if {[dict get $row $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend selected $row
        }
    }
    return $selected
}

proc points::only {rows args} {
    set selected [select $rows {*}$args]
    if {[llength $selected] != 1} {
        error "[llength $selected] rows for $args"
    }
    return [lindex $selected 0]
}

proc points::write_document {path rows corners} {
    variable command
    variable pixels
    variable photocurrents
    variable series_resistance
    set reference [lindex [select $corners process tt temperature 27] 0]
    if {$reference eq ""} {
        error "no corner at tt and 27 C"
    }
    set corner_name [dict get $reference corner]
    set temperature [dict get $reference temperature]

    set currents [join [lmap label [dict keys $photocurrents] {regsub {([fpnu])$} $label { \1A}}] ", "]
    set settings [table {setting value} [list \
        [list "photocurrent in every pixel" $currents] \
        [list "corners" [join [lmap corner $corners {dict get $corner corner}] ", "]] \
        [list "pixels in the group" $pixels] \
        [list "series resistor of each cap_cmim in the decks (kohm)" [format %g [expr {$series_resistance / 1e3}]]]]]

    set device_rows {}
    foreach row [select $rows corner $corner_name iph 1e-9] {
        set size [format "%g / %g" [expr {[dict get $row w] * 1e6}] [expr {[dict get $row l] * 1e6}]]
        set id [dict get $row id]
        set gm_id [expr {$id > 0 ? [format %.1f [expr {[dict get $row gm] / $id}]] : "-"}]
        lappend device_rows [list [dict get $row device] [dict get $row role] $size [dict get $row units] \
            [format %.3g [expr {$id * 1e9}]] [format %.3f [dict get $row vgs]] [format %.3f [dict get $row vds]] \
            $gm_id [format %.3f [dict get $row kappa]] [format %.3g [expr {[dict get $row gds] * 1e9}]] \
            [format %.2f [expr {[gate_capacitance $row] * 1e15}]]]
    }

    set corner_rows {}
    set excess_rows {}
    foreach corner $corners {
        set name [dict get $corner corner]
        set first [only $rows corner $name iph 1e-9 device M1]
        set second [only $rows corner $name iph 1e-9 device M2]
        set input [only $rows corner $name iph 1e-9 role mirror_input]
        set output [only $rows corner $name iph 1e-9 role mirror_output]
        set units_on_vb [expr {[dict get $input units] + [dict get $output units]}]
        set pixel [expr {[dict get $input units] * [gate_capacitance $input]
            + [dict get $output units] * [gate_capacitance $output]}]
        lappend corner_rows [list $name [dict get $corner temperature] [format %.3f [dict get $first kappa]] \
            [format %.3f [dict get $second kappa]] [format %.2f [expr {[gate_capacitance $input] * 1e15}]] \
            [format %.2f [expr {[gate_capacitance $output] * 1e15}]] [format %.1f [expr {$pixel * 1e15}]] \
            [format %.3f [expr {$pixels * $pixel * 1e12}]]]

        set dim [only $rows corner $name iph 10e-12 role mirror_output]
        lappend excess_rows [list $name [dict get $corner temperature] \
            [format %.0f [expr {100 * ([dict get $dim id_total] / [dict get $dim id] - 1)}]]]
    }

    set device_table [table {device role {W / L (um)} units {id (nA)} {vgs (V)} {vds (V)} {gm/id (1/V)}
        kappa {gds (nS)} {Cgate (fF)}} $device_rows]
    set corner_table [table [list corner {T (C)} {kappa M1} {kappa M2} {M4 Cgate (fF)} {M3 Cgate (fF)} \
        "pixel on vb, $units_on_vb units (fF)" "group of $pixels on vb (pF)"] $corner_rows]
    set excess_table [table {corner {T (C)} {id_total over id (%)}} $excess_rows]

    write_tables $path $command [list \
        "Settings of the runs" $settings \
        "Pixel 0 at $corner_name, $temperature C and 1 nA" $device_table \
        "Kappa of M1 and M2 and gate capacitance on vb at 1 nA" $corner_table \
        "Drain current of a mirror output unit above its channel current at 10 pA" $excess_table]
}

proc points::check_inputs {} {
    variable limits
    variable group_file
    variable bench_files
    variable generated_files
    foreach path [concat [list $limits $group_file] $bench_files $generated_files] {
        if {![file exists $path]} {
            error "$path is missing, build it with make layouts netlists benches"
        }
    }
}

proc points::main {} {
    variable output
    variable document
    variable limits
    variable group_file

    set start [clock milliseconds]
    setup_environment
    check_inputs
    set corners [corners $limits]
    set cells [cells $group_file]
    set devices [pixel_devices $cells]
    file delete -force $output
    file mkdir $output

    set cases [cases $corners]
    set directories {}
    foreach case $cases {
        set directory [file join $output [case_name $case]]
        prepare $directory [group_deck $case $cells $devices]
        lappend directories $directory
    }
    run_decks $directories

    set rows [collect $cases $devices $output]
    write_csv [file join $output operating_points.csv] $rows
    write_document $document $rows $corners
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "operating points: [llength $cases] runs, [llength $rows] rows in [format %.0f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {points::main} message]} {
        puts stderr "operating points: $message"
        exit 1
    }
}
