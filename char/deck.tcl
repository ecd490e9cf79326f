# ======================================================================
# deck.tcl                  ngspice decks for the characteriser
# ======================================================================

namespace eval char {
    # share of VDD for delay and transition thresholds
    variable delay_threshold 0.5
    variable slew_low        0.2
    variable slew_high       0.8
    # settled means within this share of VDD of the rail
    variable settle          0.01
    # A measuring transient takes at least this many time steps over each
    # edge that it measures. Every input ramp is written as this many
    # straight segments, whose corners the simulator must land on, and the
    # maximum time step is no longer than the output edge over this count.
    variable edge_steps      20
    # A flop's transients hold long prep steps at the same maximum step,
    # so its output edge takes this count; tests/test_char_step.py shows
    # that halving the step moves none of its figures by 0.5 %
    variable flop_edge_steps 10
    # A step planned from an estimate of the output edge is this much
    # shorter than the bound, since the edge can come out shorter
    variable step_margin     1.25
    # Every maximum time step is multiplied by this; a test halves it
    variable step_scale      1.0
    # Runs of a point (a combinational grid point, a flop's calibration or
    # delay point) before a step still too long for its output edge stops
    # the characteriser
    variable step_runs       3
}

proc char::num {value} {
    return [format %.6g $value]
}

# ------------------------------------------------------------ time steps
# PWL points of a straight ramp from level from to level to, starting at
# start and lasting length, as edge_steps segments. Times and levels are
# numbers or ngspice expressions without braces; a time is written in
# braces, and a level in braces unless both levels are numbers.
proc char::ramp_points {start length from to} {
    set n $char::edge_steps
    set numbers [expr {[string is double -strict $from] && [string is double -strict $to]}]
    set points {}
    for {set k 0} {$k <= $n} {incr k} {
        if {$k == 0} {
            lappend points "{$start}"
        } elseif {$k == $n} {
            lappend points "{$start+$length}"
        } else {
            lappend points "{$start+$length*$k/$n}"
        }
        if {$numbers} {
            lappend points [num [expr {$from + ($to - $from) * double($k) / $n}]]
        } elseif {$k == 0} {
            lappend points "{$from}"
        } elseif {$k == $n} {
            lappend points "{$to}"
        } else {
            lappend points "{$from+($to-$from)*$k/$n}"
        }
    }
    return $points
}

# The maximum step of a transient: limit, or shorter where an estimate of
# the output edge asks for it, times step_scale. An edge of "" is none;
# count is the steps over the edge, edge_steps unless given.
proc char::edge_step {limit edge {count ""}} {
    if {$edge ne ""} {
        if {![string is double -strict $edge] || $edge <= 0} {
            error "char: an output edge of '$edge' s gives no time step"
        }
        set limit [expr {min($limit, $edge / ([steps $count] * $char::step_margin))}]
    }
    return [expr {$limit * $char::step_scale}]
}

proc char::steps {count} {
    return [expr {$count eq "" ? $char::edge_steps : $count}]
}

# Whether a step takes count steps over a measured edge
proc char::step_fits {step edge {count ""}} {
    return [expr {$step <= $edge / [steps $count] * (1 + 1e-9)}]
}

proc char::check_step {step edge what {count ""}} {
    if {![step_fits $step $edge $count]} {
        error "char: $what: the time step of [num $step] s is longer than the [num $edge] s\
            edge that it measures over [steps $count]"
    }
}

# ------------------------------------------------------------ common head
proc char::deck_head {title config corner netlist} {
    set lines [list "* $title" \
        "* written by char/char.tcl; generated, not edited" \
        ".lib [model_library $config] [dict get $corner process]" \
        ".include [file normalize $netlist]" \
        ".options [dict get $config options]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        "vpwr vpwr 0 {vdd}" \
        "vgnd vgnd 0 0"]
    return $lines
}

# Instance line with each port on the node of its name, supplies on rails
proc char::instance {name cell ports {rename {}}} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes vgnd }
            default {
                set node [string tolower $port]
                if {[dict exists $rename $port]} {
                    set node [dict get $rename $port]
                }
                lappend nodes $node
            }
        }
    }
    return "$name [join $nodes] $cell"
}

# ------------------------------------------------------------ FO4 calibration
# Two chains of kisma__inv_1, one per input edge: a shaping stage loaded
# by four inputs drives the measured stage, which drives four more. The
# first pass runs long enough for the slowest corner and sets the window
# of the second, from which the figures are taken.
proc char::calibration_deck {config corner netlist ports} {
    set vdd [dict get $corner vdd]
    set lines [deck_head "FO4 calibration of kisma__inv_1, [dict get $corner name]" \
                   $config $corner $netlist]
    set cell kisma__inv_1
    foreach chain {r f} {
        if {$chain eq "r"} {
            lappend lines "vin$chain in$chain 0 pwl(0 0 10p 0 20p {vdd})"
        } else {
            lappend lines "vin$chain in$chain 0 pwl(0 {vdd} 10p {vdd} 20p 0)"
        }
        lappend lines [instance xs$chain $cell $ports [dict create A in$chain Y b$chain]]
        foreach k {1 2 3} {
            lappend lines [instance xd$chain$k $cell $ports [dict create A b$chain Y nd$chain$k]]
        }
        lappend lines "vm$chain b$chain c$chain 0"
        lappend lines [instance xu$chain $cell $ports [dict create A c$chain Y y$chain]]
        foreach k {1 2 3 4} {
            lappend lines [instance xl$chain$k $cell $ports [dict create A y$chain Y nl$chain$k]]
        }
    }

    set half [num [expr {$vdd * $char::delay_threshold}]]
    set low  [num [expr {$vdd * $char::slew_low}]]
    set high [num [expr {$vdd * $char::slew_high}]]
    lappend lines ".control" \
        "tran 2u 2m 0 2u" \
        "meas tran cross_r when v(yr)=$half rise=1" \
        "meas tran cross_f when v(yf)=$half fall=1" \
        "let stop2 = 20 * (cross_r + cross_f)" \
        "let step2 = stop2 / 4000 * [num $char::step_scale]" \
        "print stop2 step2" \
        "tran \$&step2 \$&stop2 0 \$&step2" \
        "meas tran delay_rise trig v(cr) val=$half fall=1 targ v(yr) val=$half rise=1" \
        "meas tran delay_fall trig v(cf) val=$half rise=1 targ v(yf) val=$half fall=1" \
        "meas tran transition_rise trig v(yr) val=$low rise=1 targ v(yr) val=$high rise=1" \
        "meas tran transition_fall trig v(yf) val=$high fall=1 targ v(yf) val=$low fall=1" \
        "meas tran charge_fall integ i(vmr)" \
        "meas tran charge_rise integ i(vmf)" \
        "let end_r = v(yr)\[length(v(yr)) - 1\]" \
        "let end_f = v(yf)\[length(v(yf)) - 1\]" \
        "print end_r end_f" \
        "echo KISMA END" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------ cell deck
# One session per cell and corner: an operating point per input state for
# leakage, then one transient per arc, side state and grid point, with the
# switched input rising at t0 and falling at t1. Returns {deck plan}, where
# plan lists what each named measurement belongs to and the step of each
# point. Given steps, a dict of point names and maximum steps, the deck
# holds the transients of those points alone, at those steps.
proc char::cell_deck {config corner netlist cell ports outputs grid {steps {}}} {
    set vdd [dict get $corner vdd]
    set inputs {}
    foreach port $ports {
        if {$port in $char::supplies || [dict exists $outputs $port]} {
            continue
        }
        lappend inputs $port
    }
    set lines [deck_head "characterisation of $cell, [dict get $corner name]" \
                   $config $corner $netlist]

    lappend lines ".param t0=1n tr=1n t1=3n"
    foreach input $inputs {
        set node [string tolower $input]
        lappend lines ".param p_${node}_0=0 p_${node}_1=0"
        set points [concat 0 "{p_${node}_0}" [ramp_points t0 tr p_${node}_0 p_${node}_1] \
                        [ramp_points t1 tr p_${node}_1 p_${node}_0]]
        lappend lines "v$node $node 0 pwl([join $points { }])"
    }
    foreach output [dict keys $outputs] {
        set node [string tolower $output]
        lappend lines ".param cl_$node=1f" "cl_$node $node 0 {cl_$node}"
    }
    lappend lines [instance xdut $cell $ports]
    lappend lines ".control"

    set plan [dict create inputs $inputs leakage {} arcs {}]

    # leakage and levels, one operating point per state
    set index 0
    set some [expr {[dict size $steps] > 0}]
    foreach state [expr {$some ? {} : [states $inputs]}] {
        foreach {input value} $state {
            set node [string tolower $input]
            set level [expr {$value ? $vdd : 0}]
            lappend lines "alterparam p_${node}_0 = $level" "alterparam p_${node}_1 = $level"
        }
        lappend lines "reset" "op" "let lk$index = -vpwr#branch"
        set names [list lk$index]
        foreach input $inputs {
            set node [string tolower $input]
            lappend lines "let li${index}_$node = v$node#branch"
            lappend names li${index}_$node
        }
        foreach output [dict keys $outputs] {
            set node [string tolower $output]
            lappend lines "let lv${index}_$node = v($node)"
            lappend names lv${index}_$node
        }
        lappend lines "print [join $names]"
        dict lappend plan leakage [list $index $state]
        incr index
    }

    # transients
    set half [num [expr {$vdd * $char::delay_threshold}]]
    set low  [num [expr {$vdd * $char::slew_low}]]
    set high [num [expr {$vdd * $char::slew_high}]]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set arc_index 0
    dict for {output function} $outputs {
        set onode [string tolower $output]
        foreach input [function_inputs $function] {
            if {$input ni $inputs} {
                error "char: $cell function '$function' names $input, which is not an input port"
            }
            set arc [arc $function $input [function_inputs $function]]
            if {$arc eq ""} {
                continue
            }
            lassign $arc sense sides
            set inode [string tolower $input]
            foreach side $sides {
                set points {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        set name a${arc_index}_${i}_$j
                        set slew [lindex $slews $i]
                        set load [lindex $loads $j]
                        lassign [window $grid $slew $load] t0 tr t1 stop step
                        set step [edge_step $step ""]
                        if {$some} {
                            if {![dict exists $steps $name]} {
                                continue
                            }
                            set step [dict get $steps $name]
                        }
                        lappend lines "alterparam p_${inode}_0 = 0" "alterparam p_${inode}_1 = $vdd"
                        foreach {pin value} $side {
                            set node [string tolower $pin]
                            set level [expr {$value ? $vdd : 0}]
                            lappend lines "alterparam p_${node}_0 = $level" \
                                "alterparam p_${node}_1 = $level"
                        }
                        foreach other [dict keys $outputs] {
                            set node [string tolower $other]
                            set value [expr {$other eq $output ? $load : [lindex $loads 0]}]
                            lappend lines "alterparam cl_$node = [num [expr {$value * 1e-15}]]"
                        }
                        lappend lines "alterparam t0 = [num $t0]" "alterparam tr = [num $tr]" \
                            "alterparam t1 = [num $t1]" "reset" \
                            "tran [num $step] [num [expr {$stop + 2 * $step}]] 0 [num $step]"
                        # edge 1: input rises; edge 2: input falls
                        set out1 [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
                        set out2 [expr {$out1 eq "rise" ? "fall" : "rise"}]
                        foreach edge {1 2} in_dir {rise fall} out_dir [list $out1 $out2] \
                            from [list $t0 $t1] to [list $t1 $stop] {
                            set from [num $from]
                            set to [num $to]
                            lappend lines \
                                "meas tran ${name}_d$edge trig v($inode) val=$half td=$from $in_dir=1\
                                 targ v($onode) val=$half td=$from $out_dir=1"
                            if {$out_dir eq "rise"} {
                                lappend lines "meas tran ${name}_s$edge trig v($onode) val=$low td=$from rise=1\
                                               targ v($onode) val=$high td=$from rise=1"
                            } else {
                                lappend lines "meas tran ${name}_s$edge trig v($onode) val=$high td=$from fall=1\
                                               targ v($onode) val=$low td=$from fall=1"
                            }
                            lappend lines \
                                "meas tran ${name}_e$edge integ i(vpwr) from=$from to=$to" \
                                "meas tran ${name}_q$edge integ i(v$inode) from=$from to=$to" \
                                "meas tran ${name}_v$edge find v($onode) at=$to"
                        }
                        lappend points [dict create name $name slew $slew load $load \
                                            t0 $t0 tr $tr t1 $t1 stop $stop out1 $out1 out2 $out2 \
                                            step $step]
                    }
                }
                dict lappend plan arcs [dict create output $output input $input sense $sense \
                                            side $side points $points]
                incr arc_index
            }
        }
    }
    lappend lines "echo KISMA END" ".endc" ".end"
    return [list [join $lines \n]\n $plan]
}

# ------------------------------------------------------------ time window
# Each edge gets the input ramp plus twenty FO4 delays, scaled up with the
# load past the FO4 load, so that the output settles well inside it; the
# settle check still judges every edge. The transient runs two steps past
# stop, so that a measurement at stop is never out of its interval. The
# step returned is the longest that the window allows; a shorter output
# edge shortens it (char::characterise).
proc char::window {grid slew load} {
    set delay [dict get $grid fo4_delay]
    set fo4_load [dict get $grid fo4_load]
    set tr [expr {$slew / ($char::slew_high - $char::slew_low)}]
    set scale [expr {max(1.0, double($load) / $fo4_load)}]
    set width [expr {$tr + 20.0 * $delay * $scale}]
    set t0 [expr {0.1 * $delay}]
    set t1 [expr {$t0 + $width}]
    set stop [expr {$t1 + $width}]
    set step [expr {$width / 1000.0}]
    return [list $t0 $tr $t1 $stop $step]
}
