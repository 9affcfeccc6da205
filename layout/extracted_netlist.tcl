namespace eval extracted {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable wire_floor 1
}

proc extracted::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc extracted::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# spice numbers

proc extracted::spice_value {word} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} \
            $word -> number suffix]} {
        error "cannot read the value $word"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc extracted::logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# wire resistors

# magic writes every device of this kit as an X card, so every R card is a plain wire resistor
proc extracted::raise_wires {text} {
    variable wire_floor
    set lines {}
    set resistors 0
    set raised 0
    set smallest ""
    set largest ""
    set previous ""
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [string match -nocase "r*" $previous]} {
            error "cannot read the continued resistor card: $previous"
        }
        set previous [string trimleft $line]
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase "r*" [lindex $fields 0]]} {
            lappend lines $line
            continue
        }
        set comment [lsearch -glob $fields {$*}]
        if {$comment >= 0} {
            set fields [lrange $fields 0 [expr {$comment - 1}]]
        }
        if {[llength $fields] != 4} {
            error "cannot read the resistor card: $line"
        }
        if {[catch {spice_value [lindex $fields 3]} ohms]} {
            error "cannot read the resistor card: $line ($ohms)"
        }
        if {$ohms < 0} {
            error "negative resistance: $line"
        }
        incr resistors
        if {$smallest eq "" || $ohms < $smallest} {set smallest $ohms}
        if {$largest eq "" || $ohms > $largest} {set largest $ohms}
        if {$ohms < $wire_floor} {
            incr raised
            lappend lines [join [lreplace $fields 3 3 $wire_floor] " "]
        } else {
            lappend lines $line
        }
    }
    return [dict create text [join $lines "\n"] resistors $resistors raised $raised \
        smallest $smallest largest $largest]
}

# the kit's pre-layout estimate is turned off on every MOS card, because the extraction holds
# the layout's parasitics (signoff does the same on its own extraction)
proc extracted::post_layout {text} {
    set lines {}
    set devices 0
    foreach line [logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp [lrange $fields 1 end] {^sg13_(hv|lv)_(nmos|pmos)$}]
        if {![string match -nocase "x*" [lindex $fields 0]] || $model eq ""} {
            lappend lines $line
            continue
        }
        if {[lsearch -glob -nocase $fields pre_layout=*] >= 0} {
            error "the MOS card already sets pre_layout: $line"
        }
        incr devices
        lappend lines "$line pre_layout=0"
    }
    return [dict create text [join $lines "\n"] devices $devices]
}

# schematic ports

proc extracted::schematic_ports {path cell} {
    foreach line [logical_lines [read_text $path]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]
                && [string equal -nocase [lindex $fields 1] $cell]} {
            return [lsearch -all -inline -not -glob [lrange $fields 2 end] *=*]
        }
    }
    error "$path has no .subckt $cell"
}

proc extracted::with_ports {text cell ports} {
    set lines {}
    set found 0
    foreach line [logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $fields 0]]
        if {$key eq ".subckt"} {
            if {[incr found] > 1} {
                error "the extraction holds more than one subcircuit, so it is not flat"
            }
            set drawn [lrange $fields 2 end]
            foreach port $ports {
                if {$port ni $drawn} {
                    error "the layout has no port $port, which the schematic of $cell has"
                }
            }
            foreach port $drawn {
                if {$port ni $ports} {
                    error "the layout has a port $port, which the schematic of $cell lacks"
                }
            }
            lappend lines ".subckt $cell [join $ports]"
        } elseif {$key eq ".ends"} {
            lappend lines ".ends $cell"
        } else {
            lappend lines $line
        }
    }
    if {!$found} {
        error "the extraction holds no subcircuit"
    }
    return [join $lines "\n"]
}

# substrate capacitance

# extresist gives the pieces of a net its coupling capacitance again, to the substrate and in
# place of the net's own, and ext2spice then drops a split unlabelled net with its coupling
# capacitors. Each net therefore keeps its node under its first piece, and its own substrate
# capacitance is spread over the pieces in the shares that extresist gave them.
proc extracted::spread_capacitance {ext_path resistance_path} {
    set node_lines [split [read_text $ext_path] "\n"]
    set nodes [dict create]
    foreach line $node_lines {
        if {[regexp {^(?:node|substrate) "([^"]+)" \S+ (\S+) } $line -> name farads]} {
            dict set nodes $name $farads
        }
    }

    set piece_lines [split [read_text $resistance_path] "\n"]
    set killed {}
    set pieces [dict create]
    foreach line $piece_lines {
        if {[regexp {^killnode "([^"]+)"} $line -> name]} {
            lappend killed $name
        } elseif {[regexp {^rnode "([^"]+)" \S+ (\S+) } $line -> name farads]} {
            set base [regsub {\.[nt][0-9]+$} $name ""]
            if {[dict exists $nodes $base]} {
                set net $base
            } elseif {[dict exists $nodes "$base#"]} {
                set net "$base#"
            } else {
                error "extresist wrote a piece $name of no node in $ext_path"
            }
            dict lappend pieces $net $name $farads
        }
    }

    set renamed {}
    foreach net $killed {
        if {![dict exists $pieces $net]} {
            error "extresist removed node $net and wrote no piece of it"
        }
        set first [lindex [dict get $pieces $net] 0]
        lappend renamed "\"$first\"" "\"$net\""
        dict set pieces $net [lreplace [dict get $pieces $net] 0 0 $net]
    }

    set shares [dict create]
    set spread {}
    dict for {net list} $pieces {
        set total 0.0
        foreach {name farads} $list {
            set total [expr {$total + $farads}]
        }
        if {$total <= 0} {
            continue
        }
        lappend spread $net
        foreach {name farads} $list {
            dict set shares $name [expr {[dict get $nodes $net] * $farads / $total}]
        }
    }

    set lines {}
    foreach line $piece_lines {
        if {[string match "killnode *" $line]} {
            continue
        }
        set line [string map $renamed $line]
        if {[regexp {^rnode "([^"]+)" (\S+) \S+ (.*)$} $line -> name ohms rest] && [dict exists $shares $name]} {
            set line [format {rnode "%s" %s %.6g %s} $name $ohms [dict get $shares $name] $rest]
        }
        lappend lines $line
    }
    write_text $resistance_path [join $lines "\n"]

    set lines {}
    foreach line $node_lines {
        if {[regexp {^(node|substrate) "([^"]+)" (\S+) \S+ (.*)$} $line -> key name ohms rest] && $name in $spread} {
            set line "$key \"$name\" $ohms 0 $rest"
        }
        lappend lines $line
    }
    write_text $ext_path [join $lines "\n"]
    return [llength $spread]
}
