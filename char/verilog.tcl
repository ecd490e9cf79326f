# ======================================================================
# verilog.tcl               cell Verilog models from the typical Liberty
# ======================================================================

foreach part {netlist libread cells} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval char {
    variable verilog_power {VGND VNB VPB VPWR}
}

# ------------------------------------------------------------ netlist ports
proc char::verilog_ports {path cell} {
    set ports [dict get [read_netlist $path $cell] ports]
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "char: .subckt $cell in $path names a port twice"
    }
    return $ports
}

# ------------------------------------------------------------ functions
proc char::verilog_peek {} {
    variable verilog_tokens
    variable verilog_position
    return [lindex $verilog_tokens $verilog_position]
}

proc char::verilog_take {} {
    variable verilog_position
    set token [verilog_peek]
    incr verilog_position
    return $token
}

proc char::verilog_refuse {problem} {
    variable verilog_context
    error "char: $verilog_context: $problem"
}

# A token that cannot follow a complete operand
proc char::verilog_stray {token} {
    if {$token eq ""} {
        verilog_refuse "the function ends early"
    }
    if {[regexp {^[A-Za-z0-9_]} $token] || $token in {( !}} {
        verilog_refuse "operands side by side (an implied AND) are not supported; write &"
    }
    verilog_refuse "unexpected \"$token\""
}

proc char::verilog_or {} {
    set left [verilog_and]
    while {[verilog_peek] in {| +}} {
        verilog_take
        set left [list or $left [verilog_and]]
    }
    return $left
}

proc char::verilog_and {} {
    set left [verilog_xor]
    while {[verilog_peek] in {& *}} {
        verilog_take
        set left [list and $left [verilog_xor]]
    }
    return $left
}

proc char::verilog_xor {} {
    set left [verilog_unary]
    while {[verilog_peek] eq "^"} {
        verilog_take
        set left [list xor $left [verilog_unary]]
    }
    return $left
}

proc char::verilog_unary {} {
    variable verilog_inputs
    set token [verilog_take]
    if {$token eq "!"} {
        return [list not [verilog_unary]]
    }
    if {$token eq "("} {
        set inner [verilog_or]
        set close [verilog_take]
        if {$close ne ")"} {
            verilog_stray $close
        }
        return [list group $inner]
    }
    if {$token in {0 1}} {
        return [list const $token]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        if {$token ni $verilog_inputs} {
            verilog_refuse "$token is not an input of the cell"
        }
        return [list name $token]
    }
    if {$token eq ""} {
        verilog_refuse "the function ends early"
    }
    verilog_refuse "unexpected \"$token\""
}

# Liberty binds ^ tighter than &, Verilog the other way round, so an XOR
# under an AND gets brackets the Liberty did not need.
proc char::verilog_emit {node} {
    lassign $node kind first second
    switch $kind {
        name  {return $first}
        const {return "1'b$first"}
        group {return "([verilog_emit $first])"}
        not   {return "~[verilog_emit $first]"}
        or    {return "[verilog_emit $first]|[verilog_emit $second]"}
        xor   {return "[verilog_emit $first]^[verilog_emit $second]"}
        and {
            set operands {}
            foreach operand [list $first $second] {
                set text [verilog_emit $operand]
                if {[lindex $operand 0] eq "xor"} {
                    set text "($text)"
                }
                lappend operands $text
            }
            return [join $operands &]
        }
    }
}

proc char::verilog_function {function inputs {context function}} {
    variable verilog_tokens
    variable verilog_position 0
    variable verilog_inputs $inputs
    variable verilog_context "$context \"$function\""

    set verilog_tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $function] {
        if {[regexp {^[0-9]} $token] && $token ni {0 1}} {
            verilog_refuse "constant $token is neither 0 nor 1"
        }
        if {![regexp {^[A-Za-z0-9_]} $token] && [string first $token "!&*|+^()"] < 0} {
            verilog_refuse "unsupported character \"$token\""
        }
        lappend verilog_tokens $token
    }
    if {[llength $verilog_tokens] == 0} {
        verilog_refuse "the function is empty"
    }

    set tree [verilog_or]
    if {$verilog_position < [llength $verilog_tokens]} {
        verilog_stray [verilog_peek]
    }
    return [verilog_emit $tree]
}

# ------------------------------------------------------------ delays
# The FO4 point is the middle entry of both indices; a table along one
# index takes its middle entry.
proc char::verilog_middle {table what} {
    set indices {index_1 index_2}
    if {[dict exists $table dimensions] && [dict get $table dimensions] == 1} {
        set indices {index_1}
    }
    set place {}
    foreach index $indices {
        set count [llength [dict get $table $index]]
        if {$count % 2 == 0} {
            error "char: $what has an $index of $count entries;\
                the FO4 point needs an odd count"
        }
        lappend place [expr {$count / 2}]
    }
    return [lindex [dict get $table values] {*}$place]
}

# ------------------------------------------------------------ model
proc char::verilog_model {library cell ports} {
    variable verilog_power
    set path [dict get $library path]
    set unit [liberty_attribute $library time_unit]
    if {$unit ne "1ns"} {
        error "char: $path has time_unit $unit; the models' timescale is 1ns"
    }
    set data [liberty_cell $library $cell]
    set pg_pins [dict keys [dict get $data pg_pins]]
    set pins [dict get $data pins]

    # ports against the Liberty
    foreach name $pg_pins {
        if {$name ni $verilog_power} {
            error "char: $cell: pg_pin $name is not one of $verilog_power"
        }
    }
    foreach port $ports {
        if {$port in $verilog_power} {
            if {$port ni $pg_pins} {
                error "char: $cell: power port $port of the netlist is no pg_pin in $path"
            }
        } elseif {![dict exists $pins $port]} {
            error "char: $cell: port $port of the netlist is no pin in $path"
        }
    }
    foreach name [concat $pg_pins [dict keys $pins]] {
        if {$name ni $ports} {
            error "char: $cell: pin $name in $path is no port of the netlist"
        }
    }

    # directions
    set inputs {}
    set outputs {}
    set directions {}
    foreach port $ports {
        if {$port in $verilog_power} {
            dict set directions $port inout
            continue
        }
        if {![dict exists $pins $port direction]} {
            error "char: $cell: pin $port has no direction"
        }
        set direction [dict get $pins $port direction]
        if {$direction ni {input output inout}} {
            error "char: $cell: pin $port has direction $direction;\
                only input, output and inout are written"
        }
        dict set directions $port $direction
        if {$direction eq "input"} {
            lappend inputs $port
        } elseif {$direction eq "output"} {
            lappend outputs $port
        }
    }
    set lines [verilog_port_list $cell $ports $directions]

    # functions
    foreach port $outputs {
        if {![dict exists $pins $port function]} {
            error "char: $cell: output $port has no function"
        }
        set function [dict get $pins $port function]
        set expression [verilog_function $function $inputs "$cell: pin $port function"]
        lappend lines "    assign $port = $expression;"
    }

    # delays
    set paths {}
    foreach port $outputs {
        foreach arc [dict get $pins $port timing] {
            if {![dict exists $arc related_pin]} {
                error "char: $cell: a timing group of $port has no related_pin"
            }
            set related [dict get $arc related_pin]
            set what "$cell: timing from $related to $port"
            if {$related ni $inputs} {
                error "$what: $related is not an input of the cell"
            }
            if {[dict exists $arc timing_type] && [dict get $arc timing_type] ne "combinational"} {
                error "$what: timing_type [dict get $arc timing_type] is not supported"
            }
            set delays {}
            foreach kind {cell_rise cell_fall} {
                if {![dict exists $arc tables $kind]} {
                    error "$what has no $kind table"
                }
                lappend delays [verilog_middle [dict get $arc tables $kind] "$what, $kind"]
            }
            lappend paths [format "        (%s => %s) = (%.3f, %.3f);" $related $port {*}$delays]
        }
    }
    if {[llength $paths] > 0} {
        set note "Delays are the typical Liberty's values at the FO4 point,\
            the middle of each table."
        lappend lines "" "    // $note" "    specify" {*}$paths "    endspecify"
    }
    return [verilog_module $cell $lines]
}

# ------------------------------------------------------------ flop model
# A term that gives an edge: one input pin, or its inverse for the
# falling edge. Returns {edge pin}.
proc char::verilog_edge {cell output key term inputs} {
    if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $term -> inverse pin]
            || $pin ni $inputs} {
        error "char: $cell: $key \"$term\" of $output must be one input pin or its\
            inverse, which gives the model an edge"
    }
    return [list [expr {$inverse eq "!" ? "negedge" : "posedge"}] $pin]
}

proc char::verilog_sequential {cell ports description {library ""}} {
    variable verilog_power
    set signals {}
    foreach port $ports {
        if {$port ni $verilog_power} {
            lappend signals $port
        }
    }
    set inputs [sequential_inputs $cell $signals]

    set directions {}
    foreach port $ports {
        if {$port in $verilog_power} {
            dict set directions $port inout
        } elseif {$port in $inputs} {
            dict set directions $port input
        } else {
            dict set directions $port output
        }
    }
    set lines [verilog_port_list $cell $ports $directions]

    # states
    foreach {output terms} $description {
        lappend lines "    reg [dict get $terms state];"
    }
    foreach {output terms} $description {
        set state [dict get $terms state]
        lassign [verilog_edge $cell $output clocked_on [dict get $terms clocked_on] $inputs] \
            clock_edge clock
        set events [list "$clock_edge $clock"]
        set next [verilog_function [dict get $terms next_state] [concat $inputs $state] \
            "$cell: next_state of $output"]
        lappend lines ""
        if {[dict exists $terms clear]} {
            lassign [verilog_edge $cell $output clear [dict get $terms clear] $inputs] \
                clear_edge clear
            if {$clear eq $clock} {
                error "char: $cell: $output has $clock as both its clock and its clear"
            }
            lappend events "$clear_edge $clear"
            set asserted [expr {$clear_edge eq "negedge" ? "!$clear" : $clear}]
            lappend lines "    always @([join $events { or }]) begin" \
                "        if ($asserted)" \
                "            $state <= 1'b0;" \
                "        else" \
                "            $state <= $next;" \
                "    end"
        } else {
            lappend lines "    always @([join $events { or }])" "        $state <= $next;"
        }
    }

    # outputs
    lappend lines ""
    foreach {output terms} $description {
        lappend lines "    assign $output = [dict get $terms state];"
    }
    if {$library eq ""} {
        lappend lines "" "    // No specify block, as the typical Liberty does not hold this cell yet"
    } else {
        lappend lines "" {*}[verilog_flop_specify $library $cell $description $inputs]
    }
    return [verilog_module $cell $lines [expr {$library ne ""}]]
}

# ------------------------------------------------------------ flop timing
# The ff group of the Liberty must state what char/cells.tcl does
proc char::verilog_flop_agrees {library cell description} {
    set path [dict get $library path]
    set data [liberty_cell $library $cell]
    if {![dict exists $data ff]} {
        error "char: $cell: $path holds this cell with no ff group"
    }
    set ff [dict get $data ff]
    if {[llength $description] != 2} {
        error "char: $cell: a specify block is written for a flop with one output"
    }
    lassign $description output terms
    if {[lindex [dict get $ff names] 0] ne [dict get $terms state]} {
        error "char: $cell: the ff group of $path names the state\
            [lindex [dict get $ff names] 0], char/cells.tcl [dict get $terms state]"
    }
    foreach key {clocked_on next_state clear} {
        set ours [expr {[dict exists $terms $key] ? [dict get $terms $key] : ""}]
        set theirs [expr {[dict exists $ff attributes $key] ? [dict get $ff attributes $key] : ""}]
        if {[string map {" " ""} $ours] ne [string map {" " ""} $theirs]} {
            error "char: $cell: $key is \"$theirs\" in $path and \"$ours\" in char/cells.tcl"
        }
    }
}

# The middle entry of each of a timing group's tables of these kinds
proc char::verilog_group_middles {arc kinds what} {
    set found {}
    foreach kind $kinds {
        if {[dict exists $arc tables $kind]} {
            lappend found [verilog_middle [dict get $arc tables $kind] "$what, $kind"]
        }
    }
    if {[llength $found] == 0} {
        error "char: $what has none of the tables [join $kinds {, }]"
    }
    return $found
}

# The timing groups of a pin by timing_type, each type once
proc char::verilog_timing_types {library cell pin} {
    set found {}
    foreach arc [dict get [liberty_pin $library $cell $pin] timing] {
        set type [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : "combinational"}]
        set related [expr {[dict exists $arc related_pin] ? [dict get $arc related_pin] : ""}]
        if {[dict exists $found $type]} {
            error "char: $cell: pin $pin has two timing groups of type $type"
        }
        dict set found $type [dict merge $arc [dict create related_pin $related]]
    }
    return $found
}

# For each timing type of a pin, the larger middle entry of its rise and
# fall constraint tables
proc char::verilog_flop_limits {library cell pin kinds} {
    set types [verilog_timing_types $library $cell $pin]
    set limits {}
    foreach type $kinds {
        if {![dict exists $types $type]} {
            error "char: $cell: $pin has no $type timing group in [dict get $library path]"
        }
        lappend limits [tcl::mathfunc::max {*}[verilog_group_middles [dict get $types $type] \
            {rise_constraint fall_constraint} "$cell: $type of $pin"]]
    }
    return $limits
}

# Delays at the FO4 point and the middle entry of each constraint table
# of the typical Liberty. Setup, hold, recovery and removal take the
# larger of the rise and fall tables.
proc char::verilog_flop_specify {library cell description inputs} {
    verilog_flop_agrees $library $cell $description
    lassign $description output terms
    set clock [lindex [verilog_edge $cell $output clocked_on [dict get $terms clocked_on] $inputs] 1]
    set data [dict get $terms next_state]
    lassign [verilog_edge $cell $output clear [dict get $terms clear] $inputs] clear_edge clear
    set release [expr {$clear_edge eq "negedge" ? "posedge" : "negedge"}]
    set paths {}
    set checks {}

    set types [verilog_timing_types $library $cell $output]
    foreach type {rising_edge clear} {
        if {![dict exists $types $type]} {
            error "char: $cell: $output has no $type timing group in [dict get $library path]"
        }
    }
    lassign [verilog_group_middles [dict get $types rising_edge] {cell_rise cell_fall} \
                 "$cell: $clock to $output"] rise fall
    lappend paths [format "        (posedge %s => (%s +: %s)) = (%.3f, %.3f);" $clock $output $data $rise $fall]
    lassign [verilog_group_middles [dict get $types clear] {cell_fall} "$cell: $clear to $output"] fall
    lappend paths [format "        (%s %s => (%s +: %s)) = (%.3f, %.3f);" $clear_edge $clear $output $clear $fall $fall]

    set limits [verilog_flop_limits $library $cell $data {setup_rising hold_rising}]
    lappend checks [format "        \$setuphold(posedge %s, %s, %.3f, %.3f);" $clock $data {*}$limits]
    set limits [verilog_flop_limits $library $cell $clear {recovery_rising removal_rising}]
    lappend checks [format "        \$recrem(%s %s, posedge %s, %.3f, %.3f);" $release $clear $clock {*}$limits]

    foreach pin [list $clock $clear] {
        set types [verilog_timing_types $library $cell $pin]
        if {![dict exists $types min_pulse_width]} {
            error "char: $cell: $pin has no min_pulse_width timing group in [dict get $library path]"
        }
        set arc [dict get $types min_pulse_width]
        foreach {kind edge} {rise_constraint posedge fall_constraint negedge} {
            if {[dict exists $arc tables $kind]} {
                set width [verilog_middle [dict get $arc tables $kind] "$cell: pulse width of $pin"]
                lappend checks [format "        \$width(%s %s, %.3f);" $edge $pin $width]
            }
        }
    }
    set note "Delays are the typical Liberty's values at the FO4 point, the\
        middle of each table; timing checks are the middle entries of its constraint\
        tables, setup, hold, recovery and removal the larger of rise and fall."
    return [list "    // $note" "    specify" {*}$paths {*}$checks "    endspecify"]
}

# ------------------------------------------------------------ module text
proc char::verilog_port_list {cell ports directions} {
    variable verilog_power
    set signals 0
    foreach port $ports {
        incr signals [expr {$port ni $verilog_power}]
    }
    set last [lindex $ports end]
    if {$last in $verilog_power && $signals > 0} {
        error "char: $cell: the netlist's port list ends in power pin $last after signal\
            pins, so the model would not parse without USE_POWER_PINS"
    }

    set width 0
    foreach direction [dict values $directions] {
        set width [expr {max($width, [string length $direction])}]
    }
    set lines {}
    set inside 0
    set count [llength $ports]
    foreach port $ports {
        incr count -1
        set power [expr {$port in $verilog_power}]
        if {$power && !$inside} {
            lappend lines "`ifdef USE_POWER_PINS"
        } elseif {!$power && $inside} {
            lappend lines "`endif"
        }
        set inside $power
        set comma [expr {$count > 0 ? "," : ""}]
        lappend lines [format "    %-*s %s%s" $width [dict get $directions $port] $port $comma]
    }
    if {$inside} {
        lappend lines "`endif"
    }
    lappend lines ");"
    return $lines
}

proc char::verilog_module {cell lines {liberty 1}} {
    set rule "// [string repeat = 70]"
    set what [expr {$liberty ? "cell model from the typical Liberty, generated by char/verilog.tcl"
                    : "cell model, generated by char/verilog.tcl"}]
    set head [list $rule \
        "// [format %-25s $cell.v] $what" \
        $rule "" "`timescale 1ns / 1ps" "`celldefine" "module $cell ("]
    set tail [list "endmodule" "`endcelldefine"]
    return "[join [concat $head $lines $tail] \n]\n"
}

# ------------------------------------------------------------ generator
# A flop takes its function from char/cells.tcl, which the Liberty's ff
# group must state as well, and its specify block from the Liberty; one
# that the Liberty does not hold is written without delays. Every other
# cell takes its function from the Liberty and must be there.
proc char::verilog_generate {liberty cell netlist} {
    set library [read_liberty $liberty]
    set description [sequential $cell]
    if {[llength $description] == 0} {
        liberty_cell $library $cell
        return [verilog_model $library $cell [verilog_ports $netlist $cell]]
    }
    if {$cell in [liberty_cells $library]} {
        return [verilog_sequential $cell [verilog_ports $netlist $cell] $description $library]
    }
    return [verilog_sequential $cell [verilog_ports $netlist $cell] $description]
}

# ------------------------------------------------------------ command line
proc char::verilog_main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh char/verilog.tcl LIBERTY CELL NETLIST OUTPUT"
    }
    lassign $arguments liberty cell netlist output
    set text [verilog_generate $liberty $cell $netlist]
    file mkdir [file dirname $output]
    set f [open $output.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $output.tmp $output
}

# Only as a script, so that the tests can source the file
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::verilog_main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
