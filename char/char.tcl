# ======================================================================
# char.tcl                  KISMA characteriser command line
# ======================================================================

set here [file dirname [file normalize [info script]]]
foreach part {netlist config cells deck results measure liberty flop} {
    source [file join $here $part.tcl]
}

proc char::usage {} {
    return "usage: tclsh char/char.tcl \[--config FILE\] \[--build DIR\] COMMAND ...
  calibrate CORNER          FO4 delay, transition and load of kisma__inv_1
  cell CORNER CELL          one cell's figures at one corner
  flop CORNER CELL SESSION  one session of a flop: calibrate, [join $char::flop_sessions {, }]
  flopmerge CORNER CELL     a flop's figures at one corner from its sessions
  lib CORNER CELL ...       build/lib/kisma__CORNER.lib from the figures"
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $path.tmp $path
}

proc char::read_dict {path what} {
    if {![file readable $path]} {
        error "char: no $what at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {[catch {dict size $text}]} {
        error "char: $path is not a $what"
    }
    return $text
}

proc char::main {arguments} {
    set config_path signoff/kisma.toml
    set build build
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --config { set config_path $value }
            --build  { set build $value }
            default  { error "char: unknown option $option\n[usage]" }
        }
    }
    set arguments [lassign $arguments command]
    set config [load_config $config_path]

    switch -- $command {
        calibrate {
            if {[llength $arguments] != 1} {
                error [usage]
            }
            set corner [corner $config [lindex $arguments 0]]
            set name [dict get $corner name]
            set netlist [file join $build extracted kisma__inv_1.spice]
            set figures [calibrate $config $corner $netlist \
                             [file join $build char $name fo4]]
            write_file [file join $build char $name fo4.tcl] $figures\n
        }
        cell {
            if {[llength $arguments] != 2} {
                error [usage]
            }
            lassign $arguments corner_name cell
            if {[llength [sequential $cell]] > 0} {
                error "char: $cell is a flop; its figures come from the flop sessions and flopmerge"
            }
            set corner [corner $config $corner_name]
            set netlist [file join $build extracted $cell.spice]
            set netlist_info [read_netlist $netlist $cell]
            set outputs [outputs $cell]
            set folder [file join $build char $corner_name $cell]
            set fo4 [read_dict [file join $build char $corner_name fo4.tcl] "FO4 calibration"]
            set grid [grid $fo4]
            if {[dict size $outputs] == 0} {
                foreach port [dict get $netlist_info ports] {
                    if {$port ni $char::supplies} {
                        error "char: $cell has signal port $port but no function in char/cells.tcl"
                    }
                }
                set figures [dict create cell $cell ports [dict get $netlist_info ports] \
                                 outputs {} leakage {} arcs {} grid $grid]
                if {[dict get $netlist_info devices] > 0} {
                    error "char: $cell has devices but no function in char/cells.tcl"
                }
            } else {
                set figures [characterise $config $corner $netlist $cell $outputs $grid $folder]
            }
            write_file [file join $build char $corner_name $cell.tcl] $figures\n
        }
        flop {
            if {[llength $arguments] != 3} {
                error [usage]
            }
            lassign $arguments corner_name cell session
            set corner [corner $config $corner_name]
            set netlist [file join $build extracted $cell.spice]
            set roles [flop_roles $cell]
            set fo4 [read_dict [file join $build char $corner_name fo4.tcl] "FO4 calibration"]
            set folder [file join $build char $corner_name $cell $session]
            if {$session eq "calibrate"} {
                set figures [flop_calibrate $config $corner $netlist $cell $roles [grid $fo4] $folder]
            } else {
                set calibration [read_dict [file join $build char $corner_name $cell.calibrate.tcl] \
                                     "calibration of $cell"]
                set figures [flop_session $config $corner $netlist $cell $roles [grid $fo4] \
                                 $calibration $session $folder]
            }
            write_file [file join $build char $corner_name $cell.$session.tcl] $figures\n
        }
        flopmerge {
            if {[llength $arguments] != 2} {
                error [usage]
            }
            lassign $arguments corner_name cell
            set corner [corner $config $corner_name]
            set parts {}
            foreach session [concat calibrate $char::flop_sessions] {
                dict set parts $session [read_dict [file join $build char $corner_name $cell.$session.tcl] \
                                             "$session of $cell"]
            }
            set fo4 [read_dict [file join $build char $corner_name fo4.tcl] "FO4 calibration"]
            set netlist [file join $build extracted $cell.spice]
            write_file [file join $build char $corner_name $cell.tcl] \
                [flop_merge $corner $cell [dict get [read_netlist $netlist $cell] ports] \
                     [flop_roles $cell] [grid $fo4] $parts]\n
        }
        lib {
            if {[llength $arguments] < 2} {
                error [usage]
            }
            set cells [lassign $arguments corner_name]
            set corner [corner $config $corner_name]
            set fo4 [read_dict [file join $build char $corner_name fo4.tcl] "FO4 calibration"]
            set text [lib_header $corner [grid $fo4]]
            foreach cell $cells {
                set figures [read_dict [file join $build char $corner_name $cell.tcl] \
                                 "characterisation of $cell"]
                set area [lef_area [file join $build lef $cell.lef] $cell]
                append text \n[lib_cell $figures $area]
            }
            append text "\}\n"
            write_file [file join $build lib kisma__$corner_name.lib] $text
        }
        default {
            error [usage]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
