namespace eval runs {
    variable parallel 6
    variable running 0
    namespace export number read_text setup_environment prepare run_decks wrap
}

proc runs::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc runs::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc runs::setup_environment {} {
    # the kit's .spiceinit loads its models through PDK, which may name another kit here
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(OMP_NUM_THREADS) 1
}

proc runs::prepare {directory deck} {
    file mkdir $directory
    set init [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]

    # ngspice sets its own OpenMP thread count (two) and ignores OMP_NUM_THREADS
    set handle [open [file join $directory .spiceinit] w]
    puts $handle $init
    puts $handle "set num_threads=1"
    close $handle

    set handle [open [file join $directory deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
}

proc runs::finish {channel log} {
    variable running
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            puts $log "\nngspice exit status [lindex $code 2]"
        } else {
            puts $log "\nngspice ended: $message"
        }
    }
    close $log
    incr running -1
}

proc runs::run_decks {directories} {
    variable running
    variable parallel
    foreach directory $directories {
        while {$running >= $parallel} {
            vwait runs::running
        }
        set log [open [file join $directory deck.log] w]
        set previous [pwd]
        cd $directory
        set channel [open |[list ngspice -b deck.sp 2>@1] r]
        cd $previous
        fconfigure $channel -blocking 0
        fileevent $channel readable [list runs::finish $channel $log]
        incr running
    }
    while {$running > 0} {
        vwait runs::running
    }
}

# words into lines of at most 92 characters, for the generated documents
proc runs::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 92} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}
