# ======================================================================
# cells.tcl                 logic function of each output, per cell
# ======================================================================

# Liberty function syntax. A cell that is not listed has no signal output
# and goes into the Liberty as a physical cell (tap and fill).
namespace eval char {
    variable functions {
        kisma__inv_1   {Y  "!A"}
        kisma__nand3_1 {Y  "!(A&B&C)"}
        kisma__nor3_1  {Y  "!(A|B|C)"}
        kisma__stinv_1 {Y  "!A"}
        kisma__tie_1   {HI "1"  LO "0"}
    }

    # Flops, in the terms of a Liberty ff group. The clear is asynchronous
    # and wins over the clock.
    variable sequential {
        kisma__dfrlc_1 {Q {state IQ clocked_on CLK next_state D clear !RESET_B}}
    }
    # The level of each storage node of a flop in a settled state, as a
    # function of its inputs and output, from its schematic. The leakage
    # operating points start from these levels, since a loop has two.
    variable flop_nodes {
        kisma__dfrlc_1 {
            clkn "!CLK"
            clkp "CLK"
            m1   "(CLK&Q)|(!CLK&D)"
            m2   "!(((CLK&Q)|(!CLK&D))&RESET_B)"
            mf   "((CLK&Q)|(!CLK&D))&RESET_B"
            s1   "!Q"
            s2   "Q"
            sf   "!(Q&RESET_B)"
        }
    }
    variable sequential_keys {state clocked_on next_state clear}
    variable sequential_needed {state clocked_on next_state}
}

proc char::outputs {cell} {
    variable functions
    if {[dict exists $functions $cell]} {
        return [dict get $functions $cell]
    }
    return {}
}

# ------------------------------------------------------------ boolean
# Only !, &, |, parentheses, 0, 1 and pin names are accepted.
proc char::function_expr {function} {
    if {![regexp {^[A-Za-z0-9_!&|() ]+$} $function]} {
        error "char: cannot read the function '$function'"
    }
    set expression [string map {& " && " | " || "} $function]
    regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $expression {$state(\1)} expression
    return $expression
}

proc char::function_inputs {function} {
    set names [regexp -all -inline {\m[A-Za-z_][A-Za-z0-9_]*\M} $function]
    return [lsort -unique $names]
}

proc char::evaluate {function values} {
    array set state $values
    set expression [function_expr $function]
    if {[catch {expr $expression} result]} {
        error "char: cannot evaluate '$function' with $values: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Every assignment of the inputs, as a flat list of name-value lists
proc char::states {inputs} {
    set all {{}}
    foreach input $inputs {
        set next {}
        foreach partial $all {
            lappend next [concat $partial [list $input 0]] [concat $partial [list $input 1]]
        }
        set all $next
    }
    return $all
}

# The same state with its pins in the given order, as the leakage keys are
proc char::state_key {inputs state} {
    set key {}
    foreach input $inputs {
        if {![dict exists $state $input]} {
            error "char: state '$state' sets no level on $input"
        }
        lappend key $input [dict get $state $input]
    }
    return $key
}

# ------------------------------------------------------------ arcs
# For one output and one input, the side states in which the output
# follows that input, and the sense. Returns {sense {side ...}}.
proc char::arc {function input inputs} {
    set sides {}
    set senses {}
    set others [lsearch -all -inline -not -exact $inputs $input]
    foreach side [states $others] {
        set low  [evaluate $function [concat $side [list $input 0]]]
        set high [evaluate $function [concat $side [list $input 1]]]
        if {$low == $high} {
            continue
        }
        lappend sides $side
        lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
    }
    if {[llength $sides] == 0} {
        return {}
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] > 1} {
        error "char: '$function' is not unate in $input; the characteriser has no non-unate arcs"
    }
    return [list [lindex $senses 0] $sides]
}

proc char::when {state} {
    set terms {}
    foreach {name value} $state {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# ------------------------------------------------------------ sequential
# Each output of a flop with its ff terms, or an empty list for a cell
# that has none
proc char::sequential {cell} {
    variable sequential
    variable sequential_keys
    variable sequential_needed
    if {![dict exists $sequential $cell]} {
        return {}
    }
    set description [dict get $sequential $cell]
    set what "char: $cell: sequential description"
    if {[catch {llength $description} count] || $count == 0 || $count % 2} {
        error "$what \"$description\" is not a list of outputs, each with its ff terms"
    }
    set states {}
    foreach {output terms} $description {
        if {[catch {llength $terms} count] || $count % 2} {
            error "$what of $output \"$terms\" is not a list of keys and values"
        }
        foreach key [dict keys $terms] {
            if {$key ni $sequential_keys} {
                error "$what of $output has the unknown key $key;\
                    the keys are [join $sequential_keys {, }]"
            }
        }
        foreach key $sequential_needed {
            if {![dict exists $terms $key] || [string trim [dict get $terms $key]] eq ""} {
                error "$what of $output has no $key"
            }
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $terms state]]} {
            error "$what of $output names the state \"[dict get $terms state]\", which is no identifier"
        }
        if {[dict get $terms state] in $states} {
            error "$what of $output takes the state [dict get $terms state] of another output"
        }
        lappend states [dict get $terms state]
    }
    return $description
}

# The inputs of a flop: its signal ports that are no output. Every pin
# that a term names must be one of them, and next_state may also name
# the output's own state.
proc char::sequential_inputs {cell signals} {
    set description [sequential $cell]
    set outputs [dict keys $description]
    foreach output $outputs {
        if {$output ni $signals} {
            error "char: $cell: sequential output $output is no signal port of the netlist"
        }
    }
    set inputs [lmap signal $signals {
        if {$signal in $outputs} continue
        set signal
    }]

    foreach {output terms} $description {
        set state [dict get $terms state]
        if {$state in $signals} {
            error "char: $cell: the state $state of $output has the name of a port"
        }
        dict for {key value} $terms {
            if {$key eq "state"} {
                continue
            }
            set allowed $inputs
            if {$key eq "next_state"} {
                lappend allowed $state
            }
            foreach name [function_inputs $value] {
                if {$name ni $allowed} {
                    error "char: $cell: $key \"$value\" of $output names $name,\
                        which is not an input of the cell"
                }
            }
        }
    }
    return $inputs
}
