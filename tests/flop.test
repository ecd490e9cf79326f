# ======================================================================
# flop.test                 flop characterisation: searches and Liberty
# ======================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flop]
source [file join $root char char.tcl]
source [file join $root char libread.tcl]
namespace eval models {}
source [file join $root char verilog.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc read_case {name} {
    set f [open [case $name]]
    set text [read $f]
    close $f
    return $text
}

proc in_root {script} {
    set here [pwd]
    cd $::root
    set status [catch {uplevel 1 $script} result options]
    cd $here
    return -options $options $result
}

# ------------------------------------------------------------ roles
test roles-1.1 {pins of the library's flop} -body {
    char::flop_roles kisma__dfrlc_1
} -result {output Q state IQ clock CLK data D clear RESET_B clear_active 0}

proc with_flop {description script} {
    set saved $char::sequential
    dict set char::sequential kisma__flop_1 $description
    try {
        return [uplevel 1 $script]
    } finally {
        set char::sequential $saved
    }
}

test roles-1.2 {a next state that is no single pin} -body {
    with_flop {Q {state IQ clocked_on CLK next_state "D&EN" clear !RESET_B}} {
        char::flop_roles kisma__flop_1
    }
} -returnCodes error -match glob -result {*next_state "D&EN" must be one pin*}

test roles-1.3 {a flop without a clear} -body {
    with_flop {Q {state IQ clocked_on CLK next_state D}} {
        char::flop_roles kisma__flop_1
    }
} -returnCodes error -match glob -result {*needs a clear*}

test roles-1.4 {an active-high clear} -body {
    with_flop {Q {state IQ clocked_on CLK next_state D clear RESET}} {
        dict get [char::flop_roles kisma__flop_1] clear_active
    }
} -result 1

test roles-1.5 {a cell that is no flop} -body {
    char::flop_roles kisma__inv_1
} -returnCodes error -match glob -result {*no sequential description*}

# ------------------------------------------------------------ instances
proc starts {session} {
    set roles [char::flop_roles kisma__dfrlc_1]
    set found {}
    foreach instance [char::flop_instances $roles $session] {
        set levels {}
        foreach step [dict get $instance prep] {
            set levels [dict merge $levels $step]
        }
        lappend found [dict get $instance name] [dict get $levels CLK] [dict get $levels D] \
            [dict get $levels RESET_B] [dict get $instance expect]
    }
    return $found
}

test instances-1.1 {setup: data at the old level, clock low, clear released} -body {
    starts setup
} -result {rise 0 0 1 1 fall 0 1 1 0}

test instances-1.2 {hold: the new level set up, the output at the other} -body {
    starts hold
} -result {rise 0 0 1 0 fall 0 1 1 1}

test instances-1.3 {recovery and removal start in the clear with a 1 at the data} -body {
    list [starts recovery] [starts removal]
} -result {{rise 0 1 0 1} {rise 0 1 0 0}}

test instances-1.4 {unknown session} -body {
    char::flop_instances [char::flop_roles kisma__dfrlc_1] skew
} -returnCodes error -match glob -result {*unknown flop session 'skew'*}

test sources-1.1 {a setup search moves the data edge by tx before t0, in edge_steps segments} -body {
    set roles [char::flop_roles kisma__dfrlc_1]
    set instance [lindex [char::flop_instances $roles setup] 0]
    set line [lsearch -inline [char::flop_sources $roles $instance 0.4] vd_*]
    regexp {^vd_rise d_rise 0 pwl\((.*)\)$} $line -> points
    list [lrange $points 0 5] [lrange $points end-1 end] [llength $points]
} -result [list [list 0 0 t0-tx_rise-r_d/2 0 "t0-tx_rise-r_d/2+r_d*1/$char::edge_steps" \
               [char::num [expr {0.4 / $char::edge_steps}]]] {t0-tx_rise-r_d/2+r_d 0.4} \
               [expr {2 * ($char::edge_steps + 2)}]]

test sources-1.2 {an event to the level a pin already has} -body {
    set roles [char::flop_roles kisma__dfrlc_1]
    set instance [char::flop_instance bad [list {CLK 0 D 0 RESET_B 1}] {{D 0 0 0}} 0 1 {0 0}]
    char::flop_sources $roles $instance 0.4
} -returnCodes error -match glob -result {*moves D to 0, where it already is}

# ------------------------------------------------------------ time steps
proc edges {rise fall clear} {
    dict create edges [dict create rise $rise fall $fall clear $clear]
}
set step_grid {slews {6.27e-08 5.01e-07} loads {1.9 15.2 121.6} fo4_delay 8.125e-07 fo4_load 15.2}

test edge-1.1 {the lightest and the FO4 load take the calibration's edges} -body {
    set calibration [edges {light 1e-06 fo4 4e-06} {light 8e-07 fo4 1.6e-06} {light 9e-07 fo4 1.7e-06}]
    list [format %.4g [char::flop_edge $calibration $step_grid 1.9]] \
        [format %.4g [char::flop_edge $calibration $step_grid 15.2]]
} -result {8e-07 1.6e-06}

test edge-1.2 {past the FO4 load each edge follows its line, and the shortest is taken} -body {
    # rise is the shortest at the lightest load and fall grows slower; 121.6 fF
    # is nine times the span from 1.9 to 15.2 fF past 1.9 fF, so fall reaches
    # 0.8 + 9 * 0.8 = 8 us and rise 0.7 + 9 * 2 = 18.7 us
    set calibration [edges {light 7e-07 fo4 2.7e-06} {light 8e-07 fo4 1.6e-06} {light 9e-07 fo4 9e-06}]
    format %.4g [char::flop_edge $calibration $step_grid 121.6]
} -result 8e-06

test edge-1.3 {the same with the edges in the other order} -body {
    set calibration [edges {light 8e-07 fo4 1.6e-06} {light 7e-07 fo4 2.7e-06} {light 9e-07 fo4 9e-06}]
    format %.4g [char::flop_edge $calibration $step_grid 121.6]
} -result 8e-06

test edge-1.4 {an edge that shortens with the load takes its FO4 value at every load} -body {
    set calibration [edges {light 9e-07 fo4 6e-07} {light 8e-07 fo4 1.6e-06} {light 9e-07 fo4 1.7e-06}]
    format %.4g [char::flop_edge $calibration $step_grid 1.9]
} -result 6e-07

test edge-1.5 {an FO4 load that is not above the lightest} -body {
    char::flop_edge [edges {light 1 fo4 1} {light 1 fo4 1} {light 1 fo4 1}] \
        {slews {1e-07} loads {15.2} fo4_delay 8e-07 fo4_load 15.2} 15.2
} -returnCodes error -match glob -result {*is not above the lightest load*}

# One real CLK to Q point of the extracted flop at tt, whose calibration
# claims edges ten times longer than they are: the point's first step is
# too long for the edge it measures, so it runs again
proc step_session {folder edge_factor} {
    set calibration [read_dict [case calibrate.tcl]]
    dict for {what pair} [dict get $calibration edges] {
        dict for {key value} $pair {
            dict set calibration edges $what $key [expr {$value * $edge_factor}]
        }
    }
    in_root {
        set config [char::load_config signoff/kisma.toml]
        set corner [char::corner $config tt_025C_0v40]
        set netlist [file join build extracted kisma__dfrlc_1.spice]
        set grid {slews {6.27e-08} loads {1.9} fo4_delay 8.125e-07 fo4_load 15.2}
        char::flop_session $config $corner $netlist kisma__dfrlc_1 \
            [char::flop_roles kisma__dfrlc_1] $grid $calibration clkq $folder
    }
}

proc read_dict {path} {
    char::read_dict $path "case"
}

test flopstep-1.1 {a point whose edge is shorter than the calibration gave runs again and fits} -setup {
    set folder [makeDirectory flop_refine]
} -body {
    set figures [step_session $folder 10]
    set edge [dict get $figures tables f transition 6.27e-08 1.9]
    set lines [split [read [set f [open [file join $folder run2 deck.sp]]]] \n]
    close $f
    set step [lindex [lsearch -inline $lines "tran *"] 1]
    list [file exists [file join $folder run3]] [char::step_fits $step $edge $char::flop_edge_steps]
} -cleanup {
    removeDirectory flop_refine
} -result {0 1}

test flopstep-1.2 {a point whose step never fits its edge stops the session} -setup {
    set folder [makeDirectory flop_never]
    set scale $char::step_scale
    set char::step_scale 2.0
} -body {
    step_session $folder 1
} -cleanup {
    set char::step_scale $scale
    removeDirectory flop_never
} -returnCodes error -match glob -result "*clkq, slew 6.27e-08 s, load 1.9 fF, after $char::step_runs runs: the time step*"

# ------------------------------------------------------------ leakage states
test states-1.1 {twelve states, the output 0 under the clear} -body {
    set states [char::flop_states [char::flop_roles kisma__dfrlc_1]]
    list [llength $states] [llength [lsearch -all -inline $states {CLK * D * RESET_B 0 Q 1}]]
} -result {12 0}

test states-1.2 {storage nodes with the clock high follow the output} -body {
    char::flop_node_levels kisma__dfrlc_1 {CLK 1 D 0 RESET_B 1 Q 1}
} -result {clkn 0 clkp 1 m1 1 m2 0 mf 1 s1 0 s2 1 sf 0}

test states-1.3 {storage nodes with the clock low follow the data} -body {
    char::flop_node_levels kisma__dfrlc_1 {CLK 0 D 1 RESET_B 1 Q 0}
} -result {clkn 1 clkp 0 m1 1 m2 0 mf 1 s1 1 s2 0 sf 1}

# ------------------------------------------------------------ output
test output-1.1 {echoed values; failed measurements inside a search pass} -body {
    char::flop_output [read_case search.out]
} -result {c0_0_rise_lo 1.2e-06 c0_0_rise_hi 1.25e-06}

test output-1.2 {an ngspice error that is no measurement} -body {
    char::flop_output [read_case timestep.out]
} -returnCodes error -match glob -result {*ngspice reported 'Error: *Timestep too small*}

test output-1.3 {a value that is no number} -body {
    char::flop_output "KISMA a_lo 1.2e-0x\nKISMA END\n"
} -returnCodes error -match glob -result {*printed '1.2e-0x' for a_lo*}

test output-1.4 {a name printed twice} -body {
    char::flop_output "KISMA a_lo 1\nKISMA a_lo 1\nKISMA END\n"
} -returnCodes error -match glob -result {*printed a_lo twice}

test output-1.5 {output cut short} -body {
    char::flop_output "KISMA a_lo 1\n"
} -returnCodes error -match glob -result {*cut short}

test output-1.6 {an empty echo where a vector was lost} -body {
    char::flop_output "KISMA a_lo \nKISMA END\n"
} -returnCodes error -match glob -result {*printed '' for a_lo*}

# ------------------------------------------------------------ bisection result
proc search {lo hi high_ok low_ok steps} {
    dict create t_x_lo $lo t_x_hi $hi t_x_ph $high_ok t_x_pl $low_ok t_n $steps
}

test result-1.1 {a bracket within the resolution gives its passing end} -body {
    char::flop_bisection_result [search 1.0e-6 1.009e-6 1 0 7] t x 1e-8 7 0 case
} -result {1.009e-6 search}

test result-1.2 {just past the resolution} -body {
    char::flop_bisection_result [search 1.0e-6 1.0101e-6 1 0 7] t x 1e-8 7 0 case
} -returnCodes error -match glob -result {char: case: the search did not find the boundary within 1e-08 s in 7 steps*}

test result-1.3 {the far end already fails} -body {
    char::flop_bisection_result [search 1.0e-6 1.009e-6 0 0 7] t x 1e-8 7 0 case
} -returnCodes error -match glob -result {*found no boundary: the probe at the far end*}

test result-1.4 {the near end still passes} -body {
    char::flop_bisection_result [search 1.0e-6 1.009e-6 1 1 7] t x 1e-8 7 0 case
} -returnCodes error -match glob -result {*found no boundary: the probe at the near end*}

test result-1.5 {a pulse whose narrowest shape works takes that width} -body {
    char::flop_bisection_result [search 1.0e-6 3.0e-6 1 1 7] t x 1e-8 7 1 case
} -result {1.0e-6 floor}

test result-1.6 {fewer steps than were set} -body {
    char::flop_bisection_result [search 1.0e-6 1.009e-6 1 0 6] t x 1e-8 7 0 case
} -returnCodes error -match glob -result {*ran 6 steps where 7 were set}

test result-1.7 {a value that was never printed} -body {
    char::flop_bisection_result [dict remove [search 1.0e-6 1.009e-6 1 0 7] t_x_hi] t x 1e-8 7 0 case
} -returnCodes error -match glob -result {*printed no value for t_x_hi*}

test count-1.1 {halvings to reach the resolution} -body {
    list [char::flop_count 2e-6 2e-9] [char::flop_count 1e-6 1e-6] [char::flop_count 1.0e-6 1.1e-6]
} -result {10 1 1}

test count-1.2 {a resolution of zero} -body {
    char::flop_count 2e-6 0
} -returnCodes error -match glob -result {*positive bracket and resolution}

# ------------------------------------------------------------ bisection in ngspice
# An RC step of 1 us time constant whose 1 ns ramp starts at tx: the
# output, read at 5 us, is still below half its swing when the ramp's
# middle comes after 5 us - 1 us * ln 2, so tx > 4.306353 us. That is the
# least passing tx, and the search must end no more than its 2 ns
# resolution above it.
proc rc_probe {names reference} {
    set lines {}
    foreach name $names {
        lappend lines "alterparam tx_$name = \$&x_$name"
    }
    lappend lines "reset" "tran 2n 5.1u 0 2n"
    foreach name $names {
        lappend lines "meas tran v_$name find v(out_$name) at=5u" \
            "let ok_$name = v_$name lt 0.5" "let dl_$name = 0"
    }
    lappend lines "destroy all"
    return $lines
}

proc rc_search {folder bracket count} {
    set lines [list "* RC step for the search" ".param tx_a=1u" \
                   "v_a in_a 0 pwl(0 0 {tx_a} 0 {tx_a+1n} 1)" "r_a in_a out_a 1k" "c_a out_a 0 1n" \
                   ".control" "let ok_a = 0" "let dl_a = 0" "let ph_a = 0" "let pl_a = 0" "let ref_a = 0"]
    lappend lines {*}[char::flop_bisection_lines s a [dict create a $bracket] $count rc_probe]
    lappend lines "echo KISMA END" ".endc" ".end"
    return [char::flop_output [char::run_ngspice $folder [join $lines \n]\n]]
}

test search-1.1 {the search ends within its resolution of the worked boundary} -setup {
    set folder [makeDirectory rc_search]
} -body {
    set values [rc_search $folder {3e-6 5e-6} [char::flop_count 2e-6 2e-9]]
    lassign [char::flop_bisection_result $values s a 2e-9 10 0 "RC step"] found how
    set boundary [expr {5e-6 - 0.5e-9 - 1e-6 * log(2.0)}]
    list [expr {$found >= $boundary && $found <= $boundary + 2e-9}] $how
} -cleanup {
    removeDirectory rc_search
} -result {1 search}

test search-1.2 {too few steps for the resolution fail and give no number} -setup {
    set folder [makeDirectory rc_short]
} -body {
    set values [rc_search $folder {3e-6 5e-6} 3]
    char::flop_bisection_result $values s a 2e-9 3 0 "RC step"
} -cleanup {
    removeDirectory rc_short
} -returnCodes error -match glob -result {char: RC step: the search did not find the boundary within 2e-09 s in 3 steps*}

test search-1.3 {a bracket with no boundary in it} -setup {
    set folder [makeDirectory rc_outside]
} -body {
    set values [rc_search $folder {1e-6 3e-6} 10]
    char::flop_bisection_result $values s a 2e-9 10 0 "RC step"
} -cleanup {
    removeDirectory rc_outside
} -returnCodes error -match glob -result {*found no boundary: the probe at the far end of the bracket, 3e-06 s, already fails}

# The command line, with an ngspice on the path that prints a given
# output: a session that fails must write no figures.
proc fake_session {output} {
    set build [makeDirectory flop_build]
    set bin [makeDirectory fake_bin]
    file mkdir [file join $build extracted] [file join $build char tt_025C_0v40]
    file copy [case flop.spice] [file join $build extracted kisma__dfrlc_1.spice]
    file copy [case fo4.tcl] [file join $build char tt_025C_0v40 fo4.tcl]
    file copy [case calibrate.tcl] [file join $build char tt_025C_0v40 kisma__dfrlc_1.calibrate.tcl]
    set fake [file join $bin ngspice]
    set f [open $fake w]
    puts $f "#!/bin/sh\ncat [case $output]"
    close $f
    file attributes $fake -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set status [in_root {
        catch {exec tclsh char/char.tcl --build $build flop tt_025C_0v40 kisma__dfrlc_1 recovery 2>@1} message
    }]
    set ::env(PATH) $path
    set written [file exists [file join $build char tt_025C_0v40 kisma__dfrlc_1.recovery.tcl]]
    removeDirectory flop_build
    removeDirectory fake_bin
    return [list $status $message $written]
}

test search-2.2 {a search whose prep steps did not settle} -body {
    lassign [fake_session unsettled.out] status message written
    list $status [string match {*not at its start level before the events in 2 probes*} $message] $written
} -result {1 1 0}

# An ngspice that prints a search whose bracket never closed
test search-2.1 {a session whose search does not converge writes no file} -body {
    lassign [fake_session unconverged.out] status message written
    list $status [string match {*did not find the boundary within*} $message] $written
} -result {1 1 0}

# ------------------------------------------------------------ Liberty
proc fill {slews loads value} {
    set table {}
    foreach slew $slews {
        foreach load $loads {
            dict set table $slew $load $value
        }
    }
    return $table
}

# A whole flop on a seven-point grid, each table one value
proc flop_figures {rise fall} {
    set slews {1e-9 2e-9 4e-9 8e-9 1.6e-8 3.2e-8 6.4e-8}
    set loads {1 2 4 8 16 32 64}
    set grid [dict create slews $slews loads $loads fo4_delay 1e-8 fo4_load 8]
    set small {}
    set constraint_slews {1e-9 8e-9 6.4e-8}
    foreach related $constraint_slews {
        foreach constrained $constraint_slews {
            dict set small $related $constrained 3e-9
        }
    }
    set vector {}
    foreach slew $slews {
        dict set vector $slew 1e-15
    }
    set pulse {}
    foreach slew $constraint_slews {
        dict set pulse $slew 5e-9
    }
    set transition [fill $slews $loads 2e-9]
    dict create cell kisma__dfrlc_1 ports {CLK D RESET_B VGND VNB VPB VPWR Q} \
        roles [char::flop_roles kisma__dfrlc_1] grid $grid sequential 1 \
        constraint_slews $constraint_slews resolution 1e-10 count 9 settle 1e-8 \
        leakage {!CLK&!D&RESET_B&!Q 2e-12 CLK&D&RESET_B&Q 4e-12} \
        caps {CLK {1.2 1.1} D {3.8 3.5} RESET_B {3.1 3.4}} \
        clkq [dict create rise [dict create delay [fill $slews $loads $rise] transition $transition \
                                     energy [fill $slews $loads 1.6e-15]] \
                          fall [dict create delay [fill $slews $loads $fall] transition $transition \
                                     energy [fill $slews $loads 1.4e-15]]] \
        clock_energy [dict create rise $vector fall $vector] \
        resetq [dict create fall [dict create delay [fill $slews $loads 7e-9] transition $transition]] \
        constraints [dict create setup [dict create rise $small fall $small] \
                         hold [dict create rise $small fall $small] \
                         recovery [dict create rise $small] removal [dict create rise $small]] \
        pulse [dict create CLK [dict create rise $pulse fall $pulse] RESET_B [dict create fall $pulse]]
}

proc flop_library {figures} {
    set text [char::lib_header {name tt_025C_0v40 vdd 0.4 temp 25} [dict get $figures grid]]
    append text \n[char::lib_cell $figures 32.53] "\}\n"
    return $text
}

proc flop_tables {figures} {
    set folder [makeDirectory flop_lib]
    set path [file join $folder flop.lib]
    set f [open $path w]
    puts -nonewline $f [flop_library $figures]
    close $f
    set library [char::read_liberty $path]
    removeDirectory flop_lib
    return $library
}

proc clock_to_q {library} {
    foreach arc [dict get [char::liberty_pin $library kisma__dfrlc_1 Q] timing] {
        if {[dict get $arc timing_type] eq "rising_edge"} {
            return [list [char::verilog_middle [dict get $arc tables cell_rise] rise] \
                         [char::verilog_middle [dict get $arc tables cell_fall] fall]]
        }
    }
}

test flopliberty-1.1 {CLK to Q rise above fall lands under its own heading} -body {
    clock_to_q [flop_tables [flop_figures 5e-9 3e-9]]
} -result {5 3}

test flopliberty-1.2 {CLK to Q fall above rise lands under its own heading} -body {
    clock_to_q [flop_tables [flop_figures 3e-9 5e-9]]
} -result {3 5}

test flopliberty-1.3 {the ff group, the clock pin and the clear arc} -body {
    set library [flop_tables [flop_figures 5e-9 3e-9]]
    set cell [char::liberty_cell $library kisma__dfrlc_1]
    set types {}
    foreach pin {CLK D RESET_B Q} {
        foreach arc [dict get $cell pins $pin timing] {
            lappend types $pin [dict get $arc related_pin] [dict get $arc timing_type]
        }
    }
    list [dict get $cell ff] [dict get $cell pins CLK clock] $types
} -result {{names {IQ IQN} attributes {clocked_on CLK next_state D clear !RESET_B}} true {CLK CLK min_pulse_width D CLK setup_rising D CLK hold_rising RESET_B CLK recovery_rising RESET_B CLK removal_rising RESET_B RESET_B min_pulse_width Q CLK rising_edge Q RESET_B clear}}

test flopliberty-1.4 {pulse widths are tables along the pin's own slew} -body {
    set library [flop_tables [flop_figures 5e-9 3e-9]]
    set arc [lindex [dict get [char::liberty_pin $library kisma__dfrlc_1 RESET_B] timing] end]
    list [dict keys [dict get $arc tables]] [dict get $arc tables fall_constraint dimensions] \
        [dict get $arc tables fall_constraint values]
} -result {fall_constraint 1 {5 5 5}}

test flopliberty-1.5 {a missing pulse width entry} -body {
    char::lib_vector rise_constraint pulse_template {1e-9 5e-9} {1e-9 2e-9} 1e9
} -returnCodes error -match glob -result {*no rise_constraint value at slew 2e-9 s}

# ------------------------------------------------------------ Verilog timing
proc flop_model {figures} {
    set folder [makeDirectory flop_model]
    set path [file join $folder flop.lib]
    set f [open $path w]
    puts -nonewline $f [flop_library $figures]
    close $f
    set text [char::verilog_generate $path kisma__dfrlc_1 [case flop.spice]]
    removeDirectory flop_model
    return $text
}

test flopverilog-1.1 {delays and checks from the Liberty, rise above fall} -body {
    regexp -all -inline -line {^        [($].*;$} [flop_model [flop_figures 5e-9 3e-9]]
} -result {{        (posedge CLK => (Q +: D)) = (5.000, 3.000);} {        (negedge RESET_B => (Q +: RESET_B)) = (7.000, 7.000);} {        $setuphold(posedge CLK, D, 3.000, 3.000);} {        $recrem(posedge RESET_B, posedge CLK, 3.000, 3.000);} {        $width(posedge CLK, 5.000);} {        $width(negedge CLK, 5.000);} {        $width(negedge RESET_B, 5.000);}}

test flopverilog-1.2 {fall above rise keeps its place} -body {
    lindex [regexp -all -inline -line {^        \(posedge.*;$} [flop_model [flop_figures 3e-9 5e-9]]] 0
} -result {        (posedge CLK => (Q +: D)) = (3.000, 5.000);}

test flopverilog-1.3 {the model says where its timing comes from} -body {
    regexp -line {^    // Delays are the typical Liberty's values at the FO4 point} [flop_model [flop_figures 5e-9 3e-9]]
} -result 1

test flopverilog-1.4 {an ff group that differs from char/cells.tcl} -body {
    set figures [flop_figures 5e-9 3e-9]
    set text [string map {{next_state : "D";} {next_state : "!D";}} [flop_library $figures]]
    set folder [makeDirectory flop_model]
    set path [file join $folder flop.lib]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    catch {char::verilog_generate $path kisma__dfrlc_1 [case flop.spice]} message
    removeDirectory flop_model
    set message
} -match glob -result {*next_state is "!D" in * and "D" in char/cells.tcl}

cleanupTests
