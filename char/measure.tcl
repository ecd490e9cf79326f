# ======================================================================
# measure.tcl               FO4 calibration, grids and cell figures
# ======================================================================

# ------------------------------------------------------------ calibration
proc char::calibrate {config corner netlist folder} {
    set ports [dict get [read_netlist $netlist kisma__inv_1] ports]
    set text [run_ngspice $folder [calibration_deck $config $corner $netlist $ports]]
    set results [parse_output $text]
    set vdd [dict get $corner vdd]

    foreach edge {r f} {
        value $results cross_$edge "the FO4 stage output never crossed VDD/2 within 2 ms"
    }
    set figures {}
    foreach name {delay_rise delay_fall transition_rise transition_fall} {
        set figure [value $results $name "the FO4 stage never crossed its threshold ($name)"]
        if {$figure <= 0} {
            error "char: FO4 $name is [num $figure] s; a stage cannot switch before its input"
        }
        dict set figures $name $figure
    }
    set window [value $results stop2 "no FO4 window"]
    set step [value $results step2 "no FO4 time step"]
    foreach edge {rise fall} {
        check_step $step [dict get $figures transition_$edge] "FO4 calibration, $edge"
    }
    check_settled [value $results end_r "no end value"] $vdd $vdd "FO4 rising output"
    check_settled [value $results end_f "no end value"] 0 $vdd "FO4 falling output"

    # the stage input rises in the falling chain, so its charge is positive
    dict set figures cap_rise [expr {[value $results charge_rise "no charge"] / $vdd * 1e15}]
    dict set figures cap_fall [expr {-[value $results charge_fall "no charge"] / $vdd * 1e15}]
    foreach name {cap_rise cap_fall} {
        if {[dict get $figures $name] <= 0} {
            error "char: FO4 stage input $name is [num [dict get $figures $name]] fF"
        }
    }
    dict set figures window $window
    return $figures
}

# The first run takes the step of each point's window. A point whose
# output edges are shorter than edge_steps of those steps runs again at a
# step planned from the edges it gave, until every point's step fits the
# edges of its last run. Returns the results with each rerun point's
# values replaced.
proc char::refine {config corner netlist cell ports outputs grid folder plan results} {
    set used {}
    set where {}
    foreach arc [dict get $plan arcs] {
        foreach point [dict get $arc points] {
            dict set used [dict get $point name] [dict get $point step]
            dict set where [dict get $point name] \
                "$cell [dict get $arc input] to [dict get $arc output] at slew\
                 [num [dict get $point slew]] s, load [dict get $point load] fF"
        }
    }
    for {set run 1} {1} {incr run} {
        set again {}
        dict for {name step} $used {
            # an edge that was not measured is left to the checks that
            # follow, which say what the output failed to do
            set edge ""
            foreach edge_index {1 2} {
                if {[dict exists [dict get $results values] ${name}_s$edge_index]} {
                    set found [dict get $results values ${name}_s$edge_index]
                    if {$found > 0 && ($edge eq "" || $found < $edge)} {
                        set edge $found
                    }
                }
            }
            if {$edge ne "" && ![step_fits $step $edge]} {
                if {$run >= $char::step_runs} {
                    check_step $step $edge "[dict get $where $name], after $run runs"
                }
                dict set again $name [edge_step [expr {$step / $char::step_scale}] $edge]
            }
        }
        if {[dict size $again] == 0} {
            return $results
        }
        lassign [cell_deck $config $corner $netlist $cell $ports $outputs $grid $again] deck
        set more [parse_output [run_ngspice [file join $folder run[expr {$run + 1}]] $deck]]
        set results [merge_results $results $more [dict keys $again]]
        set used [dict merge $used $again]
    }
}

# Results with the values and failures of the named points taken from more
proc char::merge_results {results more names} {
    set values [dict get $results values]
    set failed [dict get $results failed]
    foreach name $names {
        foreach key [dict keys $values ${name}_*] {
            dict unset values $key
        }
        set failed [lsearch -all -inline -not -glob $failed ${name}_*]
    }
    return [dict create values [dict merge $values [dict get $more values]] \
                failed [concat $failed [dict get $more failed]]]
}

proc char::check_settled {value rail vdd what} {
    if {abs($value - $rail) > $char::settle * $vdd} {
        error [format "char: %s ends at %.4g V, not within %g%% of its %g V rail; it did not settle" \
                   $what $value [expr {$char::settle * 100}] $rail]
    }
}

# ------------------------------------------------------------ grid
# Slews about the FO4 transition and loads about the FO4 load, both from
# the calibration of the same corner. Values keep three digits.
namespace eval char {
    variable slew_factors {0.125 0.25 0.5 1 2 4 8}
    variable load_factors {0.125 0.25 0.5 1 2 4 8}
}

proc char::round3 {value} {
    return [format %.3g $value]
}

proc char::grid {fo4} {
    set transition [expr {([dict get $fo4 transition_rise] + [dict get $fo4 transition_fall]) / 2.0}]
    set delay [expr {max([dict get $fo4 delay_rise], [dict get $fo4 delay_fall])}]
    set load [expr {2.0 * ([dict get $fo4 cap_rise] + [dict get $fo4 cap_fall])}]
    set slews {}
    foreach factor $char::slew_factors {
        lappend slews [round3 [expr {$transition * $factor}]]
    }
    set loads {}
    foreach factor $char::load_factors {
        lappend loads [round3 [expr {$load * $factor}]]
    }
    return [dict create slews $slews loads $loads fo4_delay $delay fo4_load $load]
}

# ------------------------------------------------------------ one cell
# Runs the cell's session and returns its figures: leakage per state,
# and per arc the tables and the input charge at the FO4 point.
proc char::characterise {config corner netlist cell outputs grid folder} {
    set vdd [dict get $corner vdd]
    set ports [dict get [read_netlist $netlist $cell] ports]
    lassign [cell_deck $config $corner $netlist $cell $ports $outputs $grid] deck plan
    set results [parse_output [run_ngspice $folder $deck]]
    set results [refine $config $corner $netlist $cell $ports $outputs $grid $folder \
                     $plan $results]

    set leakage {}
    set floored {}
    set pin_current {}
    foreach entry [dict get $plan leakage] {
        lassign $entry index state
        set current [value $results lk$index "no leakage for state $state"]
        set floor [abstol $config]
        if {$current < -$floor} {
            error "char: $cell draws [num $current] A from VPWR with inputs $state; leakage cannot be negative"
        }
        # A current under abstol is kept as simulated, because signoff
        # repeats it with the same options. One that is negative within
        # abstol is noise about zero and is written as zero.
        if {$current < 0} {
            set current 0.0
            lappend floored $state
        }
        dict set leakage $state [expr {$current * $vdd}]
        foreach input [dict get $plan inputs] {
            dict set pin_current $state $input \
                [value $results li${index}_[string tolower $input] "no input current"]
        }
        foreach {output function} $outputs {
            set level [value $results lv${index}_[string tolower $output] "no level"]
            set rail [expr {[evaluate $function $state] ? $vdd : 0}]
            check_settled $level $rail $vdd "$cell $output with inputs $state"
        }
    }

    set arcs {}
    foreach arc [dict get $plan arcs] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set side [dict get $arc side]
        set sense [dict get $arc sense]
        set tables {}
        foreach point [dict get $arc points] {
            dict with point {}
            set where "$cell $input to $output at slew [num $slew] s, load $load fF"
            set state_low  [state_key [dict get $plan inputs] [concat $side [list $input 0]]]
            set state_high [state_key [dict get $plan inputs] [concat $side [list $input 1]]]
            foreach edge {1 2} out_dir [list $out1 $out2] \
                before [list $state_low $state_high] after [list $state_high $state_low] \
                from [list $t0 $t1] to [list $t1 $stop] {
                set delay [value $results ${name}_d$edge \
                               "$where: $output never crosses VDD/2 after the input's edge $edge"]
                set slew_out [value $results ${name}_s$edge \
                                  "$where: $output never completes its 20 to 80 % $out_dir"]
                set end [value $results ${name}_v$edge "no end value"]
                check_settled $end [expr {$out_dir eq "rise" ? $vdd : 0}] $vdd \
                    "$where, $output $out_dir"
                set charge [value $results ${name}_e$edge "no supply charge"]
                set energy [expr {-$charge * $vdd}]
                set middle [expr {$from + $tr / 2.0}]
                set leak [expr {[dict get $leakage $before] * ($middle - $from) \
                                    + [dict get $leakage $after] * ($to - $middle)}]
                set energy [expr {$energy - $leak}]
                if {$out_dir eq "rise"} {
                    set energy [expr {$energy - $load * 1e-15 * $vdd * $vdd}]
                }
                set input_charge [value $results ${name}_q$edge "no input charge"]
                set input_charge [expr {$input_charge \
                    - [dict get $pin_current $before $input] * ($middle - $from) \
                    - [dict get $pin_current $after $input] * ($to - $middle)}]
                set cap [expr {($edge == 1 ? -$input_charge : $input_charge) / $vdd * 1e15}]
                set in_dir [expr {$edge == 1 ? "rise" : "fall"}]
                dict set tables $out_dir delay $slew $load $delay
                dict set tables $out_dir transition $slew $load $slew_out
                dict set tables $out_dir energy $slew $load $energy
                dict set tables $in_dir cap $slew $load $cap
            }
        }
        lappend arcs [dict create input $input output $output sense $sense side $side \
                          tables $tables]
    }
    return [dict create cell $cell ports $ports outputs $outputs leakage $leakage \
                floored $floored arcs $arcs grid $grid]
}
