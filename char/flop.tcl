# ======================================================================
# flop.tcl                  sequential arcs of a rising-edge flop
# ======================================================================

# Each arc of a flop has an ngspice session of its own at each corner, so
# that make -j spreads the searches over the cores. Every copy of the flop
# in a session has its own supply and inputs, so its charges are its own.

namespace eval char {
    # The constraint criterion, stated in the Liberty header: the output
    # switches as the function says, ends within 10 % of its rail, and
    # crosses VDD/2 no more than 10 % later than with the event far away.
    # An output that must stand stays within 10 % of its rail.
    variable pushout 0.10
    variable standing 0.10
    # Bisection resolution, as a share of the flop's settle time at the
    # FO4 point
    variable resolution_share 0.01
    # Entries of the corner's slew index that constraint tables take
    variable constraint_points {0 3 6}
    # A window is the event's ramp plus this many settle times, scaled up
    # with the load past the FO4 load
    variable settle_windows 3.0
    # Prep steps are spaced by the ramp and this many settle times
    variable prep_windows 1.5
    # Time steps per window
    variable window_steps 200
    # The calibration spaces its steps by this many FO4 delays
    variable calibration_spacing 400
    variable flop_sessions {clkq resetq setup hold recovery removal pulse leakage}
}

# ------------------------------------------------------------ roles
# Pins of a rising-edge flop with a clear, from its ff terms
proc char::flop_roles {cell} {
    set description [sequential $cell]
    if {[llength $description] == 0} {
        error "char: $cell has no sequential description in char/cells.tcl"
    }
    if {[llength $description] != 2} {
        error "char: $cell: the characteriser takes a flop with one output"
    }
    lassign $description output terms
    set roles [dict create output $output state [dict get $terms state]]
    foreach {key role} {clocked_on clock next_state data} {
        set term [dict get $terms $key]
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $term -> pin]} {
            error "char: $cell: $key \"$term\" must be one pin; the characteriser\
                takes a rising-edge flop that stores one data pin"
        }
        dict set roles $role $pin
    }
    if {[dict exists $terms clear]} {
        set term [dict get $terms clear]
        if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $term -> inverse pin]} {
            error "char: $cell: clear \"$term\" must be one pin or its inverse"
        }
        dict set roles clear $pin
        dict set roles clear_active [expr {$inverse eq "!" ? 0 : 1}]
    } else {
        error "char: $cell: the characteriser needs a clear to start each run from a known state"
    }
    if {[llength [lsort -unique [list [dict get $roles clock] [dict get $roles data] \
                                      [dict get $roles clear]]]] != 3} {
        error "char: $cell: clock, data and clear must be three different pins"
    }
    return $roles
}

# The levels of the three inputs in the words of a prep step: clock, data
# and clear given as 0 or 1, clear as asserted (1) or not
proc char::flop_levels {roles clock data clear} {
    set active [dict get $roles clear_active]
    return [dict create [dict get $roles clock] $clock [dict get $roles data] $data \
                [dict get $roles clear] [expr {$clear ? $active : 1 - $active}]]
}

# ------------------------------------------------------------ instances
# An instance is a dict:
#   name    short suffix of its nodes
#   prep    list of partial level dicts, one per prep step; the first is whole
#   events  list of {pin level shift sign}: the pin crosses VDD/2 towards
#           level at t0 + shift + sign * tx
#   expect  the output's level at the end
#   switch  1 if the events make the output switch, 0 if it must stand
#   from    {shift sign} of the edge that the delay is taken from
proc char::flop_instance {name prep events expect switch from} {
    return [dict create name $name prep $prep events $events expect $expect \
                switch $switch from $from]
}

# Prep steps that end with the output at level q, the clock low and data
# at level d. The clear starts asserted.
proc char::flop_prep_low {roles q d} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set active [dict get $roles clear_active]
    set steps [list [flop_levels $roles 0 $q 1] [dict create $clear [expr {1 - $active}]]]
    if {$q} {
        lappend steps [dict create $clock 1] [dict create $clock 0]
    }
    if {$d != $q} {
        lappend steps [dict create $data $d]
    }
    return $steps
}

# The same, ending with the clock high
proc char::flop_prep_high {roles q d} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set active [dict get $roles clear_active]
    set steps [list [flop_levels $roles 0 $q 1] [dict create $clear [expr {1 - $active}]] \
                   [dict create $clock 1]]
    if {$d != $q} {
        lappend steps [dict create $data $d]
    }
    return $steps
}

# The instances of one session. Constraint sessions give the kind of
# each instance's table: setup and hold rise or fall by the data edge,
# recovery and removal by the clear's release, pulse by the pulse's
# first edge.
proc char::flop_instances {roles session} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set active [dict get $roles clear_active]
    set release [expr {1 - $active}]
    set found {}
    switch -- $session {
        clkq {
            # the capturing edge, then a quiet fall and a quiet rise
            foreach {name q} {r 1 f 0} {
                set events [list [list $clock 1 0 0] [list $clock 0 1 0] [list $clock 1 2 0]]
                lappend found [flop_instance $name [flop_prep_low $roles [expr {1 - $q}] $q] \
                                   $events $q 1 {0 0}]
            }
        }
        resetq {
            foreach {name level d} {c0d0 0 0 c0d1 0 1 c1d0 1 0 c1d1 1 1} {
                set prep [expr {$level ? [flop_prep_high $roles 1 $d] : [flop_prep_low $roles 1 $d]}]
                lappend found [flop_instance $name $prep [list [list $clear $active 0 0]] \
                                   0 1 {0 0}]
            }
        }
        setup {
            # data moves tx before the clock; rise: Q 0 to 1
            foreach {name q} {rise 1 fall 0} {
                set events [list [list $data $q 0 -1] [list $clock 1 0 0]]
                lappend found [flop_instance $name [flop_prep_low $roles [expr {1 - $q}] [expr {1 - $q}]] \
                                   $events $q 1 {0 0}]
            }
        }
        hold {
            # data moves tx after the clock, which must take the old level;
            # rise: data rises, Q falls to the 0 it held before
            foreach {name d} {rise 1 fall 0} {
                set q [expr {1 - $d}]
                set events [list [list $clock 1 0 0] [list $data $d 0 1]]
                lappend found [flop_instance $name [flop_prep_low $roles $d $q] \
                                   $events $q 1 {0 0}]
            }
        }
        recovery {
            # the clear is released tx before the clock, which takes a 1
            set prep [list [flop_levels $roles 0 1 1]]
            set events [list [list $clear $release 0 -1] [list $clock 1 0 0]]
            lappend found [flop_instance rise $prep $events 1 1 {0 0}]
        }
        removal {
            # the clear is released tx after the clock, which must not take the 1
            set prep [list [flop_levels $roles 0 1 1]]
            set events [list [list $clock 1 0 0] [list $clear $release 0 1]]
            lappend found [flop_instance rise $prep $events 0 0 {0 0}]
        }
        pulse {
            # clock high: rises at t0, falls at t0 + tx; the rise stores
            foreach {name q} {high1 1 high0 0} {
                set events [list [list $clock 1 0 0] [list $clock 0 0 1]]
                lappend found [flop_instance $name [flop_prep_low $roles [expr {1 - $q}] $q] \
                                   $events $q 1 {0 0}]
            }
            # clock low: falls at t0, rises at t0 + tx, which stores
            foreach {name q} {low1 1 low0 0} {
                set events [list [list $clock 0 0 0] [list $clock 1 0 1]]
                lappend found [flop_instance $name [flop_prep_high $roles [expr {1 - $q}] $q] \
                                   $events $q 1 {0 1}]
            }
            # clear asserted at t0, released at t0 + tx, with the clock low or high
            foreach {name level} {clear0 0 clear1 1} {
                set prep [expr {$level ? [flop_prep_high $roles 1 1] : [flop_prep_low $roles 1 1]}]
                set events [list [list $clear $active 0 0] [list $clear $release 0 1]]
                lappend found [flop_instance $name $prep $events 0 1 {0 0}]
            }
        }
        default {
            error "char: unknown flop session '$session'; the sessions are\
                calibrate [join $char::flop_sessions { }]"
        }
    }
    return $found
}

# ------------------------------------------------------------ sources
# PWL points of each input of an instance. Prep step k starts at k*pp
# with a ramp of rq. An event's ramp, r_<pin>, is centred on its time.
# Times are ngspice expressions of the point's parameters, and every ramp
# is written in edge_steps segments.
proc char::flop_sources {roles instance vdd} {
    set name [dict get $instance name]
    set pins [list [dict get $roles clock] [dict get $roles data] [dict get $roles clear]]
    set prep [dict get $instance prep]
    set first [lindex $prep 0]
    foreach pin $pins {
        if {![dict exists $first $pin]} {
            error "char: instance $name starts with no level on $pin"
        }
    }
    set lines {}
    foreach pin $pins {
        set node [string tolower $pin]
        set level [dict get $first $pin]
        set points [list 0 [num [expr {$level * $vdd}]]]
        for {set k 1} {$k < [llength $prep]} {incr k} {
            set step [lindex $prep $k]
            if {![dict exists $step $pin] || [dict get $step $pin] == $level} {
                continue
            }
            set new [dict get $step $pin]
            lappend points {*}[ramp_points "$k*pp" rq [num [expr {$level * $vdd}]] \
                                    [num [expr {$new * $vdd}]]]
            set level $new
        }
        foreach event [dict get $instance events] {
            lassign $event event_pin new shift sign
            if {$event_pin ne $pin} {
                continue
            }
            if {$new == $level} {
                error "char: instance $name moves $pin to $new, where it already is"
            }
            set centre t0
            if {$shift != 0} {
                append centre "+[num $shift]*ww"
            }
            if {$sign > 0} {
                append centre "+tx_$name"
            } elseif {$sign < 0} {
                append centre "-tx_$name"
            }
            lappend points {*}[ramp_points "$centre-r_$node/2" r_$node \
                                    [num [expr {$level * $vdd}]] [num [expr {$new * $vdd}]]]
            set level $new
        }
        lappend lines "v${node}_$name ${node}_$name 0 pwl([join $points { }])"
    }
    return $lines
}

# The flop's instance line with its ports on the instance's own nodes
proc char::flop_instance_line {cell ports name} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr_$name }
            VGND - VNB { lappend nodes 0 }
            default    { lappend nodes [string tolower $port]_$name }
        }
    }
    return "x$name [join $nodes] $cell"
}

# ------------------------------------------------------------ timing
# The window of one event: its ramp plus the settle windows, scaled with
# the load past the FO4 load
proc char::flop_window {calibration grid ramp load {windows ""}} {
    if {$windows eq ""} {
        set windows $char::settle_windows
    }
    set settle [dict get $calibration settle]
    set scale [expr {max(1.0, double($load) / [dict get $grid fo4_load])}]
    return [expr {$ramp + $windows * $settle * $scale}]
}

# The spacing of prep steps, which need only settle
proc char::flop_spacing {calibration grid ramp load} {
    return [flop_window $calibration $grid $ramp $load $char::prep_windows]
}

proc char::flop_ramp {slew} {
    return [expr {$slew / ($char::slew_high - $char::slew_low)}]
}

# ------------------------------------------------------------ output
# The values a flop session echoes as "KISMA name value". A failed
# measurement inside a search is expected and leaves its sentinel; any
# other error line fails the run.
proc char::flop_output {text} {
    set values {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "KISMA END"} {
            set ended 1
            continue
        }
        if {[regexp {^Error: measure\s} $line] || [regexp {^meas\s+\S+\s+\S+\s.*failed!$} $line]} {
            continue
        }
        if {[regexp -nocase {^error\M|\merror:} $line]} {
            error "char: ngspice reported '$line'"
        }
        if {[string match "KISMA *" $line]} {
            if {![regexp {^KISMA\s+(\S+)\s*(\S*)$} $line -> name value]} {
                error "char: ngspice printed '$line', which is no name and value"
            }
            if {![string is double -strict $value]} {
                error "char: ngspice printed '$value' for $name, which is not a number"
            }
            if {[dict exists $values $name]} {
                error "char: ngspice printed $name twice"
            }
            dict set values $name $value
        }
    }
    if {!$ended} {
        error "char: the ngspice output ends before its last line; the run was cut short"
    }
    return $values
}

# Closes a session's control block, runs it and reads what it echoed
proc char::flop_run {folder lines} {
    lappend lines "echo KISMA END" ".endc" ".end"
    return [flop_output [run_ngspice $folder [join $lines \n]\n]]
}

proc char::flop_value {values name} {
    if {![dict exists $values $name]} {
        error "char: ngspice printed no value for $name; the output is incomplete"
    }
    return [dict get $values $name]
}

# ------------------------------------------------------------ bisection
# Control lines that search, for each instance, the least tx at which its
# probe passes. Each instance has vectors lo_<name> and hi_<name>. The
# probe at hi runs first and gives the reference delay; the probe at lo
# must fail (or, with floor, may pass, and lo is then the answer). Then
# count steps halve the bracket. probe is a command prefix that, given an
# instance list and a reference flag, returns the lines of one probe:
# they run a transient at tx_<name> = $&x_<name> and leave ok_<name>.
# Returns the lines; flop_bisection_result reads what they print.
proc char::flop_bisection_lines {tag names brackets count probe} {
    set lines {}
    foreach name $names {
        lassign [dict get $brackets $name] lo hi
        lappend lines "let lo_$name = [num $lo]" "let hi_$name = [num $hi]" \
            "let x_$name = hi_$name"
    }
    lappend lines {*}[{*}$probe $names 1]
    foreach name $names {
        lappend lines "let ph_$name = ok_$name" "let ref_$name = dl_$name" "let x_$name = lo_$name"
    }
    lappend lines {*}[{*}$probe $names 0]
    foreach name $names {
        lappend lines "let pl_$name = ok_$name"
    }
    lappend lines "let n_$tag = 0" "while n_$tag lt $count"
    foreach name $names {
        lappend lines "let x_$name = (lo_$name + hi_$name) / 2"
    }
    lappend lines {*}[{*}$probe $names 0]
    foreach name $names {
        lappend lines "if ok_$name" "let hi_$name = x_$name" "else" "let lo_$name = x_$name" "end"
    }
    lappend lines "let n_$tag = n_$tag + 1" "end"
    foreach name $names {
        foreach key {lo hi ref ph pl} {
            lappend lines "echo \"KISMA ${tag}_${name}_$key \$&${key}_$name\""
        }
    }
    lappend lines "echo \"KISMA ${tag}_n \$&n_$tag\""
    return $lines
}

# The least passing tx of one instance, or an error that says why there
# is none. resolution and count are those the search was given.
proc char::flop_bisection_result {values tag name resolution count floor what} {
    set lo [flop_value $values ${tag}_${name}_lo]
    set hi [flop_value $values ${tag}_${name}_hi]
    set high_ok [flop_value $values ${tag}_${name}_ph]
    set low_ok [flop_value $values ${tag}_${name}_pl]
    set steps [flop_value $values ${tag}_n]
    if {$high_ok == 0} {
        error "char: $what: the search found no boundary: the probe at the far end\
            of the bracket, [num $hi] s, already fails"
    }
    if {$low_ok != 0} {
        if {$floor} {
            return [list $lo floor]
        }
        error "char: $what: the search found no boundary: the probe at the near end\
            of the bracket, [num $lo] s, still passes"
    }
    if {$hi - $lo > $resolution * (1 + 1e-6)} {
        error "char: $what: the search did not find the boundary within [num $resolution] s\
            in $count steps; the bracket is still [num $lo] to [num $hi] s"
    }
    if {$steps != $count} {
        error "char: $what: the search ran $steps steps where $count were set"
    }
    return [list $hi search]
}

# The count of halvings that brings a bracket within the resolution
proc char::flop_count {width resolution} {
    if {$resolution <= 0 || $width <= 0} {
        error "char: a search needs a positive bracket and resolution"
    }
    return [expr {max(1, int(ceil(log(double($width) / $resolution) / log(2.0))))}]
}

# ------------------------------------------------------------ decks
# With ngspice's default truncation tolerance a quiet latch takes steps
# long enough to move an output transition by 3 %, so the flop's decks
# control the time step as signoff's own transients do.
namespace eval char {
    variable flop_step_options "trtol=0.15 reltol=1e-3"
}

proc char::flop_head {title config corner netlist} {
    return [list "* $title" \
        "* written by char/char.tcl; generated, not edited" \
        ".lib [model_library $config] [dict get $corner process]" \
        ".include [file normalize $netlist]" \
        ".options [dict get $config options]" \
        ".options $char::flop_step_options" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
}

# Parameters, instances, loads and supplies of a session. An instance
# with a load (fF) of its own takes it in place of the point's cl.
proc char::flop_circuit {roles cell ports instances vdd} {
    set lines [list ".param pp=1e-6 rq=1e-9 t0=1e-6 ww=1e-6 cl=1e-15"]
    foreach pin [list [dict get $roles clock] [dict get $roles data] [dict get $roles clear]] {
        lappend lines ".param r_[string tolower $pin]=1e-9"
    }
    set output [string tolower [dict get $roles output]]
    foreach instance $instances {
        set name [dict get $instance name]
        lappend lines ".param tx_$name=0" "vpwr_$name vpwr_$name 0 {vdd}"
        lappend lines {*}[flop_sources $roles $instance $vdd]
        set load "{cl}"
        if {[dict exists $instance load]} {
            set load [num [expr {[dict get $instance load] * 1e-15}]]
        }
        lappend lines [flop_instance_line $cell $ports $name] "cl_$name ${output}_$name 0 $load"
    }
    return $lines
}

# The point's parameters and the transient that covers it, at step
proc char::flop_point_lines {params stop step} {
    set lines {}
    dict for {name value} $params {
        lappend lines "alterparam $name = [num $value]"
    }
    lappend lines "reset" "tran [num $step] [num [expr {$stop + 2 * $step}]] 0 [num $step]"
    return $lines
}

# The maximum step of a window: a share of the window, no longer than
# flop_edge_steps over the output edge that the calibration gives for the load
proc char::flop_step {calibration grid window load} {
    return [edge_step [expr {$window / $char::window_steps}] [flop_edge $calibration $grid $load] \
                $char::flop_edge_steps]
}

# The shortest output edge at a load, from the calibration's edges at the
# lightest load and the FO4 load, each a straight line in the load
proc char::flop_edge {calibration grid load} {
    set light [lindex [dict get $grid loads] 0]
    set fo4 [dict get $grid fo4_load]
    if {$fo4 <= $light} {
        error "char: the FO4 load [num $fo4] fF is not above the lightest load [num $light] fF"
    }
    set edge ""
    foreach what {rise fall clear} {
        set a [dict get $calibration edges $what light]
        set b [dict get $calibration edges $what fo4]
        set found [expr {max($a, $a + ($b - $a) * ($load - $light) / ($fo4 - $light))}]
        if {$b < $a} {
            set found $b
        }
        if {$edge eq "" || $found < $edge} {
            set edge $found
        }
    }
    return $edge
}

# ------------------------------------------------------------ calibration
namespace eval char {
    # Steps of the calibration run, by role; clear 1 is asserted. Step 3
    # captures a 1, step 6 a 0, and step 10 clears a 1 with the clock high.
    variable calibration_steps {
        {clock 0 data 0 clear 1}
        {clear 0}
        {data 1}
        {clock 1}
        {clock 0}
        {data 0}
        {clock 1}
        {clock 0}
        {data 1}
        {clock 1}
        {clear 1}
        {clear 0}
    }
}

proc char::flop_calibration_prep {roles} {
    set active [dict get $roles clear_active]
    set prep {}
    foreach step $char::calibration_steps {
        set levels {}
        dict for {role level} $step {
            if {$role eq "clear"} {
                set level [expr {$level ? $active : 1 - $active}]
            }
            dict set levels [dict get $roles $role] $level
        }
        lappend prep $levels
    }
    return $prep
}

# The calibration's spacing of steps
proc char::flop_calibration_spacing {grid} {
    return [expr {$char::calibration_spacing * [dict get $grid fo4_delay]}]
}

# One transient of two copies of the flop, c at the FO4 load and l at the
# lightest load of the grid, at the given maximum step
proc char::flop_calibration_deck {config corner netlist cell ports roles grid max_step} {
    set vdd [dict get $corner vdd]
    set spacing [flop_calibration_spacing $grid]
    set slews [dict get $grid slews]
    set quick [flop_ramp [lindex $slews [expr {[llength $slews] / 2}]]]
    set prep [flop_calibration_prep $roles]
    set instances [list [flop_instance c $prep {} 0 0 {0 0}] \
                       [dict merge [flop_instance l $prep {} 0 0 {0 0}] \
                            [dict create load [lindex [dict get $grid loads] 0]]]]
    set lines [flop_head "flop calibration of $cell, [dict get $corner name]" $config $corner $netlist]
    lappend lines {*}[flop_circuit $roles $cell $ports $instances $vdd]
    lappend lines ".control"
    set count [llength $char::calibration_steps]
    lappend lines {*}[flop_point_lines [dict create pp $spacing rq $quick \
        cl [expr {[dict get $grid fo4_load] * 1e-15}]] [expr {$count * $spacing}] $max_step]

    set half [num [expr {$vdd * $char::delay_threshold}]]
    set slew_low [num [expr {$vdd * $char::slew_low}]]
    set slew_high [num [expr {$vdd * $char::slew_high}]]
    set q v([string tolower [dict get $roles output]]_c)
    set clock v([string tolower [dict get $roles clock]]_c)
    set clear v([string tolower [dict get $roles clear]]_c)
    set high [num [expr {$vdd * (1 - $char::settle)}]]
    set low [num [expr {$vdd * $char::settle}]]
    set clear_edge [expr {[dict get $roles clear_active] ? "rise" : "fall"}]
    set measures {}
    foreach {step what} {3 rise 6 fall 10 clear} {
        set from [num [expr {$step * $spacing}]]
        set to [num [expr {($step + 1) * $spacing}]]
        set edge [expr {$what eq "rise" ? "rise" : "fall"}]
        set trigger [expr {$what eq "clear" ? "$clear val=$half td=$from $clear_edge=1" \
                               : "$clock val=$half td=$from rise=1"}]
        set mark [expr {$edge eq "rise" ? $high : $low}]
        lappend measures "let d_$what = -1" "let s_$what = -1" \
            "meas tran d_$what trig $trigger targ $q val=$half td=$from $edge=1" \
            "meas tran s_$what trig $trigger targ $q val=$mark td=$from $edge=1" \
            "meas tran v_$what find $q at=[num [expr {($step + 1) * $spacing * 0.999}]]"
        lappend names d_$what s_$what v_$what
        # the output's 20 to 80 % edge at both loads
        foreach copy {c l} {
            set node v([string tolower [dict get $roles output]]_$copy)
            lassign [expr {$edge eq "rise" ? [list $slew_low $slew_high] : [list $slew_high $slew_low]}] \
                first last
            lappend measures "let t_${what}_$copy = -1" \
                "meas tran t_${what}_$copy trig $node val=$first td=$from $edge=1\
                 targ $node val=$last td=$from $edge=1"
            lappend names t_${what}_$copy
        }
    }
    # charge of each input over its step, less its standing current
    foreach {step pin what} [list 2 data data_rise 5 data data_fall 3 clock clock_rise \
                                 4 clock clock_fall 10 clear clear_assert 1 clear clear_release] {
        set node v[string tolower [dict get $roles $pin]]_c
        set from [num [expr {$step * $spacing}]]
        set to [num [expr {($step + 1) * $spacing * 0.999}]]
        lappend measures "meas tran q_$what integ i($node) from=$from to=$to" \
            "meas tran i_$what find i($node) at=$to"
        lappend names q_$what i_$what
    }
    lappend lines {*}$measures
    foreach name $names {
        lappend lines "echo \"KISMA $name \$&$name\""
    }
    lappend lines "echo \"KISMA spacing [num $spacing]\"" "echo KISMA END" ".endc" ".end"
    return [join $lines \n]\n
}

# The first run takes a share of half the spacing as its step; while the
# output edges that it gives are shorter than flop_edge_steps of that
# step, the run is repeated at a step planned from them.
proc char::flop_calibrate {config corner netlist cell roles grid folder} {
    set vdd [dict get $corner vdd]
    set ports [dict get [read_netlist $netlist $cell] ports]
    set limit [expr {[flop_calibration_spacing $grid] / 2 / $char::window_steps}]
    set step [edge_step $limit ""]
    for {set run 1} {1} {incr run} {
        set where [expr {$run == 1 ? $folder : [file join $folder run$run]}]
        set values [flop_output [run_ngspice $where \
            [flop_calibration_deck $config $corner $netlist $cell $ports $roles $grid $step]]]
        set edges {}
        set shortest ""
        foreach what {rise fall clear} {
            foreach copy {c l} key {fo4 light} {
                set edge [flop_value $values t_${what}_$copy]
                if {$edge <= 0} {
                    error "char: $cell calibration: the output never completes its $what edge\
                        at the [expr {$copy eq "c" ? "FO4" : "lightest"}] load"
                }
                dict set edges $what $key $edge
                if {$shortest eq "" || $edge < $shortest} {
                    set shortest $edge
                }
            }
        }
        if {[step_fits $step $shortest $char::flop_edge_steps]} {
            break
        }
        if {$run >= $char::step_runs} {
            check_step $step $shortest "$cell calibration, after $run runs" $char::flop_edge_steps
        }
        set step [edge_step $limit $shortest $char::flop_edge_steps]
    }
    set spacing [flop_value $values spacing]
    set figures [dict create spacing $spacing edges $edges step $step]
    set settle 0.0
    foreach {what rail} [list rise $vdd fall 0 clear 0] {
        set delay [flop_value $values d_$what]
        set time [flop_value $values s_$what]
        if {$delay <= 0 || $time <= 0} {
            error "char: $cell calibration: the output never reaches its level after the $what edge"
        }
        check_settled [flop_value $values v_$what] $rail $vdd "$cell calibration, $what"
        dict set figures delay_$what $delay
        set settle [expr {max($settle, $time)}]
    }
    dict set figures settle $settle
    foreach {what sign} {data_rise -1 data_fall 1 clock_rise -1 clock_fall 1 clear_assert 1 clear_release -1} {
        set charge [flop_value $values q_$what]
        set standing [flop_value $values i_$what]
        set charge [expr {$charge - $standing * $spacing}]
        set cap [expr {$sign * $charge / $vdd * 1e15}]
        if {[string match clear_* $what] && [dict get $roles clear_active]} {
            set cap [expr {-$cap}]
        }
        if {$cap <= 0} {
            error "char: $cell calibration: the $what charge gives [num $cap] fF"
        }
        dict set figures cap_$what $cap
    }
    return $figures
}

# ------------------------------------------------------------ sessions
proc char::flop_session {config corner netlist cell roles grid calibration session folder} {
    set ports [dict get [read_netlist $netlist $cell] ports]
    switch -- $session {
        clkq - resetq {
            return [flop_delays $config $corner $netlist $cell $ports $roles $grid $calibration \
                        $session $folder]
        }
        setup - hold - recovery - removal - pulse {
            return [flop_constraints $config $corner $netlist $cell $ports $roles $grid \
                        $calibration $session $folder]
        }
        leakage {
            return [flop_leakage $config $corner $netlist $cell $ports $roles $folder]
        }
        default {
            flop_instances $roles $session
        }
    }
}

# The number of prep steps of the longest instance
proc char::flop_prep_count {instances} {
    set count 0
    foreach instance $instances {
        set count [expr {max($count, [llength [dict get $instance prep]])}]
    }
    return $count
}

# ------------------------------------------------------------ delay grids
# The control lines of one grid point of a delay session at step
proc char::flop_delay_lines {roles grid calibration session instances vdd quick prep i j ramp window step} {
    set loads [dict get $grid loads]
    set load [lindex $loads $j]
    set pin [dict get $roles [expr {$session eq "clkq" ? "clock" : "clear"}]]
    set node [string tolower $pin]
    set output [string tolower [dict get $roles output]]
    set half [num [expr {$vdd * $char::delay_threshold}]]
    set low  [num [expr {$vdd * $char::slew_low}]]
    set high [num [expr {$vdd * $char::slew_high}]]
    set edges [expr {$session eq "clkq" ? 3 : 1}]
    set spacing [flop_spacing $calibration $grid $quick $load]
    set t0 [expr {($prep + 1) * $spacing}]
    set params [dict create pp $spacing rq $quick t0 $t0 ww $window cl [expr {$load * 1e-15}]]
    foreach other [list clock data clear] {
        dict set params r_[string tolower [dict get $roles $other]] $quick
    }
    dict set params r_$node $ramp
    set stop [expr {$t0 + $edges * $window}]
    set lines [flop_point_lines $params $stop $step]
    set names {}
    foreach instance $instances {
        set name [dict get $instance name]
        set q [dict get $instance expect]
        set out_dir [expr {$q ? "rise" : "fall"}]
        set in_dir [expr {$session eq "clkq" || [dict get $roles clear_active] ? "rise" : "fall"}]
        set tag p${i}_${j}_$name
        # edge 1 switches the output; clkq adds a quiet fall and rise
        # standing currents are read a twentieth of a window away
        # from the edges, where the supply current is leakage alone
        for {set k 1} {$k <= $edges} {incr k} {
            set from [num [expr {$t0 + ($k - 1) * $window - $ramp / 2}]]
            set to [num [expr {$t0 + $k * $window - $ramp / 2}]]
            set before [num [expr {$t0 + ($k - 1) * $window - $ramp / 2 - $window / 20}]]
            set after [num [expr {$t0 + $k * $window - $ramp / 2 - $window / 20}]]
            lappend lines \
                "meas tran ${tag}_e$k integ i(vpwr_$name) from=$from to=$to" \
                "meas tran ${tag}_q$k integ i(v${node}_$name) from=$from to=$to" \
                "meas tran ${tag}_b$k find i(vpwr_$name) at=$before" \
                "meas tran ${tag}_a$k find i(vpwr_$name) at=$after" \
                "meas tran ${tag}_v$k find v(${output}_$name) at=$to"
            lappend names ${tag}_e$k ${tag}_q$k ${tag}_b$k ${tag}_a$k ${tag}_v$k
        }
        set from [num [expr {$t0 - $ramp / 2}]]
        lappend lines "meas tran ${tag}_v0 find v(${output}_$name) at=[num [expr {$t0 - $ramp / 2 - $window / 20}]]"
        lappend names ${tag}_v0
        lappend lines "let ${tag}_d = -1" "let ${tag}_s = -1" \
            "meas tran ${tag}_d trig v(${node}_$name) val=$half td=$from $in_dir=1\
             targ v(${output}_$name) val=$half td=$from $out_dir=1"
        if {$out_dir eq "rise"} {
            lappend lines "meas tran ${tag}_s trig v(${output}_$name) val=$low td=$from rise=1\
                           targ v(${output}_$name) val=$high td=$from rise=1"
        } else {
            lappend lines "meas tran ${tag}_s trig v(${output}_$name) val=$high td=$from fall=1\
                           targ v(${output}_$name) val=$low td=$from fall=1"
        }
        lappend names ${tag}_d ${tag}_s
    }
    foreach name $names {
        lappend lines "echo \"KISMA $name \$&$name\""
    }
    lappend lines "destroy all"
    return $lines
}

# ------------------------------------------------------------ delay runs
# clkq: each instance's clock rises at t0 and switches the output, falls
# at t0 + ww and rises again at t0 + 2 ww with the data unchanged.
# resetq: the clear is asserted at t0. One transient per grid point.
proc char::flop_delays {config corner netlist cell ports roles grid calibration session folder} {
    set vdd [dict get $corner vdd]
    set instances [flop_instances $roles $session]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set quick [flop_ramp [lindex $slews [expr {[llength $slews] / 2}]]]
    set edges [expr {$session eq "clkq" ? 3 : 1}]
    set prep [flop_prep_count $instances]

    # each point first takes the step that the calibration's edges give
    set points {}
    set steps {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set ramp [flop_ramp [lindex $slews $i]]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [lindex $loads $j]
            set window [flop_window $calibration $grid $ramp $load]
            lappend points [list $i $j $ramp $window]
            dict set steps "$i $j" [flop_step $calibration $grid $window $load]
        }
    }

    # A point whose measured output edge is shorter than flop_edge_steps of
    # its step runs again, at a step planned from that edge
    set values {}
    for {set run 1} {1} {incr run} {
        set lines [flop_head "flop $session of $cell, [dict get $corner name]" $config $corner $netlist]
        lappend lines {*}[flop_circuit $roles $cell $ports $instances $vdd] ".control"
        foreach point $points {
            lassign $point i j ramp window
            if {[dict exists $steps "$i $j"]} {
                lappend lines {*}[flop_delay_lines $roles $grid $calibration $session $instances \
                                      $vdd $quick $prep $i $j $ramp $window [dict get $steps "$i $j"]]
            }
        }
        set where [expr {$run == 1 ? $folder : [file join $folder run$run]}]
        set values [dict merge $values [flop_run $where $lines]]
        set again {}
        dict for {key step} $steps {
            lassign $key i j
            set shortest ""
            foreach instance $instances {
                set edge [flop_value $values p${i}_${j}_[dict get $instance name]_s]
                if {$edge > 0 && ($shortest eq "" || $edge < $shortest)} {
                    set shortest $edge
                }
            }
            if {$shortest eq "" || [step_fits $step $shortest $char::flop_edge_steps]} {
                continue
            }
            if {$run >= $char::step_runs} {
                check_step $step $shortest "$cell $session, slew [num [lindex $slews $i]] s,\
                    load [lindex $loads $j] fF, after $run runs" $char::flop_edge_steps
            }
            set window [lindex [lindex $points [expr {$i * [llength $loads] + $j}]] 3]
            dict set again $key [edge_step [expr {$window / $char::window_steps}] $shortest \
                                     $char::flop_edge_steps]
        }
        if {[dict size $again] == 0} {
            break
        }
        set steps $again
    }

    # tables per instance: delay, transition, energy; charges at each point
    set tables {}
    foreach point $points {
        lassign $point i j ramp window
        set slew [lindex $slews $i]
        set load [lindex $loads $j]
        foreach instance $instances {
            set name [dict get $instance name]
            set tag p${i}_${j}_$name
            set q [dict get $instance expect]
            set where "$cell $session, instance $name, slew [num $slew] s, load $load fF"
            set delay [flop_value $values ${tag}_d]
            set transition [flop_value $values ${tag}_s]
            if {$delay <= 0 || $transition <= 0} {
                error "char: $where: the output never completes its edge"
            }
            check_settled [flop_value $values ${tag}_v0] [expr {(1 - $q) * $vdd}] $vdd \
                "$where, before the event (the prep steps did not settle)"
            for {set k 1} {$k <= $edges} {incr k} {
                check_settled [flop_value $values ${tag}_v$k] [expr {$q * $vdd}] $vdd "$where, edge $k"
                # supply energy less leakage: the standing current before the
                # edge's middle and after it
                set charge [flop_value $values ${tag}_e$k]
                set before [flop_value $values ${tag}_b$k]
                set after [flop_value $values ${tag}_a$k]
                set leak [expr {$before * $ramp / 2 + $after * ($window - $ramp / 2)}]
                set energy [expr {-($charge - $leak) * $vdd}]
                if {$k == 1 && $q} {
                    set energy [expr {$energy - $load * 1e-15 * $vdd * $vdd}]
                }
                dict set tables $name energy$k $slew $load $energy
                set input [flop_value $values ${tag}_q$k]
                dict set tables $name charge$k $slew $load $input
            }
            dict set tables $name delay $slew $load $delay
            dict set tables $name transition $slew $load $transition
        }
    }
    return [dict create session $session tables $tables]
}

# ------------------------------------------------------------ constraints
# One probe of a constraint search: every instance runs at tx = x_<name>.
# A switching instance passes when its output ends within the standing
# share of its rail after crossing VDD/2, no later than (1 + pushout)
# times the reference delay (the probe at the far end of the bracket sets
# that reference and needs only the first two). A standing instance
# passes when its output stays within the standing share of its rail.
proc char::flop_probe {context names reference} {
    dict with context {}
    set lines {}
    foreach name $names {
        lappend lines "alterparam tx_$name = \$&x_$name"
    }
    lappend lines {*}[flop_point_lines $params $stop $step]
    set band [num [expr {$char::standing * $vdd}]]
    set top [num [expr {(1 - $char::standing) * $vdd}]]
    foreach name $names {
        set instance [dict get $instances $name]
        set q [dict get $instance expect]
        set node v(${output}_$name)
        set start [expr {[dict get $instance switch] ? 1 - $q : $q}]
        lappend lines "meas tran qs_$name find $node at=[num $watch]" \
            "let bad_$name = bad_$name + (abs(qs_$name - [num [expr {$start * $vdd}]]) gt [num [expr {$char::settle * $vdd}]])" \
            "meas tran qe_$name find $node at=[num $stop]"
        set ends [expr {$q ? "(qe_$name ge $top)" : "(qe_$name le $band)"}]
        if {[dict get $instance switch]} {
            lassign [dict get $instance from] shift sign
            set edge [expr {$q ? "rise" : "fall"}]
            lappend lines "let tq_$name = -1" \
                "meas tran tq_$name when $node=$half $edge=LAST td=[num $watch]" \
                "let dl_$name = tq_$name - ([num [expr {$t0 + $shift * $window}]] + [num $sign] * x_$name)" \
                "let ok_$name = (tq_$name gt 0) * $ends"
            if {!$reference} {
                lappend lines "let ok_$name = ok_$name * (dl_$name le [num [expr {1 + $char::pushout}]] * ref_$name)"
            }
        } else {
            set extreme [expr {$q ? "min" : "max"}]
            set within [expr {$q ? "(qx_$name ge $top)" : "(qx_$name le $band)"}]
            lappend lines "meas tran qx_$name $extreme $node from=[num $watch] to=[num $stop]" \
                "let dl_$name = 0" "let ok_$name = $within * $ends"
        }
    }
    lappend lines "destroy all"
    return $lines
}

# The constrained and related pins of a session
proc char::flop_constraint_pins {roles session} {
    switch -- $session {
        setup - hold       { return [list [dict get $roles data] [dict get $roles clock]] }
        recovery - removal { return [list [dict get $roles clear] [dict get $roles clock]] }
        pulse              { return {} }
    }
}

proc char::flop_constraints {config corner netlist cell ports roles grid calibration session folder} {
    set vdd [dict get $corner vdd]
    set instances [flop_instances $roles $session]
    set slews [dict get $grid slews]
    set light [lindex [dict get $grid loads] 0]
    set quick [flop_ramp [lindex $slews [expr {[llength $slews] / 2}]]]
    set settle [dict get $calibration settle]
    set resolution [expr {$char::resolution_share * $settle}]
    set prep [flop_prep_count $instances]
    set by_name {}
    set names {}
    foreach instance $instances {
        dict set by_name [dict get $instance name] $instance
        lappend names [dict get $instance name]
    }

    # points: {related constrained} slew indices, or the pulsing pin's
    set points {}
    foreach a $char::constraint_points {
        if {$a >= [llength $slews]} {
            error "char: constraint point $a is past the slew index of [llength $slews] entries"
        }
        if {$session eq "pulse"} {
            lappend points [list $a $a]
        } else {
            foreach b $char::constraint_points {
                lappend points [list $a $b]
            }
        }
    }
    set pins [flop_constraint_pins $roles $session]

    set lines [flop_head "flop $session of $cell, [dict get $corner name]" $config $corner $netlist]
    lappend lines {*}[flop_circuit $roles $cell $ports $instances $vdd] ".control"
    set plan {}
    foreach point $points {
        lassign $point a b
        set r_related [flop_ramp [lindex $slews $a]]
        set r_constrained [flop_ramp [lindex $slews $b]]
        set ramp [expr {max($r_related, $r_constrained)}]
        set spacing [flop_spacing $calibration $grid $quick $light]
        set window [flop_window $calibration $grid $ramp $light]
        set reach [expr {$settle + $r_related + $r_constrained}]
        if {$session eq "pulse"} {
            set lo $r_related
            set hi [expr {$r_related + $reach}]
            set t0 [expr {($prep + 1) * $spacing}]
            set watch [expr {$t0 - $ramp}]
            set stop [expr {$t0 + $hi + $ramp + $window}]
        } else {
            set lo [expr {-$reach}]
            set hi $reach
            set t0 [expr {($prep + 1) * $spacing + $reach + $ramp}]
            set watch [expr {$t0 - $reach - $ramp}]
            set stop [expr {$t0 + $reach + $ramp + $window}]
        }
        set count [flop_count [expr {$hi - $lo}] $resolution]
        set params [dict create pp $spacing rq $quick t0 $t0 ww $window cl [expr {$light * 1e-15}]]
        foreach role {clock data clear} {
            dict set params r_[string tolower [dict get $roles $role]] $quick
        }
        if {$session eq "pulse"} {
            dict set params r_[string tolower [dict get $roles clock]] $r_related
            dict set params r_[string tolower [dict get $roles clear]] $r_related
        } else {
            lassign $pins constrained related
            dict set params r_[string tolower $related] $r_related
            dict set params r_[string tolower $constrained] $r_constrained
        }
        set step [flop_step $calibration $grid $window $light]
        set context [dict create params $params stop $stop window $window step $step t0 $t0 watch $watch \
                         instances $by_name vdd $vdd \
                         half [num [expr {$vdd * $char::delay_threshold}]] \
                         output [string tolower [dict get $roles output]]]
        set brackets {}
        foreach name $names {
            dict set brackets $name [list $lo $hi]
            lappend lines "let ok_$name = 0" "let dl_$name = 0" "let ph_$name = 0" \
                "let pl_$name = 0" "let ref_$name = 0" "let bad_$name = 0"
        }
        set tag c${a}_$b
        lappend lines {*}[flop_bisection_lines $tag $names $brackets $count \
                              [list char::flop_probe $context]]
        foreach name $names {
            lappend lines "echo \"KISMA ${tag}_${name}_bad \$&bad_$name\""
        }
        lappend plan [list $a $b $tag $count]
    }
    set values [flop_run $folder $lines]

    set tables {}
    foreach entry $plan {
        lassign $entry a b tag count
        foreach name $names {
            set what "$cell $session, instance $name, slews [lindex $slews $a] and [lindex $slews $b] s"
            if {[flop_value $values ${tag}_${name}_bad] != 0} {
                error "char: $what: the output was not at its start level before the events\
                    in [flop_value $values ${tag}_${name}_bad] probes; the prep steps did not settle"
            }
            lassign [flop_bisection_result $values $tag $name $resolution $count \
                         [expr {$session eq "pulse"}] $what] value how
            dict set tables $name value [lindex $slews $a] [lindex $slews $b] $value
            dict set tables $name how [lindex $slews $a] [lindex $slews $b] $how
        }
    }
    set most 0
    foreach entry $plan {
        set most [expr {max($most, [lindex $entry 3])}]
    }
    return [dict create session $session tables $tables resolution $resolution \
                count $most points $char::constraint_points]
}

# ------------------------------------------------------------ leakage
# Every settled state of the inputs and the output: with the clear
# asserted the output is 0. Each is {levels when}.
proc char::flop_states {roles} {
    set output [dict get $roles output]
    set states {}
    foreach clear {0 1} {
        foreach clock {0 1} {
            foreach data {0 1} {
                foreach q {0 1} {
                    if {$clear && $q} {
                        continue
                    }
                    set levels [flop_levels $roles $clock $data $clear]
                    dict set levels $output $q
                    lappend states $levels
                }
            }
        }
    }
    return $states
}

proc char::flop_node_levels {cell levels} {
    variable flop_nodes
    if {![dict exists $flop_nodes $cell]} {
        error "char: $cell has no storage node levels in char/cells.tcl"
    }
    set found {}
    dict for {node function} [dict get $flop_nodes $cell] {
        dict set found $node [evaluate $function $levels]
    }
    return $found
}

# One operating point of one copy of the flop per state, each started
# from its storage node levels; a copy that settles elsewhere fails.
proc char::flop_leakage {config corner netlist cell ports roles folder} {
    variable flop_nodes
    set vdd [dict get $corner vdd]
    set text [read [set f [open $netlist]]]
    close $f
    foreach node [dict keys [dict get $flop_nodes $cell]] {
        if {![regexp "\\s$node\\s" $text]} {
            error "char: $cell has no net $node in $netlist, which char/cells.tcl names as a storage node"
        }
    }
    set output [dict get $roles output]
    set inputs [list [dict get $roles clock] [dict get $roles data] [dict get $roles clear]]
    set states [flop_states $roles]
    set lines [flop_head "flop leakage of $cell, [dict get $corner name]" $config $corner $netlist]
    set index 0
    foreach levels $states {
        set name k$index
        lappend lines "vpwr_$name vpwr_$name 0 {vdd}"
        foreach pin $inputs {
            lappend lines "v[string tolower $pin]_$name [string tolower $pin]_$name 0\
                [num [expr {[dict get $levels $pin] * $vdd}]]"
        }
        lappend lines [flop_instance_line $cell $ports $name]
        set nodesets [list "v([string tolower $output]_$name)=[num [expr {[dict get $levels $output] * $vdd}]]"]
        dict for {node level} [flop_node_levels $cell $levels] {
            lappend nodesets "v(x$name.$node)=[num [expr {$level * $vdd}]]"
        }
        lappend lines ".nodeset [join $nodesets { }]"
        incr index
    }
    lappend lines ".control" "op"
    for {set k 0} {$k < $index} {incr k} {
        lappend lines "let lk$k = -i(vpwr_k$k)" "let lq$k = v([string tolower $output]_k$k)"
        foreach name [list lk$k lq$k] {
            lappend lines "echo \"KISMA $name \$&$name\""
        }
    }
    set values [flop_run $folder $lines]

    set leakage {}
    set floor [abstol $config]
    set index 0
    foreach levels $states {
        set current [flop_value $values lk$index]
        set q [flop_value $values lq$index]
        set state [when $levels]
        check_settled $q [expr {[dict get $levels $output] * $vdd}] $vdd \
            "$cell operating point $state (the state was lost)"
        if {$current < -$floor} {
            error "char: $cell draws [num $current] A from VPWR in $state; leakage cannot be negative"
        }
        dict set leakage $state [expr {max(0.0, $current) * $vdd}]
        incr index
    }
    return [dict create session leakage leakage $leakage]
}

# ------------------------------------------------------------ merge
# The worst of several instances' tables, entry by entry
proc char::flop_worst {tables names kind} {
    set worst {}
    foreach name $names {
        dict for {slew row} [dict get $tables $name $kind] {
            dict for {load value} $row {
                if {![dict exists $worst $slew $load] || $value > [dict get $worst $slew $load]} {
                    dict set worst $slew $load $value
                }
            }
        }
    }
    return $worst
}

proc char::flop_merge {corner cell ports roles grid parts} {
    set vdd [dict get $corner vdd]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set fo4_slew [lindex $slews [expr {[llength $slews] / 2}]]
    set fo4_load [lindex $loads [expr {[llength $loads] / 2}]]
    set calibration [dict get $parts calibrate]
    foreach session $char::flop_sessions {
        if {[dict get $parts $session session] ne $session} {
            error "char: $cell: the figures of $session hold another session"
        }
    }

    # CLK to Q: the rising and falling output each from its own instance
    set clkq [dict get $parts clkq tables]
    set figures [dict create cell $cell ports $ports roles $roles grid $grid sequential 1]
    foreach {edge name} {rise r fall f} {
        foreach kind {delay transition} {
            dict set figures clkq $edge $kind [dict get $clkq $name $kind]
        }
        dict set figures clkq $edge energy [dict get $clkq $name energy1]
    }
    # the clock's own energy on its quiet edges, at the lightest load
    set light [lindex $loads 0]
    foreach {edge k} {fall 2 rise 3} {
        foreach slew $slews {
            set worst [expr {max([dict get $clkq r energy$k $slew $light], \
                                 [dict get $clkq f energy$k $slew $light])}]
            dict set figures clock_energy $edge $slew $worst
        }
    }
    # clear to Q: the slowest of the clock and data states
    set resetq [dict get $parts resetq tables]
    set names [dict keys $resetq]
    foreach kind {delay transition} {
        dict set figures resetq fall $kind [flop_worst $resetq $names $kind]
    }

    # pin capacitance: charge over swing at the FO4 point
    set clock_rise 0.0
    set clock_fall 0.0
    foreach name {r f} {
        set clock_rise [expr {max($clock_rise, -[dict get $clkq $name charge1 $fo4_slew $fo4_load] / $vdd * 1e15)}]
        set clock_fall [expr {max($clock_fall, [dict get $clkq $name charge2 $fo4_slew $fo4_load] / $vdd * 1e15)}]
    }
    set clear_rise [dict get $calibration cap_clear_release]
    set clear_fall [dict get $calibration cap_clear_assert]
    if {[dict get $roles clear_active]} {
        lassign [list $clear_fall $clear_rise] clear_rise clear_fall
    }
    dict set figures caps [dict create \
        [dict get $roles clock] [list $clock_rise $clock_fall] \
        [dict get $roles data] [list [dict get $calibration cap_data_rise] [dict get $calibration cap_data_fall]] \
        [dict get $roles clear] [list $clear_rise $clear_fall]]
    dict for {pin pair} [dict get $figures caps] {
        foreach cap $pair {
            if {$cap <= 0} {
                error "char: $cell $pin capacitance is [num $cap] fF"
            }
        }
    }

    # constraints: rise and fall tables by the constrained pin's edge
    dict set figures constraint_slews {}
    foreach point [dict get $parts setup points] {
        dict lappend figures constraint_slews [lindex $slews $point]
    }
    foreach session {setup hold} {
        foreach edge {rise fall} {
            dict set figures constraints $session $edge [dict get $parts $session tables $edge value]
        }
    }
    set release [expr {[dict get $roles clear_active] ? "fall" : "rise"}]
    foreach session {recovery removal} {
        dict set figures constraints $session $release [dict get $parts $session tables rise value]
    }
    set pulse [dict get $parts pulse tables]
    set clear_low [expr {[dict get $roles clear_active] ? "rise" : "fall"}]
    foreach {pin edge names} [list clock rise {high1 high0} clock fall {low1 low0} clear $clear_low {clear0 clear1}] {
        set table {}
        foreach slew [dict get $figures constraint_slews] {
            set worst ""
            foreach name $names {
                set value [dict get $pulse $name value $slew $slew]
                if {$worst eq "" || $value > $worst} {
                    set worst $value
                }
            }
            dict set table $slew $worst
        }
        dict set figures pulse [dict get $roles $pin] $edge $table
    }
    dict set figures resolution [dict get $parts setup resolution]
    set count 0
    foreach session {setup hold recovery removal pulse} {
        set count [expr {max($count, [dict get $parts $session count])}]
    }
    dict set figures count $count
    dict set figures settle [dict get $calibration settle]
    dict set figures leakage [dict get $parts leakage leakage]
    return $figures
}
