# ======================================================================
# results.tcl               ngspice output: values and failures
# ======================================================================

# Reads the text of one ngspice session. Returns {values {name value ...}
# failed {name ...}}. A measurement that ngspice could not make is listed
# as failed, so that the caller can say what it meant. Any other error
# line, a value that is not a number, or a missing end marker fails here.
proc char::parse_output {text} {
    set values {}
    set failed {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "KISMA END"} {
            set ended 1
            continue
        }
        if {[regexp {^meas\s+\S+\s+(\S+)\s.*failed!$} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp {^Error: measure\s+(\S+)} $line -> name]} {
            continue
        }
        if {[regexp -nocase {^error\M|\merror:} $line]} {
            error "char: ngspice reported '$line'"
        }
        if {[regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "char: ngspice printed '$value' for $name, which is not a number"
            }
            if {[dict exists $values $name] && [dict get $values $name] != $value} {
                error "char: ngspice printed $name twice with different values"
            }
            dict set values $name $value
        }
    }
    if {!$ended} {
        error "char: the ngspice output ends before its last line; the run was cut short"
    }
    return [dict create values $values failed $failed]
}

# One named value, with the meaning of its absence
proc char::value {results name what} {
    set values [dict get $results values]
    if {[dict exists $values $name]} {
        return [dict get $values $name]
    }
    if {$name in [dict get $results failed]} {
        error "char: $what ($name)"
    }
    error "char: ngspice printed no value for $name; the output is incomplete"
}

# ------------------------------------------------------------ running
proc char::run_ngspice {folder deck} {
    file mkdir $folder
    set f [open [file join $folder .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set f [open [file join $folder deck.sp] w]
    puts -nonewline $f $deck
    close $f
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& ngspice.out} message]
    cd $here
    set f [open [file join $folder ngspice.out]]
    set text [read $f]
    close $f
    if {$status} {
        set tail [join [lrange [split [string trim $text] \n] end-4 end] \n]
        error "char: ngspice failed in $folder: $message\n$tail"
    }
    return $text
}
