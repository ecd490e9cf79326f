# ======================================================================
# char.test                 characteriser inputs, limits and failures
# ======================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root char char.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc read_case {name} {
    set f [open [case $name]]
    set text [read $f]
    close $f
    return $text
}

# The configurations name their include from the project's root
proc in_root {script} {
    set here [pwd]
    cd $::root
    set status [catch {uplevel 1 $script} result options]
    cd $here
    return -options $options $result
}

# ------------------------------------------------------------ configuration
test config-1.1 {corners come from the include, options from the file} -body {
    in_root {
        set config [char::load_config [case good.toml]]
        set corner [char::corner $config ss_n40C_0v40]
        list [dict get $config options] [dict get $config kit] \
            [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
    }
} -result {{gmin=1e-16 abstol=1e-16 method=gear} sky130 ss -40 0.40}

test config-1.2 {the project's own configuration reads} -body {
    in_root {
        set config [char::load_config signoff/kisma.toml]
        lsort [dict keys [dict get $config corners]]
    }
} -result {ff_125C_0v40 fs_025C_0v40 sf_025C_0v40 ss_n40C_0v40 tt_025C_0v40}

test config-1.3 {unknown corner name} -body {
    in_root {
        char::corner [char::load_config [case good.toml]] nokit_025C_0v40
    }
} -returnCodes error -match glob -result {char: unknown corner 'nokit_025C_0v40'*}

test config-1.4 {a kit that is not installed} -body {
    in_root {
        char::model_library [char::load_config [case nokit.toml]]
    }
} -returnCodes error -match glob -result {char: kit 'nokit' has no models*}

test config-1.5 {no simulator options} -body {
    in_root {
        char::load_config [case no_options.toml]
    }
} -returnCodes error -match glob -result {*has no \[spice\] options*}

test config-1.6 {garbled corner value} -body {
    in_root {
        char::load_config [case garbled_corner.toml]
    }
} -returnCodes error -match glob -result {*line 12: cannot read 'process = tt'}

test config-1.7 {process the models lack} -body {
    in_root {
        char::corner [char::load_config [case bad_process.toml]] xx_025C_0v40
    }
} -returnCodes error -match glob -result {*names process 'xx'*}

test config-1.8 {missing configuration} -body {
    char::load_config [case none.toml]
} -returnCodes error -match glob -result {char: cannot read *none.toml}

test config-2.1 {abstol from the options} -body {
    char::abstol {options {gmin=1e-16 abstol=1e-16}}
} -result 1e-16

test config-2.2 {ngspice's default abstol} -body {
    char::abstol {options {gmin=1e-16}}
} -result 1e-12

test config-2.3 {garbled abstol} -body {
    char::abstol {options {abstol=1e-1x}}
} -returnCodes error -match glob -result {*abstol '1e-1x'*}

# ------------------------------------------------------------ netlist
test netlist-1.1 {missing netlist} -body {
    char::read_netlist [case no_such.spice] kisma__inv_1
} -returnCodes error -match glob -result {char: cannot read the netlist *no_such.spice}

test netlist-1.2 {netlist cut short} -body {
    char::read_netlist [case cut_inv.spice] kisma__inv_1
} -returnCodes error -match glob -result {*has no .ends*}

test netlist-1.3 {subcircuit not in the file} -body {
    char::read_netlist [case heavy_inv.spice] kisma__nand3_1
} -returnCodes error -match glob -result {*holds no subcircuit kisma__nand3_1}

test netlist-1.4 {continued port line and device count} -body {
    char::read_netlist [case continued_inv.spice] kisma__inv_1
} -result {ports {A VGND VNB VPB VPWR Y} devices 2}

# ------------------------------------------------------------ ngspice output
test output-1.1 {values and the end marker} -body {
    set results [char::parse_output [read_case good.out]]
    list [char::value $results a0_0_0_d1 x] [char::value $results lk0 x] \
        [dict get $results failed]
} -result {1.174033e-07 7.218341e-13 {}}

test output-1.2 {garbled number} -body {
    char::parse_output [read_case garbled.out]
} -returnCodes error -match glob -result {*printed '-3.86028e-1B' for a0_0_0_e1, which is not a number}

test output-1.3 {output cut short} -body {
    char::parse_output [read_case truncated.out]
} -returnCodes error -match glob -result {*the run was cut short}

test output-1.4 {failed measurement names its meaning} -body {
    set results [char::parse_output [read_case failed_meas.out]]
    char::value $results a0_0_0_d1 "Y never crosses VDD/2"
} -returnCodes error -result {char: Y never crosses VDD/2 (a0_0_0_d1)}

test output-1.5 {simulator error} -body {
    char::parse_output [read_case simulator_error.out]
} -returnCodes error -match glob -result {*ngspice reported 'Error: unknown subckt*}

test output-1.6 {value that was never printed} -body {
    char::value [char::parse_output [read_case good.out]] a0_0_0_s1 x
} -returnCodes error -match glob -result {*printed no value for a0_0_0_s1*}

test output-1.7 {one name with two values} -body {
    char::parse_output [read_case twice.out]
} -returnCodes error -match glob -result {*printed lk0 twice*}

test output-1.8 {empty output} -body {
    char::parse_output ""
} -returnCodes error -match glob -result {*cut short}

# ------------------------------------------------------------ settle limit
test settle-1.1 {just inside 1 % of VDD} -body {
    char::check_settled 0.00396 0 0.40 Y
} -result {}

test settle-1.2 {just past 1 % of VDD} -body {
    char::check_settled 0.00404 0 0.40 Y
} -returnCodes error -match glob -result {*Y ends at 0.00404 V, not within 1% of its 0 V rail*}

test settle-1.3 {just past 1 % below the upper rail} -body {
    char::check_settled 0.39596 0.40 0.40 Y
} -returnCodes error -match glob -result {*did not settle}

test settle-1.4 {just inside 1 % below the upper rail} -body {
    char::check_settled 0.39604 0.40 0.40 Y
} -result {}

# ------------------------------------------------------------ grid and window
set fo4 {delay_rise 6e-07 delay_fall 8e-07 transition_rise 6e-07 transition_fall 4e-07
         cap_rise 3.9 cap_fall 3.7 window 4e-05}

test grid-1.1 {the middle point is the FO4 transition and load} -body {
    set grid [char::grid $fo4]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    list [llength $slews] [lindex $slews 3] [lindex $loads 3] [format %g [dict get $grid fo4_delay]]
} -result {7 5e-07 15.2 8e-07}

test grid-1.2 {the slower FO4 edge sets the delay, in both orders} -body {
    set swapped [dict merge $fo4 {delay_rise 8e-07 delay_fall 6e-07}]
    list [format %g [dict get [char::grid $fo4] fo4_delay]] [format %g [dict get [char::grid $swapped] fo4_delay]]
} -result {8e-07 8e-07}

test grid-1.3 {a slower corner scales the grid} -body {
    set slow [dict merge $fo4 {transition_rise 1.2e-04 transition_fall 0.8e-04}]
    lindex [dict get [char::grid $slow] slews] 3
} -result 0.0001

test window-1.1 {edges follow in order and the stop is past both} -body {
    set grid [char::grid $fo4]
    lassign [char::window $grid 5e-07 15.2] t0 tr t1 stop step
    list [expr {$t0 > 0}] [expr {$t0 + $tr < $t1}] [expr {$t1 + $tr < $stop}] \
        [expr {$step < ($t1 - $t0) / 100}]
} -result {1 1 1 1}

test window-1.2 {a load past the FO4 load widens the window} -body {
    set grid [char::grid $fo4]
    set fo4_width [expr {[lindex [char::window $grid 5e-07 15.2] 2] - [lindex [char::window $grid 5e-07 15.2] 0]}]
    set wide_width [expr {[lindex [char::window $grid 5e-07 60.8] 2] - [lindex [char::window $grid 5e-07 60.8] 0]}]
    expr {$wide_width > 3.5 * $fo4_width}
} -result 1

# ------------------------------------------------------------ functions
test function-1.1 {inverter arc} -body {
    char::arc "!A" A {A}
} -result {negative_unate {{}}}

test function-1.2 {NAND3 side states hold the other inputs high} -body {
    char::arc "!(A&B&C)" B {A B C}
} -result {negative_unate {{A 1 C 1}}}

test function-1.3 {NOR2 side state holds the other input low} -body {
    char::arc "!(A|B)" A {A B}
} -result {negative_unate {{B 0}}}

test function-1.4 {non-unate arc} -body {
    char::arc "(A&!B)|(!A&B)" A {A B}
} -returnCodes error -match glob -result {*not unate in A*}

test function-1.5 {unreadable function} -body {
    char::function_expr "A+B"
} -returnCodes error -match glob -result {*cannot read the function 'A+B'}

test function-1.6 {constant output has no arc} -body {
    char::arc "1" A {}
} -result {}

test function-1.8 {a side state and its input in port order} -body {
    char::state_key {A B C} {A 1 C 0 B 1}
} -result {A 1 B 1 C 0}

test function-1.9 {a state missing an input} -body {
    char::state_key {A B} {A 1}
} -returnCodes error -match glob -result {*sets no level on B}

test function-1.7 {when string of a state} -body {
    char::when {A 0 B 1}
} -result {!A&B}

# ------------------------------------------------------------ worst side state
proc side_arc {side delay energy} {
    set table [dict create 5e-07 [dict create 15.2 $delay]]
    set power [dict create 5e-07 [dict create 15.2 $energy]]
    set cap [dict create 5e-07 [dict create 15.2 3.8]]
    dict create input A output Y sense negative_unate side $side \
        tables [dict create rise [dict create delay $table transition $table energy $power cap $cap] \
                            fall [dict create delay $table transition $table energy $power cap $cap]]
}

test worst-1.1 {the slower side state wins, larger value second} -body {
    set arcs [list [side_arc {B 1} 1e-07 2e-15] [side_arc {B 0} 3e-07 1e-15]]
    lassign [char::merge_sides $arcs A Y] sense tables
    list [dict get $tables rise delay 5e-07 15.2] [dict get $tables rise energy 5e-07 15.2]
} -result {3e-07 2e-15}

test worst-1.2 {the slower side state wins, larger value first} -body {
    set arcs [list [side_arc {B 0} 3e-07 1e-15] [side_arc {B 1} 1e-07 2e-15]]
    lassign [char::merge_sides $arcs A Y] sense tables
    list [dict get $tables rise delay 5e-07 15.2] [dict get $tables rise energy 5e-07 15.2]
} -result {3e-07 2e-15}

test worst-1.3 {another pin's arcs are not merged} -body {
    char::merge_sides [list [side_arc {B 0} 3e-07 1e-15]] B Y
} -result {}

# ------------------------------------------------------------ Liberty units
proc one_point_figures {rise_cap fall_cap} {
    set grid {slews {5e-07} loads {15.2} fo4_delay 8e-07 fo4_load 15.2}
    set arc [side_arc {} 2.5e-07 1.5e-15]
    dict set arc tables rise cap 5e-07 15.2 $rise_cap
    dict set arc tables fall cap 5e-07 15.2 $fall_cap
    dict create cell kisma__inv_1 ports {A VGND VNB VPB VPWR Y} outputs {Y "!A"} \
        leakage {{A 0} 3e-13 {A 1} 2.4e-12} floored {} arcs [list $arc] grid $grid
}

test liberty-1.1 {seconds to ns, joules to fJ, watts to pW} -body {
    set text [char::lib_cell [one_point_figures 3.8 3.6] 7.5072]
    list [regexp {cell_rise \("delay_template"\) \{\s*index_1 \("500"\);\s*index_2 \("15.2"\);\s*values \("250"\)} $text] \
        [regexp {rise_power \("energy_template"\) \{[^\}]*values \("1.5"\)} $text] \
        [regexp {value : 0.3;\s*when : "!A";} $text] \
        [regexp {cell_leakage_power : 1.35;} $text] \
        [regexp {area : 7.5072;} $text]
} -result {1 1 1 1 1}

test liberty-1.2 {pin capacitance, rise above fall} -body {
    set text [char::lib_cell [one_point_figures 3.8 3.6] 7.5072]
    regexp {capacitance : ([0-9.]+);\s*rise_capacitance : ([0-9.]+);\s*fall_capacitance : ([0-9.]+);} \
        $text -> mean rise fall
    list $mean $rise $fall
} -result {3.7 3.8 3.6}

test liberty-1.3 {pin capacitance, fall above rise} -body {
    set text [char::lib_cell [one_point_figures 3.6 3.8] 7.5072]
    regexp {rise_capacitance : ([0-9.]+);\s*fall_capacitance : ([0-9.]+);} $text -> rise fall
    list $rise $fall
} -result {3.6 3.8}

test liberty-1.4 {leakage noise below zero is marked} -body {
    set figures [dict create cell kisma__tie_1 ports {VGND VNB VPB VPWR HI LO} \
                     outputs {HI "1" LO "0"} leakage {{} 0.0} floored {{}} arcs {} \
                     grid {slews {5e-07} loads {15.2} fo4_delay 8e-07 fo4_load 15.2}]
    set text [char::lib_cell $figures 7.5072]
    list [regexp {written as 0 \*/\s*cell_leakage_power : 0;} $text] \
        [regexp {function : "1";} $text] [regexp {timing} $text]
} -result {1 1 0}

test liberty-1.5 {missing table point} -body {
    char::lib_table cell_rise delay_template {} {5e-07} {15.2} 1e9
} -returnCodes error -match glob -result {*no cell_rise value at slew 5e-07 s, load 15.2 fF}

test liberty-2.1 {area from the macro, not the site} -body {
    char::lef_area [case lef_two_sizes.lef] kisma__inv_1
} -result 7.5072

test liberty-2.2 {macro without a size} -body {
    char::lef_area [case lef_two_sizes.lef] kisma__tie_1
} -returnCodes error -match glob -result {*has no SIZE for kisma__tie_1}

# ------------------------------------------------------------ load limit
proc transition_table {values} {
    set table {}
    foreach slew {1e-07 4e-07} row $values {
        foreach load {2 4 8} value $row {
            dict set table $slew $load $value
        }
    }
    return $table
}

test maxload-1.1 {every load within the slew index} -body {
    char::max_load [transition_table {{1e-07 2e-07 3e-07} {1e-07 2e-07 4e-07}}] {1e-07 4e-07} {2 4 8}
} -result 8

test maxload-1.2 {just past the slew index at the last load} -body {
    char::max_load [transition_table {{1e-07 2e-07 3e-07} {1e-07 2e-07 4.01e-07}}] {1e-07 4e-07} {2 4 8}
} -result 7.98

test maxload-1.3 {the worse slew decides, worse row first} -body {
    char::max_load [transition_table {{1e-07 3e-07 5e-07} {1e-07 2e-07 3e-07}}] {1e-07 4e-07} {2 4 8}
} -result 6

test maxload-1.4 {the worse slew decides, worse row second} -body {
    char::max_load [transition_table {{1e-07 2e-07 3e-07} {1e-07 3e-07 5e-07}}] {1e-07 4e-07} {2 4 8}
} -result 6

test maxload-1.5 {past the slew index at the smallest load} -body {
    char::max_load [transition_table {{5e-07 6e-07 7e-07} {5e-07 6e-07 7e-07}}] {1e-07 4e-07} {2 4 8}
} -returnCodes error -match glob -result {*at the smallest load*}

# ------------------------------------------------------------ command line
test command-1.1 {unknown corner exits 1 with the message} -body {
    set status [catch {
        exec tclsh [file join $root char char.tcl] --config [file join $root signoff kisma.toml] \
            calibrate nokit_025C_0v40 2>@1
    } message]
    list $status [string match "*unknown corner 'nokit_025C_0v40'*" $message]
} -result {1 1}

test command-1.2 {cell without a netlist exits 1} -setup {
    set build [makeDirectory build_empty]
} -body {
    set status [catch {
        exec tclsh [file join $root char char.tcl] --config [file join $root signoff kisma.toml] \
            --build $build cell tt_025C_0v40 kisma__inv_1 2>@1
    } message]
    list $status [string match "*cannot read the netlist*" $message]
} -cleanup {
    removeDirectory build_empty
} -result {1 1}

# ------------------------------------------------------------ time steps
test ramp-1.1 {a ramp of numbers: edge_steps segments, equal steps} -body {
    set points [char::ramp_points t0 tr 0 0.4]
    list [llength $points] [lrange $points 0 3] [lrange $points end-1 end]
} -result [list [expr {2 * ($char::edge_steps + 1)}] [list {{t0}} 0 "{t0+tr*1/$char::edge_steps}" \
               [char::num [expr {0.4 / $char::edge_steps}]]] {{{t0+tr}} 0.4}]

test ramp-1.2 {a ramp between parameters keeps them as expressions} -body {
    lrange [char::ramp_points t1 tr p_a_1 p_a_0] 2 3
} -result [list "{t1+tr*1/$char::edge_steps}" "{p_a_1+(p_a_0-p_a_1)*1/$char::edge_steps}"]

test step-1.1 {no edge: the limit as it is} -body {
    expr {[char::edge_step 1e-06 ""] == 1e-06}
} -result 1

test step-1.2 {an edge shorter than the limit allows sets the step} -body {
    expr {[char::edge_step 1e-06 2e-06] == 2e-06 / ($char::edge_steps * $char::step_margin)}
} -result 1

test step-1.3 {an edge that is no length} -body {
    char::edge_step 1e-06 0
} -returnCodes error -result {char: an output edge of '0' s gives no time step}

test step-1.4 {a garbled edge} -body {
    char::edge_step 1e-06 2e-O6
} -returnCodes error -result {char: an output edge of '2e-O6' s gives no time step}

test step-1.5 {a step of the bound fits; one just past it does not} -body {
    set bound [expr {1e-06 / $char::edge_steps}]
    list [char::step_fits $bound 1e-06] [char::step_fits [expr {$bound * 1.00001}] 1e-06]
} -result {1 0}

test step-1.6 {a step past the bound stops the run with what it measured} -body {
    char::check_step 1e-07 1e-06 "case"
} -returnCodes error -match glob -result {char: case: the time step of 1e-07 s is longer than the 1e-06 s edge*}

test step-1.7 {a rerun point's values and failures replace its own alone} -body {
    set old {values {a0_0_0_d1 1 a0_0_0_s1 2 a0_0_1_d1 3} failed {a0_0_0_e1 a0_0_1_e1}}
    set new {values {a0_0_0_d1 4} failed {a0_0_0_v1}}
    set merged [char::merge_results $old $new {a0_0_0}]
    list [dict get $merged values] [lsort [dict get $merged failed]]
} -result {{a0_0_1_d1 3 a0_0_0_d1 4} {a0_0_0_v1 a0_0_1_e1}}

# A NAND2 at a light load: the window's step is far longer than the
# output edge over edge_steps, so the point runs a second time
test step-2.1 {a short output edge runs its point again at a step that fits} -setup {
    set folder [makeDirectory refine_run]
} -body {
    in_root {
        set config [char::load_config signoff/kisma.toml]
        set corner [char::corner $config tt_025C_0v40]
        set grid {slews {6.27e-08} loads {1.9} fo4_delay 8e-07 fo4_load 15.2}
        set figures [char::characterise $config $corner [case nand2.spice] test_nand2 \
                         {Y "!(A&B)"} $grid $folder]
    }
    set lines [split [read [set f [open [file join $folder run2 deck.sp]]]] \n]
    close $f
    set step [lindex [lsearch -inline $lines "tran *"] 1]
    set edge [dict get [lindex [dict get $figures arcs] 0] tables fall transition 6.27e-08 1.9]
    list [file exists [file join $folder run3]] [char::step_fits $step $edge]
} -cleanup {
    removeDirectory refine_run
} -result {0 1}

# With every step doubled, no rerun can fit the edge, and the run stops
test step-2.2 {a point whose step never fits its edge stops the characteriser} -setup {
    set folder [makeDirectory refine_never]
    set scale $char::step_scale
    set char::step_scale 2.0
} -body {
    in_root {
        set config [char::load_config signoff/kisma.toml]
        set corner [char::corner $config tt_025C_0v40]
        set grid {slews {6.27e-08} loads {1.9} fo4_delay 8e-07 fo4_load 15.2}
        char::characterise $config $corner [case nand2.spice] test_nand2 {Y "!(A&B)"} \
            $grid $folder
    }
} -cleanup {
    set char::step_scale $scale
    removeDirectory refine_never
} -returnCodes error -match glob -result "*load 1.9 fF, after $char::step_runs runs: the time step*"

# ------------------------------------------------------------ simulation
# One real session on a one-point grid: the output is held back by 1 nF
# and must be reported as never crossing, not as a zero or a guess.
test simulate-1.1 {output that never crosses its threshold} -setup {
    set folder [makeDirectory heavy_run]
} -body {
    in_root {
        set config [char::load_config signoff/kisma.toml]
        set corner [char::corner $config tt_025C_0v40]
        set grid {slews {5e-07} loads {15.2} fo4_delay 8e-07 fo4_load 15.2}
        char::characterise $config $corner [case heavy_inv.spice] kisma__inv_1 \
            {Y "!A"} $grid $folder
    }
} -cleanup {
    removeDirectory heavy_run
} -returnCodes error -match glob -result {*Y never crosses VDD/2 after the input's edge 1*}

# Two inputs on a two-point grid: each arc's side state holds the other
# input high, and the states before and after each edge find their leakage.
test simulate-1.2 {NAND2 arcs, side states and leakage states} -setup {
    set folder [makeDirectory nand2_run]
} -body {
    in_root {
        set config [char::load_config signoff/kisma.toml]
        set corner [char::corner $config tt_025C_0v40]
        set grid {slews {5e-07 4e-06} loads {15.2} fo4_delay 8e-07 fo4_load 15.2}
        set figures [char::characterise $config $corner [case nand2.spice] test_nand2 \
                         {Y "!(A&B)"} $grid $folder]
    }
    set result [list [lsort [dict keys [dict get $figures leakage]]]]
    foreach arc [dict get $figures arcs] {
        set rise [dict get $arc tables rise delay 5e-07 15.2]
        set fall [dict get $arc tables fall delay 5e-07 15.2]
        lappend result [dict get $arc input] [dict get $arc side] [dict get $arc sense] \
            [expr {$rise > 1e-08 && $rise < 1e-05}] [expr {$fall > 1e-08 && $fall < 1e-05}]
    }
    set text [char::lib_cell $figures 10.0]
    lappend result [regexp -all {timing \(\)} $text] [regexp -all {when : } $text]
} -cleanup {
    removeDirectory nand2_run
} -result {{{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} A {B 1} negative_unate 1 1 B {A 1} negative_unate 1 1 2 4}
