#!/usr/bin/env tclsh
# usage: tclsh studies/element_study.tcl
namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $study::root design sizes.tcl]
source [file join $study::root studies ngspice_runs.tcl]
namespace eval study {namespace import ::runs::*}

namespace eval study {
    variable output [file join $root build element_study]
    variable command "tclsh studies/element_study.tcl"
    variable document [file join $root doc generated element_study.rst]
    variable netlists [file join $root build netlist]
    variable layout_file [file join $root build layout sizes.tcl]

    # mos section and the mim section that moves with it
    variable corners {tt {mos_tt cap_typ} ff {mos_ff cap_bcs} ss {mos_ss cap_wcs}}
    variable temperatures {0 27 85}

    variable supply 3.3
    variable photocurrent 10e-12
    variable photodiode 100e-15
    variable contrast 1.5
    variable pixels $::sizes::group_pixels

    # element bias above rest, and the half width of the finite difference
    variable swing 0.1
    variable delta 0.005

    # dc path of the rest operating point, and of the two that bound its resolution
    variable path 1e9
    variable strong_path 1e8
    variable weak_path 1e10

    variable criterion 300
    variable goal 1000
}

proc study::thermal_voltage {celsius} {
    return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

proc study::tau_p {celsius} {
    variable photodiode
    variable photocurrent
    return [expr {$photodiode * [thermal_voltage $celsius] / $photocurrent}]
}

proc study::case_name {case} {
    set diode [expr {[dict get $case diode] ? "diode" : "bare"}]
    return "[dict get $case corner]_[dict get $case temperature]_$diode"
}

proc study::cases {} {
    variable corners
    variable temperatures
    set cases {}
    foreach corner [dict keys $corners] {
        foreach temperature $temperatures {
            foreach diode {1 0} {
                lappend cases [dict create corner $corner temperature $temperature diode $diode]
            }
        }
    }
    return $cases
}

# inputs

# the sizes that layout/sizes.tcl measured on the drawn cells
proc study::layout_sizes {path} {
    if {![file exists $path]} {
        error "layout sizes file $path is missing, build it with make layouts"
    }
    set names {pixel_width pixel_height group_pitch element_well_width element_well_length}
    set sizes {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set (\w+) (\S+)$} $line -> name value] || $name ni $names} {
            error "layout sizes file $path has a line that sets no known size: '$line'"
        }
        if {![number $value] || $value <= 0} {
            error "layout sizes file $path gives $name as '$value', not a positive size in um"
        }
        if {[dict exists $sizes $name]} {
            error "layout sizes file $path gives $name twice"
        }
        dict set sizes $name $value
    }
    foreach name $names {
        if {![dict exists $sizes $name]} {
            error "layout sizes file $path gives no $name"
        }
    }
    return $sizes
}

# the diode and the dc path sit on nodes named inside the cells, and ngspice makes a new
# floating node for a name that the netlist lacks, so the names are checked first
proc study::check_hierarchy {path} {
    variable pixels
    if {![file exists $path]} {
        error "netlist $path is missing, build it with make netlists"
    }
    set handle [open $path]
    set text [string tolower [read $handle]]
    close $handle

    set bodies {}
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set current [lindex $words 1]
            dict set bodies $current [list [lrange $words 2 end]]
        } elseif {[lindex $words 0] eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [llength $words] > 0} {
            dict lappend bodies $current $words
        }
    }

    if {![dict exists $bodies photoreceptor_group]} {
        error "netlist $path has no photoreceptor_group"
    }
    for {set pixel 0} {$pixel < $pixels} {incr pixel} {
        set pixel_cell [instance_cell [dict get $bodies photoreceptor_group] xpixel$pixel]
        if {$pixel_cell eq "" || ![dict exists $bodies $pixel_cell]} {
            error "netlist $path: photoreceptor_group has no xpixel$pixel of a defined cell"
        }
        set body [dict get $bodies $pixel_cell]
        set element_cell [instance_cell $body xelement]
        if {$element_cell eq "" || ![dict exists $bodies $element_cell] || ![has_node $body vfb]} {
            error "netlist $path: $pixel_cell has no xelement of a defined cell or no node vfb"
        }
        if {![has_node [dict get $bodies $element_cell] middle]} {
            error "netlist $path: element cell $element_cell has no node middle"
        }
    }
}

proc study::instance_cell {body name} {
    foreach words [lrange $body 1 end] {
        if {[lindex $words 0] eq $name} {
            foreach word [lreverse $words] {
                if {[string first = $word] < 0} {
                    return $word
                }
            }
        }
    }
    return ""
}

# an internal node, which ngspice names through the instance path
proc study::has_node {body node} {
    if {[lsearch -exact [lindex $body 0] $node] >= 0} {
        return 0
    }
    foreach words [lrange $body 1 end] {
        if {[lsearch -exact [lrange $words 1 end] $node] >= 0} {
            return 1
        }
    }
    return 0
}

# decks

proc study::model_lines {case} {
    variable corners
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    lassign [dict get $corners [dict get $case corner]] mos mim
    return [list \
        ".lib \"[file join $models cornerMOShv.lib]\" $mos" \
        ".lib \"[file join $models cornerCAP.lib]\" $mim" \
        ".lib \"[file join $models cornerDIO.lib]\" dio_tt"]
}

proc study::group_deck {case group_file well} {
    variable root
    variable supply
    variable photocurrent
    variable photodiode
    variable contrast
    variable pixels
    variable path
    variable strong_path
    variable weak_path

    set tau [tau_p [dict get $case temperature]]
    set step_time [expr {10 * $tau}]
    set step_end [expr {10.01 * $tau}]
    set stop [expr {111 * $tau}]
    set largest_step [expr {$tau / 20}]
    set stepped [expr {$contrast * $photocurrent}]

    set lines [list "element study, group at rest and stepped, [case_name $case]"]
    lappend lines {*}[model_lines $case]
    lappend lines ".include \"$group_file\""
    lappend lines ".option gmin=1e-15 abstol=1e-15 chgtol=1e-17"
    lappend lines ".temp [dict get $case temperature]"
    lappend lines ".param vdd=$supply iph=$photocurrent cpd=$photodiode"
    # op_check refuses a deck without the well size, also where no diode is placed
    lappend lines ".csparam check_well_w=[dict get $well w]e-6"
    lappend lines ".csparam check_well_l=[dict get $well l]e-6"
    lappend lines "Vsupply vdd 0 {vdd}"
    set ports {}
    for {set pixel 0} {$pixel < $pixels} {incr pixel} {lappend ports pd$pixel}
    for {set pixel 0} {$pixel < $pixels} {incr pixel} {lappend ports vo$pixel}
    # every select off with its sel_n on vdd, and col on ground
    lappend ports vb 0
    for {set pixel 0} {$pixel < $pixels} {incr pixel} {lappend ports vdd}
    lappend lines "Xdut $ports vdd 0 photoreceptor_group"

    lappend lines "* every pixel is stepped by the contrast 10 tau_p into the run"
    for {set pixel 0} {$pixel < $pixels} {incr pixel} {
        lappend lines "Iph$pixel pd$pixel 0 DC {iph} PWL(0 {iph} $step_time {iph} $step_end $stepped)"
        lappend lines "Cpd$pixel pd$pixel 0 {cpd}"
    }

    lappend lines "* dc path from each middle node to its vfb, open 1 ns into the transient"
    lappend lines ".model dc_path sw vt=0.5 vh=0 ron=$path roff=1e30"
    lappend lines "Vpath path 0 PWL(0 1 1n 0)"
    for {set pixel 0} {$pixel < $pixels} {incr pixel} {
        lappend lines "Spath$pixel xdut.xpixel$pixel.xelement.middle xdut.xpixel$pixel.vfb path 0 dc_path"
    }
    if {[dict get $case diode]} {
        lappend lines "* n-well to substrate junction of each element"
        for {set pixel 0} {$pixel < $pixels} {incr pixel} {
            lappend lines "Xwell$pixel xdut.xpixel$pixel.xelement.middle 0 ddnwpsub\
                w=[dict get $well w]u l=[dict get $well l]u"
        }
    }
    lappend lines ".include \"[file join $root benches op_check.spice]\""

    lappend lines ".control" "set noinit" "if op_passed"
    lappend lines "  let rest_vo = v(vo0)"
    lappend lines "  let rest_middle = v(xdut.xpixel0.xelement.middle)"
    lappend lines "  let rest_vfb = v(xdut.xpixel0.vfb)"
    foreach name {rest_vo rest_middle rest_vfb} {
        lappend lines "  echo \"$name = \$&$name\""
    }
    foreach {name resistance} [list strong_vo $strong_path weak_vo $weak_path] {
        lappend lines "  destroy all"
        lappend lines "  altermod dc_path ron = $resistance"
        lappend lines "  op"
        lappend lines "  let $name = v(vo0)"
        lappend lines "  echo \"$name = \$&$name\""
    }
    lappend lines "  destroy all"
    lappend lines "  altermod dc_path ron = $path"
    lappend lines "  tran $largest_step $stop 0 $largest_step"
    lappend lines "  wrdata vo0.txt v(vo0)"
    lappend lines "end" ".endc" ".end"
    return [join $lines \n]\n
}

proc study::element_deck {case rest_vo element_file well} {
    variable swing
    variable delta

    set lines [list "element study, element alone, [case_name $case]"]
    lappend lines {*}[model_lines $case]
    lappend lines ".include \"$element_file\""
    # abstol is below the usual 1e-15 A, because the currents at 0 C are about 1e-16 A.
    # At 1e-18 A the operating point at ff and 0 C needs the transient fallback.
    lappend lines ".option gmin=1e-15 abstol=1e-17 chgtol=1e-17"
    lappend lines ".temp [dict get $case temperature]"

    lappend lines "* rest, with b on the element alone"
    lappend lines "Va a 0 $rest_vo"
    lappend lines "Xelement a b element_pixel"
    lappend lines "* a above rest, b held at its rest level"
    lappend lines "Vheld_a held_a 0 $rest_vo"
    lappend lines "Vheld_b held_b 0 0"
    lappend lines "Xheld held_a held_b element_pixel"
    if {[dict get $case diode]} {
        set size "w=[dict get $well w]u l=[dict get $well l]u"
        lappend lines "Xwell xelement.middle 0 ddnwpsub $size"
        lappend lines "Xheld_well xheld.middle 0 ddnwpsub $size"
    }

    lappend lines "* divider units, small and large"
    lappend lines "Vsmall small 0 DC 0 AC 1"
    lappend lines "Vlarge large 0 DC 0 AC 1"
    set unit [format %gu $::sizes::divider_unit]
    foreach {part count} [list small $::sizes::divider_small large $::sizes::divider_large] {
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "X$part$index $part 0 cap_cmim w=$unit l=$unit"
        }
    }

    lappend lines ".control" "set noinit" "op"
    lappend lines "let element_middle = v(xelement.middle)"
    lappend lines "let element_vfb = v(b)"
    lappend lines "echo \"element_middle = \$&element_middle\""
    lappend lines "echo \"element_vfb = \$&element_vfb\""
    lappend lines "set rest_b = \"\$&element_vfb\""
    lappend lines "alter vheld_b dc = \$rest_b"
    foreach {name offset} [list rest 0 below [expr {$swing - $delta}] step $swing above [expr {$swing + $delta}]] {
        lappend lines "destroy all"
        lappend lines "alter vheld_a dc = [expr {$rest_vo + $offset}]"
        lappend lines "op"
        lappend lines "let current_$name = i(vheld_b)"
        lappend lines "echo \"current_$name = \$&current_$name\""
    }
    lappend lines "destroy all"
    lappend lines "ac lin 1 1e3 1e3"
    foreach part {small large} {
        lappend lines "let capacitance_$part = mag(i(v$part)) / (2 * pi * 1e3)"
        lappend lines "echo \"capacitance_$part = \$&capacitance_$part\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# readings

proc study::figures {text names} {
    if {[string match "*Transient op started*" $text]} {
        error "operating point needed the transient fallback"
    }
    foreach marker {"simulation(s) aborted" "Timestep too small" "ngspice exit status"} {
        if {[string first $marker $text] >= 0} {
            error "ngspice reported '$marker'"
        }
    }
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (.*)\$" $text -> value]} {
            if {[regexp -line {^op_check failed: .*$} $text reason]} {
                error $reason
            }
            error "no value for $name"
        }
        set value [string trim $value]
        if {![number $value]} {
            error "garbled value for $name: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc study::waveform {path} {
    set times {}
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![number [lindex $words 0]] || ![number [lindex $words 1]]} {
            error "garbled waveform line in $path: '$line'"
        }
        lappend times [expr {double([lindex $words 0])}]
        lappend values [expr {double([lindex $words 1])}]
    }
    if {[llength $times] < 2} {
        error "waveform $path has fewer than two points"
    }
    return [list $times $values]
}

proc study::sample {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    for {set index 1} {$index < $count} {incr index} {
        set later [lindex $times $index]
        if {$later >= $time} {
            set earlier [lindex $times $index-1]
            set first [lindex $values $index-1]
            set second [lindex $values $index]
            if {$later == $earlier} {
                return $second
            }
            return [expr {$first + ($second - $first) * ($time - $earlier) / ($later - $earlier)}]
        }
    }
    return [lindex $values end]
}

proc study::crossing {times values start level direction} {
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set later [lindex $times $index]
        if {$later <= $start} {
            continue
        }
        set second [expr {$direction * ([lindex $values $index] - $level)}]
        if {$second >= 0} {
            set earlier [lindex $times $index-1]
            set first [expr {$direction * ([lindex $values $index-1] - $level)}]
            if {$first >= 0 || $later == $earlier} {
                return [expr {max($earlier, $start)}]
            }
            return [expr {$earlier + ($later - $earlier) * (-$first) / ($second - $first)}]
        }
    }
    error "output never reaches $level V after $start s"
}

proc study::rise_time {times values step_time tau} {
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] < [lindex $times $index-1]} {
            error "waveform times go backwards at point $index"
        }
    }
    set settle_time [expr {$step_time + 100 * $tau}]
    if {[lindex $times end] < $settle_time} {
        error "waveform ends at [lindex $times end] s, before the settling point at $settle_time s"
    }
    set initial [sample $times $values $step_time]
    set settle [sample $times $values $settle_time]
    set swing [expr {$settle - $initial}]
    if {$swing == 0} {
        error "output does not move between the step and the settling point"
    }
    set direction [expr {$swing > 0 ? 1 : -1}]
    set low [crossing $times $values $step_time [expr {$initial + 0.1 * $swing}] $direction]
    set high [crossing $times $values $step_time [expr {$initial + 0.9 * $swing}] $direction]
    return [dict create initial $initial settle $settle rise [expr {$high - $low}]]
}

# figures

proc study::conductances {currents} {
    variable swing
    variable delta
    foreach name {rest below step above} {
        if {![dict exists $currents current_$name]} {
            error "no current_$name for the conductance"
        }
    }
    dict with currents {
        set incremental [expr {($current_above - $current_below) / (2 * $delta)}]
        set large [expr {($current_step - $current_rest) / $swing}]
    }
    if {$incremental <= 0} {
        error "incremental conductance $incremental S is not positive"
    }
    return [dict create incremental $incremental large $large]
}

proc study::adaptation {small large conductance rise} {
    if {$conductance <= 0 || $rise <= 0 || $small <= 0 || $large <= 0} {
        error "adaptation needs positive Cf, Ca, conductance and rise time"
    }
    set feedback [expr {$small / $conductance}]
    set total [expr {($small + $large) / $conductance}]
    return [dict create feedback $feedback feedback_rises [expr {$feedback / $rise}] \
        total $total total_rises [expr {$total / $rise}]]
}

proc study::path_shift {rest strong weak} {
    return [expr {max(abs($strong - $rest), abs($weak - $rest))}]
}

proc study::verdict {rises} {
    variable criterion
    variable goal
    if {$rises >= $goal} {
        return "meets $goal"
    } elseif {$rises >= $criterion} {
        return "meets $criterion"
    }
    return "misses $criterion"
}

# rows is a list of dicts with name, status and, where the status is ok, feedback_rises
proc study::shortest {rows} {
    set best ""
    set failed {}
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            lappend failed [dict get $row name]
            continue
        }
        if {$best eq "" || [dict get $row feedback_rises] < [dict get $best feedback_rises]} {
            set best $row
        }
    }
    return [dict create row $best failed $failed]
}

# one case

proc study::group_result {case directory} {
    set result [dict create status ok]
    if {[catch {
        set log [read_text [file join $directory deck.log]]
        set values [figures $log {rest_vo rest_middle rest_vfb strong_vo weak_vo}]
        set tau [tau_p [dict get $case temperature]]
        lassign [waveform [file join $directory vo0.txt]] times samples
        set step [rise_time $times $samples [expr {10 * $tau}] $tau]
        set shift [path_shift [dict get $values rest_vo] [dict get $values strong_vo] [dict get $values weak_vo]]
        set result [dict merge $result $values \
            [dict create path_shift $shift tau_p $tau rise [dict get $step rise]]]
    } message]} {
        dict set result status "failed: $message"
    }
    return $result
}

proc study::element_result {case directory result} {
    if {[catch {
        set log [read_text [file join $directory deck.log]]
        set values [figures $log {element_middle element_vfb current_rest current_below current_step
            current_above capacitance_small capacitance_large}]
        set conductance [conductances $values]
        set times [adaptation [dict get $values capacitance_small] [dict get $values capacitance_large] \
            [dict get $conductance incremental] [dict get $result rise]]
        set result [dict merge $result $values [dict create \
            conductance [dict get $conductance incremental] large [dict get $conductance large]] $times]
    } message]} {
        dict set result status "failed: $message"
    }
    return $result
}

# report

proc study::column {result key scale format} {
    if {[dict get $result status] ne "ok"} {
        return "failed"
    }
    return [format $format [expr {[dict get $result $key] * $scale}]]
}

proc study::table {headings rows} {
    set widths {}
    foreach heading $headings {
        lappend widths [string length $heading]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [join $rule " "]]
    foreach row [concat [list $headings] $rows] {
        set cells {}
        set index 0
        foreach cell $row {
            lappend cells [format %-*s [lindex $widths $index] $cell]
            incr index
        }
        lappend lines [string trimright [join $cells " "]]
        if {$row eq $headings} {
            lappend lines [join $rule " "]
        }
    }
    lappend lines [join $rule " "]
    return [join $lines \n]
}

proc study::write_csv {path cases results} {
    set keys {rest_vo rest_middle rest_vfb strong_vo weak_vo path_shift element_middle element_vfb
        conductance large tau_p rise capacitance_small capacitance_large feedback feedback_rises total
        total_rises}
    set handle [open $path w]
    puts $handle [join [concat {corner temperature diode status} $keys] ,]
    foreach case $cases {
        set result [dict get $results [case_name $case]]
        set cells [list [dict get $case corner] [dict get $case temperature] [dict get $case diode] \
            "\"[string map {\" \"\"} [dict get $result status]]\""]
        foreach key $keys {
            lappend cells [expr {[dict exists $result $key] ? [dict get $result $key] : ""}]
        }
        puts $handle [join $cells ,]
    }
    close $handle
}

proc study::summary {hot failed resolution} {
    variable criterion
    set rows {}
    set worst [dict get [shortest $hot] row]
    if {$worst ne ""} {
        set rises [dict get $worst feedback_rises]
        lappend rows [list "shortest Cf / g at 85 C with the diode (rise times)" \
            "[format %.0f $rises] ([dict get $worst corner])"]
        lappend rows [list "criterion over that figure" [format %.1f [expr {double($criterion) / $rises}]]]
    }
    if {$resolution ne ""} {
        lappend rows [list "largest current into b at rest (A)" [format %.1e $resolution]]
    }
    lappend rows [list "failed cases" [expr {[llength $failed] ? [join [lmap row $failed {
        dict get $row name}] ", "] : "none"}]]
    return $rows
}

proc study::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set largest [expr {abs([lindex $values 0])}]
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

proc study::write_document {file cases results well} {
    variable criterion
    variable goal
    variable swing
    variable delta
    variable supply
    variable photocurrent
    variable photodiode
    variable contrast
    variable path
    variable strong_path
    variable weak_path
    variable command

    set rest_rows {}
    set time_rows {}
    set capacitor_rows {}
    set hot {}
    set failed {}
    set rest_currents {}
    foreach case $cases {
        set name [case_name $case]
        set result [dict get $results $name]
        set temperature [dict get $case temperature]
        set label [list [dict get $case corner] $temperature [expr {[dict get $case diode] ? "yes" : "no"}]]
        set ok [expr {[dict get $result status] eq "ok"}]
        if {$ok} {
            lappend rest_currents [dict get $result current_rest]
        } else {
            lappend failed [dict create name $name status [dict get $result status]]
        }

        lappend rest_rows [concat $label [list \
            [column $result rest_vo 1 %.4f] [column $result rest_middle 1 %.4f] \
            [column $result rest_vfb 1 %.4f] [column $result element_middle 1 %.4f] \
            [column $result element_vfb 1 %.4f] [column $result path_shift 1e3 %.1f]]]

        set verdict ""
        if {$temperature == 85} {
            set verdict [expr {$ok ? [verdict [dict get $result feedback_rises]] : "failed"}]
        }
        set tau_p [tau_p $temperature]
        lappend time_rows [concat $label [list \
            [column $result conductance 1e12 %.3g] [column $result large 1e12 %.3g] \
            [column $result rise 1e3 %.2f] [column $result rise [expr {1 / $tau_p}] %.1f] \
            [column $result feedback 1 %.3g] [column $result feedback_rises 1 %.0f] \
            [column $result total_rises 1 %.0f] $verdict]]

        if {$temperature == 85 && [dict get $case diode]} {
            lappend hot [dict merge $result [dict create name $name corner [dict get $case corner]]]
        }
        if {$temperature == 27 && [dict get $case diode]} {
            lappend capacitor_rows [list [dict get $case corner] \
                [column $result capacitance_small 1e15 %.1f] [column $result capacitance_large 1e15 %.1f]]
        }
    }
    set resolution [expr {[llength $rest_currents] ? [largest_magnitude $rest_currents] : ""}]

    set rest_table [table {corner {T (C)} diode {vo (V)} {middle (V)} {vfb (V)} {middle alone (V)} \
        {vfb alone (V)} {vo shift (mV)}} $rest_rows]
    set time_table [table {corner {T (C)} diode {g (pS)} {I/V (pS)} {rise (ms)} {rise (tau_p)} \
        {Cf/g (s)} {Cf/g (rises)} {(Cf+Ca)/g (rises)} criterion} $time_rows]
    set capacitor_table [table {corner {Cf at 27 C (fF)} {Ca at 27 C (fF)}} $capacitor_rows]
    set summary_table [table {figure value} [summary $hot $failed $resolution]]

    set settings [table {setting value} [list \
        [list "element, two sg13_hv_pmos, W / L (um)" \
            "[format %g $::sizes::element_w] / [format %g $::sizes::element_l]"] \
        [list "drawn n-well of the element (um)" "[dict get $well w] x [dict get $well l]"] \
        [list "photocurrent in every pixel (pA)" [format %g [expr {$photocurrent * 1e12}]]] \
        [list "capacitance beside each photocurrent source (fF)" [format %g [expr {$photodiode * 1e15}]]] \
        [list "supply (V)" $supply] \
        [list "path from middle to vfb at rest (nS)" [format %g [expr {1e9 / $path}]]] \
        [list "paths that bound the resolution (nS)" \
            "[format %g [expr {1e9 / $strong_path}]] and [format %g [expr {1e9 / $weak_path}]]"] \
        [list "element bias above rest (V)" [format %g $swing]] \
        [list "span of the finite difference (mV)" [format %g [expr {2000 * $delta}]]] \
        [list "step of the photocurrents" $contrast] \
        [list "divider, Cf and Ca units of cap_cmim" "$::sizes::divider_small and $::sizes::divider_large\
            of [format %g $::sizes::divider_unit] um"] \
        [list "criterion, Cf / g at 85 C (rise times)" $criterion] \
        [list "goal, Cf / g at 85 C (rise times)" $goal]]]

    write_tables $file $command [list \
        "Settings of the study" $settings \
        "Rest state of pixel 0 and of the element alone" $rest_table \
        "Conductance and adaptation time" $time_table \
        "Divider capacitances" $capacitor_table \
        "Summary" $summary_table]
}

proc study::main {} {
    variable output
    variable document
    variable netlists
    variable layout_file

    set start [clock milliseconds]
    setup_environment
    set sizes [layout_sizes $layout_file]
    set well [dict create w [dict get $sizes element_well_width] l [dict get $sizes element_well_length]]
    set group_file [file join $netlists photoreceptor_group.spice]
    set element_file [file join $netlists element_pixel.spice]
    check_hierarchy $group_file
    if {![file exists $element_file]} {
        error "netlist $element_file is missing, build it with make netlists"
    }
    file delete -force $output
    file mkdir $output

    set cases [cases]
    set directories {}
    foreach case $cases {
        set directory [file join $output [case_name $case] group]
        prepare $directory [group_deck $case $group_file $well]
        lappend directories $directory
    }
    run_decks $directories

    set results {}
    set directories {}
    foreach case $cases {
        set name [case_name $case]
        set result [group_result $case [file join $output $name group]]
        if {[dict get $result status] eq "ok"} {
            set directory [file join $output $name element]
            prepare $directory [element_deck $case [dict get $result rest_vo] $element_file $well]
            lappend directories $directory
        }
        dict set results $name $result
    }
    run_decks $directories

    foreach case $cases {
        set name [case_name $case]
        set result [dict get $results $name]
        if {[dict get $result status] eq "ok"} {
            dict set results $name [element_result $case [file join $output $name element] $result]
        }
        puts "$name: [dict get $results $name status]"
    }

    write_csv [file join $output element_study.csv] $cases $results
    write_document $document $cases $results $well
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "element study: [llength $cases] cases in [format %.0f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main} message]} {
        puts stderr "element study: $message"
        exit 1
    }
}
