#!/usr/bin/env tclsh
# usage: tclsh studies/element_variants.tcl
source [file join [file dirname [file normalize [info script]]] element_study.tcl]

namespace eval variants {
    variable root $study::root
    variable output [file join $root build element_variants]
    variable command "tclsh studies/element_variants.tcl"
    variable document [file join $root doc generated element_variants.rst]
    variable reference_document [file join $root doc generated element_study.rst]
    variable layout_file [file join $root build layout sizes.tcl]

    variable cases {{tt 85} {ff 85} {ss 85} {tt 27}}
    variable swing $study::swing
    variable delta $study::delta
    variable expansion_bias 0.4
    # far below the pole of femtosiemens on femtofarads, so the real part is the dc slope
    variable expansion_frequency 1e-6

    # the decks' abstol, the smallest current that a difference of two operating points resolves
    variable resolution 1e-17

    # the rest level of vo is searched by bisection above vfb
    variable search_span 1.5
    variable search_steps 24

    variable criterion $study::criterion
    variable goal $study::goal
    variable expansion_limit 10
    # the drawn pixel, from the layout's sizes file
    variable pixel_width
    variable pixel_area
    variable area_limit 3000
    # kit rule NW.b1, pwell between n-wells on different nets
    variable well_spacing 1.8

    variable catalogue {
        pair_l10 {{0.3 10} {0.3 10}}
        pair_l20 {{0.3 20} {0.3 20}}
        pair_l30 {{0.3 30} {0.3 30}}
        pair_l50 {{0.3 50} {0.3 50}}
        second_l30 {{0.3 10} {0.3 30}}
        second_l50 {{0.3 10} {0.3 50}}
        chain3_l10 {{0.3 10} {0.3 10} {0.3 10}}
        chain4_l10 {{0.3 10} {0.3 10} {0.3 10} {0.3 10}}
    }
}

# netlists

# the first device faces a and every later one faces b, so node k holds the source and
# well of device k + 1, and node1 those of the first device as well
proc variants::chain_netlist {devices} {
    set count [llength $devices]
    if {$count < 2} {
        error "a chain needs at least two devices, got $count"
    }
    set lines [list ".subckt element_variant a b"]
    for {set index 1} {$index <= $count} {incr index} {
        set device [lindex $devices $index-1]
        set before [expr {$index == 1 ? "a" : "node[expr {$index - 1}]"}]
        set after [expr {$index == $count ? "b" : "node$index"}]
        switch -- [dict get $device kind] {
            pmos {
                set size "w=[dict get $device w]u l=[dict get $device l]u ng=1"
                if {$index == 1} {
                    lappend lines "Xdevice1 a a node1 node1 sg13_hv_pmos $size"
                } else {
                    lappend lines "Xdevice$index $after $after $before $before sg13_hv_pmos $size"
                }
            }
            resistor {
                lappend lines "Rdevice$index $before $after [dict get $device value]"
            }
            default {
                error "unknown device kind '[dict get $device kind]'"
            }
        }
    }
    lappend lines ".ends element_variant"
    return [join $lines \n]
}

# the kit's pMOS card with the generation terms of the gate edge and the gate-induced drain
# leakage set to zero; zero areas and perimeters remove the bottom and STI edges
proc variants::channel_model {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_parm.lib]
    set card {}
    foreach line [split [study::read_text $path] \n] {
        if {[regexp {^\.model\s+sg13g2_hv_pmos_psp\s} $line]} {
            set card [list $line]
        } elseif {[llength $card] > 0 && [string index $line 0] eq "+"} {
            lappend card $line
        } elseif {[llength $card] > 0} {
            break
        }
    }
    if {[llength $card] == 0} {
        error "$path holds no model sg13g2_hv_pmos_psp"
    }
    set text [join $card \n]
    foreach name {idsatrgat csrhgat ctatgat cbbtgat swgidl} {
        if {[regsub -all "(\\m$name\\s*=\\s*)\[^\\s\]+" $text {\10.0} text] != 1} {
            error "the card of sg13g2_hv_pmos_psp does not give $name once"
        }
    }
    return $text
}

proc variants::junctionless_netlist {} {
    return [join [list \
        ".subckt junctionless_pmos d g s b w=0.35u l=0.28u ng=1 m=1 trise=0 rfmode=0 pre_layout=1" \
        [channel_model] \
        "Nchannel d g s b sg13g2_hv_pmos_psp w=w l=l as=0 ad=0 ps=0 pd=0 nf=1 mult=1 dta=trise\
            ngcon=2 delvto=0 factuo=1" \
        ".ends junctionless_pmos"] \n]
}

# a variant's simulation needs the subckt text, the wells as {node w l}, the node
# before the last device and that device as {w l} or empty
proc variants::deck {variant case reference} {
    variable swing
    variable delta
    variable expansion_bias
    variable expansion_frequency
    variable search_span
    variable search_steps

    lassign $case corner temperature
    set vfb [dict get $reference vfb]
    set last_node [dict get $variant last_node]
    set last_device [dict get $variant last_device]
    set study_case [dict create corner $corner temperature $temperature]

    set lines [list "element variants, [dict get $variant name] at $corner and $temperature C"]
    lappend lines {*}[study::model_lines $study_case]
    lappend lines [dict get $variant netlist]
    if {$last_device ne ""} {
        lappend lines [junctionless_netlist]
    }
    lappend lines ".option gmin=1e-15 abstol=1e-17 chgtol=1e-17"
    lappend lines ".temp $temperature"

    lappend lines "* rest, b loaded by the element alone"
    lappend lines "Va a 0 $vfb"
    lappend lines "Xelement a b element_variant"
    # the held element waits at the step level during the search, because with a and b
    # equal the four-device chain at tt needs the transient fallback
    lappend lines "* a stepped, b held at vfb"
    lappend lines "Vheld_a held_a 0 [expr {$vfb + $swing}]"
    lappend lines "Vheld_b held_b 0 $vfb"
    lappend lines "Xheld held_a held_b element_variant"
    set index 0
    foreach well [dict get $variant wells] {
        lassign $well node width length
        incr index
        lappend lines "Xwell$index xelement.$node 0 ddnwpsub w=${width}u l=${length}u"
        lappend lines "Xheld_well$index xheld.$node 0 ddnwpsub w=${width}u l=${length}u"
    }

    if {$last_device ne ""} {
        lassign $last_device width length
        lappend lines "* the last device alone at the held element's terminal voltages"
        lappend lines "Vprobe_source probe_source 0 $vfb"
        lappend lines "Vprobe_drain probe_drain 0 $vfb"
        lappend lines "Xprobe probe_drain probe_drain probe_source probe_source sg13_hv_pmos\
            w=${width}u l=${length}u ng=1"
        lappend lines "Vbare_source bare_source 0 $vfb"
        lappend lines "Vbare_drain bare_drain 0 $vfb"
        lappend lines "Xbare bare_drain bare_drain bare_source bare_source junctionless_pmos\
            w=${width}u l=${length}u"
    }

    lappend lines "* element alone without well diodes, for the expansion"
    lappend lines "Vswing swing 0 DC 0 AC 1"
    lappend lines "Xalone swing 0 element_variant"

    lappend lines "* small divider units"
    lappend lines "Vsmall small 0 DC 0 AC 1"
    set unit [format %gu $::sizes::divider_unit]
    for {set index 1} {$index <= $::sizes::divider_small} {incr index} {
        lappend lines "Xsmall$index small 0 cap_cmim w=$unit l=$unit"
    }

    lappend lines ".control" "set noinit"
    lappend lines "set lower = $vfb"
    lappend lines "set upper = [expr {$vfb + $search_span}]"
    lappend lines "repeat $search_steps"
    lappend lines "  let trial = (\$lower + \$upper) / 2"
    lappend lines "  set trial = \"\$&trial\""
    lappend lines "  alter va dc = \$trial"
    lappend lines "  op"
    lappend lines "  if v(b) > $vfb"
    lappend lines "    set upper = \$trial"
    lappend lines "  else"
    lappend lines "    set lower = \$trial"
    lappend lines "  end"
    lappend lines "  destroy all"
    lappend lines "end"
    lappend lines "set rest = \$lower"
    lappend lines "alter va dc = \$rest"
    lappend lines "op"
    lappend lines "let rest_vo = v(a)" "let rest_vfb = v(b)"
    lappend lines "echo \"rest_vo = \$&rest_vo\"" "echo \"rest_vfb = \$&rest_vfb\""

    foreach {name offset} [list rest 0 rest_below -$delta rest_above $delta \
            step_below [expr {$swing - $delta}] step $swing step_above [expr {$swing + $delta}]] {
        lappend lines "destroy all"
        lappend lines "let trial = \$rest + $offset"
        lappend lines "set trial = \"\$&trial\""
        lappend lines "alter vheld_a dc = \$trial"
        lappend lines "op"
        lappend lines "let current_$name = i(vheld_b)"
        lappend lines "echo \"current_$name = \$&current_$name\""
        if {$last_node ne ""} {
            lappend lines "let last_$name = v(xheld.$last_node)"
            lappend lines "echo \"last_$name = \$&last_$name\""
            lappend lines "set last_$name = \"\$&last_$name\""
        }
    }

    if {$last_device ne ""} {
        foreach side {below above} {
            lappend lines "destroy all"
            lappend lines "alter vprobe_source dc = \$last_step_$side"
            lappend lines "alter vbare_source dc = \$last_step_$side"
            lappend lines "op"
            lappend lines "let probe_$side = i(vprobe_drain)" "let bare_$side = i(vbare_drain)"
            lappend lines "echo \"probe_$side = \$&probe_$side\"" "echo \"bare_$side = \$&bare_$side\""
        }
    }

    foreach {name bias} [list zero 0 up $expansion_bias down -$expansion_bias] {
        lappend lines "destroy all"
        lappend lines "alter vswing dc = $bias"
        lappend lines "ac lin 1 $expansion_frequency $expansion_frequency"
        lappend lines "let alone_$name = -real(i(vswing))"
        lappend lines "echo \"alone_$name = \$&alone_$name\""
    }

    lappend lines "destroy all"
    lappend lines "ac lin 1 1e3 1e3"
    lappend lines "let capacitance_small = mag(i(vsmall)) / (2 * pi * 1e3)"
    lappend lines "echo \"capacitance_small = \$&capacitance_small\""
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# readings

proc variants::names {variant} {
    set names {rest_vo rest_vfb current_rest current_rest_below current_rest_above current_step_below
        current_step current_step_above alone_zero alone_up alone_down capacitance_small}
    if {[dict get $variant last_node] ne ""} {
        lappend names last_rest_below last_rest_above last_step_below last_step_above
    }
    if {[dict get $variant last_device] ne ""} {
        lappend names probe_below probe_above bare_below bare_above
    }
    return $names
}

proc variants::evaluate {variant values reference} {
    variable delta
    variable resolution
    set span [expr {2 * $delta}]
    dict with values {}

    set vfb [dict get $reference vfb]
    if {abs($rest_vfb - $vfb) > $delta} {
        error "the rest search ended with b at $rest_vfb V, not at vfb $vfb V"
    }
    set rest_conductance [expr {($current_rest_above - $current_rest_below) / $span}]
    set conductance [expr {($current_step_above - $current_step_below) / $span}]
    if {$conductance <= 0 || $rest_conductance <= 0} {
        error "incremental conductance $conductance S at the step or $rest_conductance S at rest is not positive"
    }
    if {abs($current_rest) > $rest_conductance * $delta} {
        error "current $current_rest A into b at rest puts vo more than [expr {$delta * 1e3}] mV off its rest level"
    }
    if {$alone_zero <= 0} {
        error "the element alone has a conductance of $alone_zero S at 0 V"
    }
    set result [dict create rest_vo $rest_vo rest_vfb $rest_vfb rest_conductance $rest_conductance \
        conductance $conductance capacitance_small $capacitance_small \
        expansion_up [expr {$alone_up / $alone_zero}] expansion_down [expr {$alone_down / $alone_zero}]]

    if {[dict get $variant last_node] ne ""} {
        dict set result share_rest [expr {($last_rest_above - $last_rest_below) / $span}]
        dict set result share_step [expr {($last_step_above - $last_step_below) / $span}]
    }
    if {[dict get $variant last_device] ne ""} {
        set probe [expr {($probe_above - $probe_below) / $span}]
        if {abs($probe - $conductance) > 0.02 * $conductance + $resolution / $delta} {
            error "the last device alone gives [format %.3g $probe] S, the element [format %.3g $conductance] S"
        }
        set channel [expr {($bare_above - $bare_below) / $span}]
        dict set result channel $channel
        dict set result junction [expr {$probe - $channel}]
    }

    set rise [dict get $reference rise]
    set feedback [expr {$capacitance_small / $conductance}]
    dict set result feedback $feedback
    dict set result feedback_rises [expr {$feedback / $rise}]
    dict set result rise $rise
    return $result
}

proc variants::case_result {variant directory reference} {
    if {[catch {
        set log [study::read_text [file join $directory deck.log]]
        set values [study::figures $log [names $variant]]
        set result [dict merge [dict create status ok] [evaluate $variant $values $reference]]
    } message]} {
        set result [dict create status "failed: $message"]
    }
    return $result
}

# reference figures of the element study

proc variants::simple_tables {text} {
    set lines [lmap line [split $text \n] {regsub {^   } $line {}}]
    set count [llength $lines]
    set tables {}
    set index 0
    while {$index < $count} {
        set line [lindex $lines $index]
        if {![regexp {^=+( +=+)+$} $line]} {
            incr index
            continue
        }
        set spans [regexp -all -indices -inline {=+} $line]
        set heading [lindex $lines $index+1]
        if {[lindex $lines $index+2] ne $line} {
            error "table at line [expr {$index + 1}] has no rule under its heading"
        }
        set rows {}
        set index [expr {$index + 3}]
        while {$index < $count && [lindex $lines $index] ne $line} {
            lappend rows [cells [lindex $lines $index] $spans]
            incr index
        }
        if {$index >= $count} {
            error "table with heading '$heading' has no closing rule"
        }
        lappend tables [dict create headings [cells $heading $spans] rows $rows]
        incr index
    }
    return $tables
}

proc variants::cells {line spans} {
    set cells {}
    set position 0
    foreach span $spans {
        lassign $span start end
        if {[string trim [string range $line $position $start-1]] ne ""} {
            error "text between the columns of '$line'"
        }
        if {$span eq [lindex $spans end]} {
            set end end
        }
        lappend cells [string trim [string range $line $start $end]]
        set position [expr {$end eq "end" ? [string length $line] : $end + 1}]
    }
    return $cells
}

proc variants::column {table heading} {
    set index [lsearch -exact [dict get $table headings] $heading]
    if {$index < 0} {
        error "no column '$heading'"
    }
    return $index
}

proc variants::reference {path} {
    variable cases
    set tables [simple_tables [study::read_text $path]]
    set found {}
    foreach {key heading scale} {vfb {vfb (V)} 1 rise {rise (ms)} 1e-3 conductance {g (pS)} 1e-12} {
        set table ""
        foreach candidate $tables {
            if {$heading in [dict get $candidate headings]} {
                set table $candidate
            }
        }
        if {$table eq ""} {
            error "$path has no table with the column '$heading'"
        }
        set columns [list [column $table corner] [column $table {T (C)}] [column $table diode] \
            [column $table $heading]]
        foreach case $cases {
            set value ""
            foreach row [dict get $table rows] {
                lassign [lmap column $columns {lindex $row $column}] corner temperature diode cell
                if {[list $corner $temperature] eq $case && $diode eq "yes"} {
                    set value $cell
                }
            }
            if {![study::number $value] || $value <= 0} {
                error "$path gives no positive $heading for [join $case { at }] C with the diode, got '$value'"
            }
            dict set found $case $key [expr {$value * $scale}]
        }
    }
    return $found
}

# layout

proc variants::draw {sizes directory} {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set body [list "drc off" \
        "source [file join $::variants::root design sizes.tcl]" \
        "source [file join $::variants::root layout primitives util.tcl]" \
        "foreach primitive \[lsort \[glob [file join $::variants::root layout primitives *.tcl]\]\] {source \$primitive}" \
        "proc measure {cell} {load \$cell; select top cell; expand; box values -1000 -1000 1000 1000;\
            select area nwell; set measured \[select bbox\]; select clear; return \$measured}" \
        "if {\[catch {"]
    set index 0
    foreach size $sizes {
        lassign $size width length rows
        incr index
        lappend body "set drawn \[meepa::element variant$index {w $width l $length rows $rows}\]"
        lappend body "puts \"DRAWN variant$index bbox \[dict get \$drawn bbox\] well \[measure variant$index\]\""
    }
    lappend body "} message\]} {puts \"CASE-ERROR: \$message\"; exit 1}" "puts CASE-DONE" "quit -noprompt"

    file mkdir $directory
    set script [file join $directory draw.tcl]
    set handle [open $script w]
    puts $handle [join $body \n]
    close $handle
    set previous [pwd]
    cd $directory
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc draw.tcl 2>@1} output]
    cd $previous
    if {$failed || [string first CASE-DONE $output] < 0} {
        error "batch Magic did not draw the elements:\n[string range $output end-2000 end]"
    }
    return [drawn_cells $sizes $output]
}

proc variants::drawn_cells {sizes output} {
    set cells {}
    set index 0
    foreach size $sizes {
        incr index
        set number {([-0-9.]+)}
        set box "$number $number $number $number"
        if {![regexp -line "^DRAWN variant$index bbox $box well $box\$" $output -> \
                x1 y1 x2 y2 well_x1 well_y1 well_x2 well_y2]} {
            error "batch Magic gave no cell and well box for the element $size"
        }
        set cell [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        set well [list [expr {$well_x2 - $well_x1}] [expr {$well_y2 - $well_y1}]]
        foreach value [concat $cell $well] {
            if {$value <= 0} {
                error "the drawn element $size has a box of no area"
            }
        }
        dict set cells $size [dict create cell $cell well $well]
    }
    return $cells
}

proc variants::drawn_size {drawn width length rows key} {
    set size [list $width $length $rows]
    if {![dict exists $drawn $size]} {
        error "no drawn element of W $width, L $length and $rows rows"
    }
    return [dict get $drawn $size $key]
}

proc variants::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# the pair of the first two devices, drawn where they are equal, else estimated from the
# drawn pairs of each length: one row holds both lengths side by side, and in two rows the
# longer device sets the width
proc variants::pair_part {drawn first second rows} {
    lassign $first width first_length
    lassign $second second_width second_length
    if {$width != $second_width} {
        error "the pair's devices differ in width"
    }
    if {$first_length == $second_length} {
        return [dict create cell [drawn_size $drawn $width $first_length $rows cell] \
            well [drawn_size $drawn $width $first_length $rows well] drawn 1]
    }
    set parts {}
    foreach key {cell well} {
        lassign [drawn_size $drawn $width $first_length $rows $key] first_x first_y
        lassign [drawn_size $drawn $width $second_length $rows $key] second_x second_y
        if {$rows == 1} {
            dict set parts $key [list [snap [expr {($first_x + $second_x) / 2.0}]] [expr {max($first_y, $second_y)}]]
        } else {
            dict set parts $key [list [expr {max($first_x, $second_x)}] [expr {max($first_y, $second_y)}]]
        }
    }
    dict set parts drawn 0
    return $parts
}

# a well of one device: as wide as the two-row pair of its length, as high as the one-row pair
proc variants::single_part {drawn device} {
    lassign $device width length
    set parts {}
    foreach key {cell well} {
        dict set parts $key [list [lindex [drawn_size $drawn $width $length 2 $key] 0] \
            [lindex [drawn_size $drawn $width $length 1 $key] 1]]
    }
    dict set parts drawn 0
    return $parts
}

proc variants::arrange {drawn devices rows} {
    variable well_spacing
    set parts [list [pair_part $drawn [lindex $devices 0] [lindex $devices 1] $rows]]
    foreach device [lrange $devices 2 end] {
        lappend parts [single_part $drawn $device]
    }
    set width [expr {$well_spacing * ([llength $parts] - 1)}]
    set height 0
    set drawn_whole [expr {[llength $parts] == 1}]
    set wells {}
    set node 0
    foreach part $parts {
        lassign [dict get $part cell] part_width part_height
        set width [expr {$width + $part_width}]
        set height [expr {max($height, $part_height)}]
        set drawn_whole [expr {$drawn_whole && [dict get $part drawn]}]
        lappend wells [concat node[incr node] [dict get $part well]]
    }
    return [dict create rows $rows width [snap $width] height $height drawn $drawn_whole wells $wells]
}

# one row where the cell fits the pixel's width, else two
proc variants::layout {drawn devices} {
    variable pixel_width
    set single [arrange $drawn $devices 1]
    if {[dict get $single width] <= $pixel_width} {
        return $single
    }
    return [arrange $drawn $devices 2]
}

proc variants::variant {name devices drawn} {
    set count [llength $devices]
    set layout [layout $drawn $devices]
    set pmos [lmap device $devices {dict create kind pmos w [lindex $device 0] l [lindex $device 1]}]
    return [dict merge $layout [dict create name $name devices $devices netlist [chain_netlist $pmos] \
        last_node node[expr {$count - 1}] last_device [lindex $devices end]]]
}

proc variants::drawn_sizes {catalogue} {
    set sizes {}
    foreach {name devices} $catalogue {
        foreach device $devices {
            foreach rows {1 2} {
                set size [concat $device $rows]
                if {$size ni $sizes} {
                    lappend sizes $size
                }
            }
        }
    }
    return $sizes
}

# report

proc variants::label {variant} {
    set lengths [lmap device [dict get $variant devices] {format %g [lindex $device 1]}]
    if {[llength [lsort -unique $lengths]] == 1} {
        return "[llength $lengths] x L [lindex $lengths 0]"
    }
    return "L [join $lengths { + }]"
}

proc variants::cell {result key scale format {floor ""}} {
    if {[dict get $result status] ne "ok"} {
        return "failed"
    }
    if {![dict exists $result $key]} {
        return "-"
    }
    set value [expr {[dict get $result $key] * $scale}]
    if {$floor ne "" && abs($value) < $floor} {
        return "<[format %g $floor]"
    }
    return [format $format $value]
}

proc variants::result {results variant case} {
    return [dict get $results [dict get $variant name] $case]
}

# the lowest of keys over cases, empty where a case failed
proc variants::worst {results variant keys cases} {
    set worst ""
    foreach case $cases {
        set result [result $results $variant $case]
        if {[dict get $result status] ne "ok"} {
            return ""
        }
        foreach key $keys {
            set value [dict get $result $key]
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
    }
    return $worst
}

proc variants::worst_case {results variant cases} {
    set worst ""
    foreach case $cases {
        set rises [dict get [result $results $variant $case] feedback_rises]
        if {$worst eq "" || $rises < [dict get [result $results $variant $worst] feedback_rises]} {
            set worst $case
        }
    }
    return $worst
}

proc variants::lengths {variant} {
    return [lmap device [dict get $variant devices] {lindex $device 1}]
}

proc variants::equal_pair {variants length} {
    foreach variant $variants {
        if {[lengths $variant] eq [list $length $length]} {
            return $variant
        }
    }
    return ""
}

# g of one variant over another's at each case, empty where either failed
proc variants::ratios {results first second cases} {
    set ratios {}
    foreach case $cases {
        set one [result $results $first $case]
        set other [result $results $second $case]
        if {[dict get $one status] ne "ok" || [dict get $other status] ne "ok"} {
            return ""
        }
        lappend ratios [expr {[dict get $one conductance] / [dict get $other conductance]}]
    }
    return $ratios
}

proc variants::write_csv {path variants results} {
    variable cases
    set keys {rest_vo rest_vfb share_rest share_step rest_conductance conductance channel junction
        capacitance_small feedback rise feedback_rises expansion_up expansion_down}
    set handle [open $path w]
    puts $handle [join [concat {variant corner temperature status} $keys] ,]
    foreach variant $variants {
        foreach case $cases {
            set result [result $results $variant $case]
            set cells [concat [list [dict get $variant name]] $case \
                [list "\"[string map {\" \"\"} [dict get $result status]]\""]]
            foreach key $keys {
                lappend cells [expr {[dict exists $result $key] ? [dict get $result $key] : ""}]
            }
            puts $handle [join $cells ,]
        }
    }
    close $handle
}

# one decimal, without the sign of a figure that rounds to zero
proc variants::signed {value} {
    set text [format %.1f $value]
    if {$text eq "-0.0"} {
        return 0.0
    }
    return $text
}

# g of a variant against the equal pair of its last device's length over cases, as the
# lowest and highest change in percent, empty for that pair itself or where a case failed
proc variants::against_pair {variants results variant cases} {
    set lengths [lengths $variant]
    set pair [equal_pair $variants [lindex $lengths end]]
    if {$pair eq "" || [dict get $pair name] eq [dict get $variant name]} {
        return ""
    }
    set ratios [ratios $results $variant $pair $cases]
    if {$ratios eq ""} {
        return ""
    }
    set changes [lmap ratio $ratios {expr {100 * ($ratio - 1)}}]
    return [list [tcl::mathfunc::min {*}$changes] [tcl::mathfunc::max {*}$changes] [label $pair]]
}

# each variant's worst figures at 85 C and whether it fits the pixel
proc variants::summary_rows {variants results} {
    variable cases
    variable criterion
    variable expansion_limit
    variable pixel_width
    set hot [lrange $cases 0 2]
    set rows {}
    foreach variant $variants {
        set rises [worst $results $variant feedback_rises $hot]
        set expansion [worst $results $variant {expansion_up expansion_down} $cases]
        set share [worst $results $variant share_rest $hot]
        set change [against_pair $variants $results $variant $hot]
        if {$rises eq ""} {
            set rises_cell failed
            set corner_cell -
            set factor_cell -
        } else {
            set rises_cell [format %.0f $rises]
            set corner_cell [lindex [worst_case $results $variant $hot] 0]
            set factor_cell [format %.1f [expr {double($criterion) / $rises}]]
        }
        set expansion_cell failed
        if {$expansion ne ""} {
            set expansion_cell [format %.1f $expansion]
        }
        set share_cell -
        if {$share ne ""} {
            set share_cell [format %.2f $share]
        }
        set change_cell -
        if {$change ne ""} {
            lassign $change low high pair
            set change_cell "[signed $low] to [signed $high] ($pair)"
        }
        set meets [expr {$rises ne "" && $rises >= $criterion && $expansion ne "" && $expansion >= $expansion_limit}]
        lappend rows [list [label $variant] $rises_cell $corner_cell $factor_cell $expansion_cell $share_cell \
            $change_cell [expr {[dict get $variant width] <= $pixel_width ? "yes" : "no"}] \
            [expr {$meets ? "yes" : "no"}]]
    }
    return $rows
}

# the length that the last device of the longest equal pair would need, with g falling as
# a power of L fitted between the shortest and longest equal pairs at that pair's worst
# corner; empty where the pair meets the criterion or the fit has no falling g
proc variants::length_rows {variants results} {
    variable cases
    variable criterion
    variable pixel_area
    variable area_limit
    set hot [lrange $cases 0 2]
    set pairs {}
    foreach variant $variants {
        set lengths [lengths $variant]
        if {[llength $lengths] == 2 && [lindex $lengths 0] == [lindex $lengths 1] &&
                [worst $results $variant feedback_rises $hot] ne ""} {
            lappend pairs [list [lindex $lengths 0] $variant]
        }
    }
    if {[llength $pairs] < 2} {
        return {}
    }
    set pairs [lsort -real -index 0 $pairs]
    lassign [lindex $pairs 0] short_length short
    lassign [lindex $pairs end] long_length long
    set rises [worst $results $long feedback_rises $hot]
    if {$rises >= $criterion} {
        return {}
    }
    set case [worst_case $results $long $hot]
    set exponent [expr {log([dict get [result $results $short $case] conductance] /
        [dict get [result $results $long $case] conductance]) / log($long_length / $short_length)}]
    if {$exponent <= 0} {
        return {}
    }
    set needed [expr {$long_length * pow(double($criterion) / $rises, 1 / $exponent)}]
    set units [expr {$::sizes::divider_small + $::sizes::divider_large}]
    set extra [expr {(double($criterion) / $rises - 1) * $units}]
    set rows [list \
        [list "pairs of the fit, corner at 85 C" \
            "L [format %g $short_length] and L [format %g $long_length], [lindex $case 0]"] \
        [list "g against L, exponent" [format %.2f [expr {-$exponent}]]] \
        [list "last device for the criterion (um)" [format %.0f $needed]] \
        [list "rise time shorter, or Cf larger, for the criterion (times)" \
            [format %.1f [expr {double($criterion) / $rises}]]] \
        [list "Cf units added at the same Acl" [format %.0f $extra]] \
        [list "MIM area added (um2)" [format %.0f [expr {$extra * $::sizes::divider_unit ** 2}]]] \
        [list "pixel area to spare (um2)" [format %.0f [expr {$area_limit - $pixel_area}]]]]

    set junctions {}
    foreach variant $variants {
        set result [result $results $variant $case]
        if {[dict get $result status] eq "ok" && [dict exists $result junction]} {
            lappend junctions [dict get $result junction]
        }
    }
    set allowed [expr {[dict get [result $results $long $case] conductance] * $rises / $criterion}]
    lappend rows [list "g that the criterion allows (pS)" [format %.2g [expr {$allowed * 1e12}]]]
    if {[llength $junctions] > 0} {
        set largest [tcl::mathfunc::max {*}$junctions]
        lappend rows [list "largest junction part at that corner (pS)" [format %.2g [expr {$largest * 1e12}]]]
        lappend rows [list "allowed g over the junction part" [format %.1f [expr {$allowed / $largest}]]]
    }
    return $rows
}

# today's element against the conductances of the element study
proc variants::agreement_rows {variants results reference} {
    variable cases
    foreach variant $variants {
        set devices [dict get $variant devices]
        if {[llength $devices] != 2} {
            continue
        }
        set today 1
        foreach device $devices {
            lassign $device width length
            set today [expr {$today && $width == $::sizes::element_w && $length == $::sizes::element_l}]
        }
        if {!$today} {
            continue
        }
        set rows {}
        foreach case $cases {
            set result [result $results $variant $case]
            if {[dict get $result status] ne "ok"} {
                continue
            }
            lappend rows [concat [list [label $variant]] $case [list \
                [format %.3g [expr {[dict get $result conductance] * 1e12}]] \
                [format %.3g [expr {[dict get $reference $case conductance] * 1e12}]] \
                [signed [expr {100 * ([dict get $result conductance] /
                    [dict get $reference $case conductance] - 1)}]]]]
        }
        return $rows
    }
    return {}
}

proc variants::dominance {variants results} {
    variable cases
    set rows {}
    foreach variant $variants {
        set parts {}
        foreach case [lrange $cases 0 2] {
            set result [result $results $variant $case]
            if {[dict get $result status] eq "ok" && [dict exists $result channel]} {
                lappend parts [expr {[dict get $result channel] / [dict get $result conductance]}]
            }
        }
        if {[llength $parts] > 0} {
            lappend rows [list [label $variant] [format %.3f [tcl::mathfunc::min {*}$parts]] \
                [format %.3f [tcl::mathfunc::max {*}$parts]]]
        }
    }
    return $rows
}

proc variants::write_document {file variants results reference} {
    variable command
    variable cases
    variable swing
    variable delta
    variable resolution
    variable expansion_bias
    variable criterion
    variable goal
    variable expansion_limit
    variable pixel_width
    variable pixel_area
    variable area_limit
    variable well_spacing

    set floor [expr {$resolution / $delta * 1e12}]
    set settings [study::table {setting value} [list \
        [list "cases" [join [lmap case $cases {format "%s at %s C" {*}$case}] ", "]] \
        [list "device width (um)" [join [lsort -unique -real [lmap variant $variants {
            lindex [dict get $variant devices] 0 0}]] ", "]] \
        [list "bias of a above rest (V)" [format %g $swing]] \
        [list "span of the finite difference (mV)" [format %g [expr {2000 * $delta}]]] \
        [list "current tolerance of the decks (A)" [format %g $resolution]] \
        [list "smallest junction part resolved (pS)" [format %g $floor]] \
        [list "bias of the expansion (V)" [format %g $expansion_bias]] \
        [list "criterion, Cf / g at 85 C (rise times)" $criterion] \
        [list "goal, Cf / g at 85 C (rise times)" $goal] \
        [list "least expansion" $expansion_limit] \
        [list "Cf, cap_cmim units" "$::sizes::divider_small of [format %g $::sizes::divider_unit] um"] \
        [list "pixel width (um)" [format %g $pixel_width]] \
        [list "pixel area and its limit (um2)" "[format %.1f $pixel_area] and [format %g $area_limit]"] \
        [list "spacing of separate wells, NW.b1 (um)" [format %g $well_spacing]]]]

    set layout_rows {}
    foreach variant $variants {
        set wells [join [lmap well [dict get $variant wells] {
            format "%g x %g" [lindex $well 1] [lindex $well 2]}] ", "]
        lappend layout_rows [list [label $variant] [dict get $variant rows] \
            [format "%g x %g" [dict get $variant width] [dict get $variant height]] $wells \
            [expr {[dict get $variant drawn] ? "drawn" : "estimated"}]]
    }
    set layout_table [study::table {variant rows {cell (um)} {wells (um)} source} $layout_rows]

    set reference_rows {}
    foreach case $cases {
        lappend reference_rows [concat $case [list [format %.4f [dict get $reference $case vfb]] \
            [format %.2f [expr {[dict get $reference $case rise] * 1e3}]] \
            [format %.3g [expr {[dict get $reference $case conductance] * 1e12}]]]]
    }
    set reference_table [study::table {corner {T (C)} {vfb (V)} {rise (ms)} {g (pS)}} $reference_rows]

    set result_rows {}
    foreach variant $variants {
        foreach case $cases {
            set result [result $results $variant $case]
            set verdict ""
            if {[lindex $case 1] == 85} {
                set verdict [expr {[dict get $result status] eq "ok" ?
                    [study::verdict [dict get $result feedback_rises]] : "failed"}]
            }
            lappend result_rows [concat [list [label $variant]] $case [list \
                [cell $result rest_vo 1 %.4f] [cell $result share_rest 1 %.3f] \
                [cell $result conductance 1e12 %.3g] [cell $result channel 1e12 %.3g] \
                [cell $result junction 1e12 %.2g $floor] [cell $result feedback 1 %.3g] \
                [cell $result feedback_rises 1 %.0f] [cell $result expansion_up 1 %.1f] \
                [cell $result expansion_down 1 %.1f] $verdict]]
        }
    }
    set result_table [study::table {variant corner {T (C)} {vo (V)} share {g (pS)} {channel (pS)} \
        {junction (pS)} {Cf/g (s)} {Cf/g (rises)} up down criterion} $result_rows]

    set tables [list \
        "Settings of the study" $settings \
        "Cells and wells" $layout_table \
        "Rest level, rise time and conductance of the element study" $reference_table \
        "Results" $result_table \
        "Channel part of g at 85 C over tt, ff and ss" \
            [study::table {variant {lowest channel share} {highest channel share}} [dominance $variants $results]] \
        "Variants at 85 C against the criterion" \
            [study::table {variant {shortest Cf/g (rises)} corner {criterion over it} {weaker expansion} \
                {lowest share at rest} {g against the pair (%)} {fits the pixel} meets} \
                [summary_rows $variants $results]]]
    set agreement [agreement_rows $variants $results $reference]
    if {[llength $agreement] > 0} {
        lappend tables "Today's element against the element study" \
            [study::table {variant corner {T (C)} {g (pS)} {study g (pS)} {difference (%)}} $agreement]
    }
    set length [length_rows $variants $results]
    if {[llength $length] > 0} {
        lappend tables "Longer last device at the worst corner" [study::table {figure value} $length]
    }
    runs::write_tables $file $command $tables
}

proc variants::main {} {
    variable output
    variable document
    variable reference_document
    variable catalogue
    variable cases
    variable layout_file
    variable pixel_width
    variable pixel_area

    set start [clock milliseconds]
    study::setup_environment
    set sizes [study::layout_sizes $layout_file]
    set pixel_width [dict get $sizes pixel_width]
    set pixel_area [expr {$pixel_width * [dict get $sizes pixel_height]}]
    set runs::parallel 4
    set reference [reference $reference_document]
    file delete -force $output
    file mkdir $output

    set drawn [draw [drawn_sizes $catalogue] [file join $output magic]]
    set variants {}
    foreach {name devices} $catalogue {
        lappend variants [variant $name $devices $drawn]
    }

    set directories {}
    foreach variant $variants {
        foreach case $cases {
            set directory [file join $output [dict get $variant name]_[join $case _]]
            study::prepare $directory [deck $variant $case [dict get $reference $case]]
            lappend directories $directory
        }
    }
    study::run_decks $directories

    set results {}
    foreach variant $variants {
        set name [dict get $variant name]
        foreach case $cases {
            set result [case_result $variant [file join $output ${name}_[join $case _]] \
                [dict get $reference $case]]
            dict set results $name $case $result
            puts "$name [join $case { }]: [dict get $result status]"
        }
    }

    write_csv [file join $output element_variants.csv] $variants $results
    write_document $document $variants $results $reference
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "element variants: [llength $directories] runs in [format %.0f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {variants::main} message]} {
        puts stderr "element variants: $message"
        exit 1
    }
}
