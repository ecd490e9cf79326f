# ======================================================================
# step_driver.tcl           one characteriser run at a scaled time step
# ======================================================================
# tests/test_char_step.py runs this twice per kind of measuring transient,
# at step_scale 1 and 0.5, and compares the figures. It reads the FO4
# calibration (and a flop's calibration) that make lib wrote under BUILD,
# narrows the grid to the one entry (I, J), runs in its own folder and
# prints every figure as "name value", then "END".
#
#   tclsh tests/step_driver.tcl BUILD WORK CORNER SCALE KIND CELL I J
#
# KIND is fo4 (CELL, I and J are ignored), cell, calibrate or a flop session.

set here [file dirname [file normalize [info script]]]
source [file join $here .. char char.tcl]

# Share of the settle time that a constraint search resolves here, a
# tenth of the characteriser's own
set bisection_share 1e-3

proc flatten {prefix value} {
    if {[string is double -strict $value]} {
        puts "$prefix $value"
        return
    }
    if {[catch {dict size $value}] || [llength $value] % 2} {
        return
    }
    dict for {key inner} $value {
        set key [string map {" " ""} $key]
        flatten [expr {$prefix eq "" ? $key : "$prefix/$key"}] $inner
    }
}

proc main {arguments} {
    if {[llength $arguments] != 8} {
        error "usage: tclsh tests/step_driver.tcl BUILD WORK CORNER SCALE KIND CELL I J"
    }
    lassign $arguments build work corner_name scale kind cell i j
    if {![string is double -strict $scale] || $scale <= 0} {
        error "step_driver: scale '$scale' is not a positive number"
    }
    set char::step_scale $scale
    set config [char::load_config signoff/kisma.toml]
    set corner [char::corner $config $corner_name]
    if {$kind eq "fo4"} {
        set figures [char::calibrate $config $corner \
                         [file join $build extracted kisma__inv_1.spice] $work]
        dict unset figures window
        flatten "" $figures
        puts END
        return
    }
    set fo4 [char::read_dict [file join $build char $corner_name fo4.tcl] "FO4 calibration"]
    set full [char::grid $fo4]
    set grid [dict merge $full [dict create slews [list [lindex [dict get $full slews] $i]] \
                                    loads [list [lindex [dict get $full loads] $j]]]]
    set netlist [file join $build extracted $cell.spice]
    switch -- $kind {
        cell {
            set figures [char::characterise $config $corner $netlist $cell \
                             [char::outputs $cell] $grid $work]
            flatten leakage [dict get $figures leakage]
            set index 0
            foreach arc [dict get $figures arcs] {
                flatten arc$index [dict get $arc tables]
                incr index
            }
        }
        calibrate {
            # the calibration keeps the whole grid; its lightest load is
            # the grid's first
            set figures [char::flop_calibrate $config $corner $netlist $cell \
                             [char::flop_roles $cell] $full $work]
            foreach key {step spacing} {
                dict unset figures $key
            }
            flatten "" $figures
        }
        default {
            set calibration [char::read_dict \
                [file join $build char $corner_name $cell.calibrate.tcl] "calibration of $cell"]
            set char::constraint_points {0}
            # a bisection fine enough to show a move of a fraction of a
            # per cent of the settle time, which comes with the figures
            set char::resolution_share $::bisection_share
            set figures [char::flop_session $config $corner $netlist $cell \
                             [char::flop_roles $cell] $grid $calibration $kind $work]
            flatten "" [dict get $figures tables]
            if {[dict exists $figures resolution]} {
                puts "settle [dict get $calibration settle]"
            }
        }
    }
    puts END
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
