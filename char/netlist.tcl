# ======================================================================
# netlist.tcl               extracted subcircuit ports and devices
# ======================================================================

namespace eval char {
    variable supplies {VPWR VGND VPB VNB}
}

# Returns {ports {...} devices N} for the subcircuit named cell. The file
# is the one that signoff extract writes, so continuation lines are joined
# and the subcircuit must be closed.
proc char::read_netlist {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "char: cannot read the netlist $path"
    }
    set f [open $path]
    set text [read $f]
    close $f

    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set devices 0
    set inside 0
    set closed 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            }
        } elseif {$first eq ".ends" && $inside} {
            set closed 1
            break
        } elseif {$inside && [string match {[xm]*} $first]} {
            if {[lsearch -glob $words sky130_fd_pr__*] >= 0} {
                incr devices
            }
        }
    }
    if {!$inside} {
        error "char: $path holds no subcircuit $cell"
    }
    if {!$closed} {
        error "char: subcircuit $cell in $path has no .ends; the file is cut short"
    }
    foreach supply $char::supplies {
        if {$supply in {VPB VNB}} {
            continue
        }
        if {$supply ni $ports} {
            error "char: subcircuit $cell in $path has no port $supply"
        }
    }
    return [dict create ports $ports devices $devices]
}
