# ======================================================================
# config.tcl                corners and simulator options from TOML
# ======================================================================

# ------------------------------------------------------------ TOML subset
# Only the top-level keys, [[corner]] tables and the [spice] table are
# read. Inside those, a line must be a comment or a key with a quoted
# string, a number or an array, so a garbled value fails here rather than
# in a deck.
proc char::read_toml {path} {
    if {![file readable $path]} {
        error "char: cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f

    set corners {}
    set spice {}
    set top {}
    set section ""
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_.]+)\]\]} $line -> name]} {
            if {$section eq "corner"} {
                lappend corners $current
            }
            set section $name
            set current {}
            continue
        }
        if {[regexp {^\[([A-Za-z_.]+)\]} $line -> name]} {
            if {$section eq "corner"} {
                lappend corners $current
            }
            set section $name
            set current {}
            continue
        }
        if {$section ni {"" corner spice}} {
            continue
        }
        if {[regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(#.*)?$} \
                       $line -> key value]} {
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*\[} $line -> key]} {
            # arrays such as lib are the sign-off's, not the characteriser's
            continue
        } else {
            error "char: $path line $number: cannot read '$line'"
        }
        switch -- $section {
            spice   { dict set spice $key $value }
            corner  { dict set current $key $value }
            default { dict set top $key $value }
        }
    }
    if {$section eq "corner"} {
        lappend corners $current
    }
    return [dict create corners $corners spice $spice top $top]
}

# ------------------------------------------------------------ configuration
# The configuration names its limits file with include, where the corners
# are; both files are read and their corners merged by name.
proc char::load_config {path} {
    set main [read_toml $path]
    set corners [dict get $main corners]
    set top [dict get $main top]
    if {[dict exists $top include]} {
        set limits [read_toml [dict get $top include]]
        set corners [concat [dict get $limits corners] $corners]
        set top [dict merge [dict get $limits top] $top]
    }
    if {![dict exists $top kit]} {
        error "char: $path and its include name no kit"
    }

    set table {}
    foreach corner $corners {
        if {![dict exists $corner name]} {
            error "char: a \[\[corner\]\] in $path has no name"
        }
        set name [dict get $corner name]
        set merged [expr {[dict exists $table $name] ? [dict get $table $name] : {}}]
        dict set table $name [dict merge $merged $corner]
    }

    set spice [dict get $main spice]
    if {![dict exists $spice options] || [string trim [dict get $spice options]] eq ""} {
        error "char: $path has no \[spice\] options; every deck takes its simulator options from there"
    }
    return [dict create corners $table options [dict get $spice options] \
                kit [dict get $top kit]]
}

# ------------------------------------------------------------ one corner
proc char::corner {config name} {
    set corners [dict get $config corners]
    if {![dict exists $corners $name]} {
        error "char: unknown corner '$name'; the configuration has [join [dict keys $corners] {, }]"
    }
    set corner [dict get $corners $name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "char: corner '$name' has no $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "char: corner '$name' names process '[dict get $corner process]', which the kit's models do not hold"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "char: corner '$name' has $key '[dict get $corner $key]', not a number"
        }
    }
    if {[dict get $corner vdd] <= 0} {
        error "char: corner '$name' has a supply of [dict get $corner vdd] V"
    }
    return [dict merge $corner [dict create name $name]]
}

# ------------------------------------------------------------ models
# The combined models load several times faster than libs.tech/ngspice
proc char::model_library {config} {
    set kit [dict get $config kit]
    if {$kit ne "sky130"} {
        error "char: kit '$kit' has no models that the characteriser knows; it reads sky130 only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "char: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "char: cannot read the combined models at $path"
    }
    return $path
}

# ngspice's absolute current tolerance, from the options or its default
proc char::abstol {config} {
    if {[regexp -nocase {\mabstol\s*=\s*(\S+)} [dict get $config options] -> value]} {
        if {![string is double -strict $value] || $value <= 0} {
            error "char: abstol '$value' in \[spice\] options is not a positive number"
        }
        return $value
    }
    return 1e-12
}
