# ======================================================================
# verilog.test              Liberty reader and Verilog model generator
# ======================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char verilog.tcl]

namespace eval models {
    variable cases [file join $::root tests cases verilog]
    variable script [file join $::root char verilog.tcl]
}

proc models::path {name} {
    variable cases
    return [file join $cases $name]
}

proc models::expected {name} {
    set f [open [path $name]]
    set text [read $f]
    close $f
    return $text
}

proc models::generate {liberty cell netlist} {
    return [char::verilog_generate [path $liberty] $cell [path $netlist]]
}

proc models::liberty {name} {
    return [char::read_liberty [path $name]]
}

proc models::paths {text} {
    return [regexp -all -inline {\(\w+ => \w+\) = \([^)]*\);} $text]
}

proc models::assigns {text} {
    return [regexp -all -inline {assign [^;]*;} $text]
}

# Text between the port list and endmodule
proc models::body {text} {
    regexp {\);\n(.*)\nendmodule} $text -> body
    return $body
}

# Generates the test flop with its own sequential description
proc models::flop {description} {
    set saved $char::sequential
    dict set char::sequential kisma__flop_1 $description
    try {
        return [generate inv.lib kisma__flop_1 flop.spice]
    } finally {
        set char::sequential $saved
    }
}

# Runs the script in its own tclsh; returns {status stderr}
proc models::run {arguments} {
    variable script
    set status [catch {exec [info nameofexecutable] $script {*}$arguments} message options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $message]
}

# ------------------------------------------------------------ reader
test reader-1.1 {cells in the file's order} {
    char::liberty_cells [models::liberty physical.lib]
} {kisma__tie_1 kisma__tap_1 kisma__fill_1}
test reader-1.2 {library simple and complex attributes} {
    set library [models::liberty inv.lib]
    list [dict get $library name] [char::liberty_attribute $library time_unit] \
        [dict get $library complex capacitive_load_unit] \
        [dict get $library complex voltage_map]
} {kisma__case_inv 1ns {{1 ff}} {{VPWR 0.4} {VGND 0}}}
test reader-1.3 {area and pg_pins} {
    set cell [char::liberty_cell [models::liberty inv.lib] kisma__inv_1]
    list [dict get $cell area] [dict keys [dict get $cell pg_pins]] \
        [dict get $cell pg_pins VNB pg_type]
} {6.9 {VGND VNB VPB VPWR} pwell}
test reader-1.4 {input pin direction and capacitances} {
    set pin [char::liberty_pin [models::liberty inv.lib] kisma__inv_1 A]
    list [dict get $pin direction] [dict get $pin capacitance] \
        [dict get $pin rise_capacitance] [dict get $pin fall_capacitance]
} {input 3.8 3.7 3.9}
test reader-1.5 {output pin direction and function} {
    set library [models::liberty inv.lib]
    set pin [char::liberty_pin $library kisma__inv_1 Y]
    list [char::liberty_pins $library kisma__inv_1] [dict get $pin direction] \
        [dict get $pin function]
} {{A Y} output !A}
test reader-1.6 {leakage_power groups} {
    dict get [char::liberty_cell [models::liberty inv.lib] kisma__inv_1] leakage_power
} {{value 0.5 when !A} {value 2.5 when A}}
test reader-1.7 {timing group attributes and tables} {
    set pin [char::liberty_pin [models::liberty inv.lib] kisma__inv_1 Y]
    set arc [lindex [dict get $pin timing] 0]
    list [llength [dict get $pin timing]] [dict get $arc related_pin] \
        [dict get $arc timing_sense] [dict keys [dict get $arc tables]]
} {1 A negative_unate {cell_rise rise_transition cell_fall fall_transition}}
test reader-1.8 {table indices and rows along index_1} {
    set pin [char::liberty_pin [models::liberty inv.lib] kisma__inv_1 Y]
    set table [char::liberty_table [lindex [dict get $pin timing] 0] cell_fall]
    list [dict get $table template] [dict get $table index_1] \
        [dict get $table index_2] [dict get $table values]
} {delay_template {10 20 40} {1 2 4} {{14.1 15.2 16.3} {24.4 25.5 26.6} {34.7 35.8 36.9}}}
test reader-1.9 {internal_power table takes its indices from the template} {
    set pin [char::liberty_pin [models::liberty inv.lib] kisma__inv_1 Y]
    set arc [lindex [dict get $pin internal_power] 0]
    set table [char::liberty_table $arc fall_power]
    list [dict get $arc related_pin] [dict get $table index_1] \
        [dict get $table index_2] [lindex [dict get $table values] 2]
} {A {10 20 40} {1 2 4} {-0.07 -0.08 -0.09}}
test reader-1.10 {templates} {
    dict get [models::liberty inv.lib] templates energy_template
} {variable_1 input_transition_time variable_2 total_output_net_capacitance index_1 {10 20 40} index_2 {1 2 4}}
test reader-1.11 {a table the arc does not hold} -body {
    set pin [char::liberty_pin [models::liberty inv.lib] kisma__inv_1 Y]
    char::liberty_table [lindex [dict get $pin timing] 0] rise_constraint
} -returnCodes error -result {char: the arc from A has no rise_constraint table}
test reader-1.12 {a pin the cell does not have} -body {
    char::liberty_pin [models::liberty inv.lib] kisma__inv_1 Z
} -returnCodes error -match glob -result {char: cell kisma__inv_1 in *inv.lib has no pin Z}

test reader-2.1 {missing file} -body {
    models::liberty missing.lib
} -returnCodes error -match glob -result {char: cannot read the Liberty file *missing.lib}
test reader-2.2 {file cut short inside a group} -body {
    models::liberty truncated.lib
} -returnCodes error -match glob \
    -result {char: *truncated.lib ends inside pin (A) opened at line 22; the file is cut short*}
test reader-2.3 {one closing brace too many} -body {
    models::liberty extra_brace.lib
} -returnCodes error -match glob -result {char: *line 40: '\}' closes no group; the braces do not balance}
test reader-2.4 {attribute line without its colon} -body {
    models::liberty garbled.lib
} -returnCodes error -match glob \
    -result {char: *garbled.lib line 15: cannot read 'area 6.9;', expected ':' or '(' after area}
test reader-2.5 {word among the table values} -body {
    models::liberty nonnumeric.lib
} -returnCodes error -match glob -result {char: *line 33: cell_rise value 'none' is not a number}
test reader-2.6 {values row one entry short} -body {
    models::liberty short_row.lib
} -returnCodes error -match glob \
    -result {char: *line 33: cell_rise row 2 has 2 values but index_2 has 3 entries}
test reader-2.7 {fewer values rows than index_1 entries} -body {
    models::liberty rows.lib
} -returnCodes error -match glob \
    -result {char: *cell_rise has 2 rows of values but index_1 has 3 entries}
test reader-2.8 {comment never closed} -setup {
    set path [makeFile "library (x) \{\n/* open\n\}" open_comment.lib]
} -body {
    char::read_liberty $path
} -cleanup {
    removeFile open_comment.lib
} -returnCodes error -match glob -result {char: *line 2: comment not closed; the file is cut short}
test reader-2.9 {area that is not a number} -setup {
    set path [makeFile "library (x) \{\n cell (c) \{\n  area : wide;\n \}\n\}" wide.lib]
} -body {
    char::read_liberty $path
} -cleanup {
    removeFile wide.lib
} -returnCodes error -match glob -result {char: *line 3: area 'wide' is not a number}
test reader-2.10 {text after the library group} -setup {
    set path [makeFile "library (x) \{\n\}\ncell (c) \{\n\}" after.lib]
} -body {
    char::read_liberty $path
} -cleanup {
    removeFile after.lib
} -returnCodes error -match glob -result {char: *line 3: 'cell' follows the end of the library group}

# ------------------------------------------------------------ inverter
test verilog-1.1 {inverter model, byte for byte} -body {
    models::generate inv.lib kisma__inv_1 inv.spice
} -result [models::expected inv.v]
test verilog-1.2 {command line writes the model and its folder} -setup {
    set out [makeDirectory verilog_out]
} -body {
    set target [file join $out sub kisma__inv_1.v]
    set result [models::run [list [models::path inv.lib] kisma__inv_1 [models::path inv.spice] $target]]
    set f [open $target]
    set text [read $f]
    close $f
    list $result [expr {$text eq [models::expected inv.v]}]
} -cleanup {
    removeDirectory verilog_out
} -result {{0 {}} 1}
test verilog-1.3 {command line stops with status 1 and the message} -setup {
    set out [makeDirectory verilog_out]
} -body {
    set target [file join $out kisma__inv_1.v]
    lassign [models::run [list [models::path missing.lib] kisma__inv_1 \
        [models::path inv.spice] $target]] status message
    list $status [string match "char: cannot read the Liberty file *missing.lib" $message] \
        [file exists $target]
} -cleanup {
    removeDirectory verilog_out
} -result {1 1 0}
test verilog-1.4 {command line with too few arguments} {
    models::run [list [models::path inv.lib] kisma__inv_1]
} {1 {usage: tclsh char/verilog.tcl LIBERTY CELL NETLIST OUTPUT}}

# ------------------------------------------------------------ FO4 entry
test verilog-2.1 {rise above fall: middle entries, rise first} {
    models::paths [models::generate delay.lib kisma__slowrise_1 delay.spice]
} {{(A => Y) = (170.001, 57.001);}}
test verilog-2.2 {fall above rise: middle entries, rise first} {
    models::paths [models::generate delay.lib kisma__slowfall_1 delay.spice]
} {{(A => Y) = (67.001, 270.001);}}
test verilog-2.3 {row along index_1, column along index_2} {
    char::verilog_middle {
        index_1 {1 2 3 4 5}
        index_2 {1 2 3}
        values {{a b c} {d e f} {g h i} {j k l} {m n o}}
    } test
} h
test verilog-2.4 {one path per timing group} {
    models::paths [models::generate logic.lib kisma__nand2_1 logic.spice]
} {{(A => Y) = (1.220, 2.220);} {(B => Y) = (3.220, 4.220);}}

# ------------------------------------------------------------ physical cells
test verilog-3.1 {tie cell drives constants} -body {
    models::generate physical.lib kisma__tie_1 physical.spice
} -result [models::expected tie.v]
test verilog-3.2 {tap cell has only VGND and VPWR} -body {
    models::generate physical.lib kisma__tap_1 physical.spice
} -result [models::expected tap.v]
test verilog-3.3 {fill cell has only power pins} -body {
    models::generate physical.lib kisma__fill_1 physical.spice
} -result [models::expected fill.v]

# ------------------------------------------------------------ functions
test verilog-4.1 {NAND model, byte for byte} -body {
    models::generate logic.lib kisma__nand2_1 logic.spice
} -result [models::expected nand2.v]
test verilog-4.2 {OR written with +} {
    models::assigns [models::generate logic.lib kisma__or2_1 logic.spice]
} {{assign Y = A|B;}}
test verilog-4.3 {XOR} {
    models::assigns [models::generate logic.lib kisma__xor2_1 logic.spice]
} {{assign Y = A^B;}}
test verilog-4.4 {operators and constants} {
    set results {}
    foreach function {!(A&B) A|B A+B A*B {A & !B} A^B !!A (A|B)&C 1 0} {
        lappend results [char::verilog_function $function {A B C}]
    }
    set results
} {~(A&B) A|B A|B A&B A&~B A^B ~~A (A|B)&C 1'b1 1'b0}
test verilog-4.5 {XOR under AND keeps the Liberty's precedence} {
    list [char::verilog_function A&B^C {A B C}] [char::verilog_function (A&B)^C {A B C}] \
        [char::verilog_function !A^B {A B}]
} {A&(B^C) (A&B)^C ~A^B}

# ------------------------------------------------------------ refusals
test verilog-5.1 {missing Liberty file} -body {
    models::generate missing.lib kisma__inv_1 inv.spice
} -returnCodes error -match glob -result {char: cannot read the Liberty file *missing.lib}
test verilog-5.2 {cell not in the Liberty} -body {
    models::generate inv.lib kisma__nand2_1 inv.spice
} -returnCodes error -match glob -result {char: no cell kisma__nand2_1 in *inv.lib}
test verilog-5.3 {Liberty cut short} -body {
    models::generate truncated.lib kisma__inv_1 inv.spice
} -returnCodes error -match glob -result {char: *the file is cut short*}
test verilog-5.4 {garbled attribute line} -body {
    models::generate garbled.lib kisma__inv_1 inv.spice
} -returnCodes error -match glob -result {char: *cannot read 'area 6.9;'*}
test verilog-5.5 {word among the table values} -body {
    models::generate nonnumeric.lib kisma__inv_1 inv.spice
} -returnCodes error -match glob -result {char: *'none' is not a number}
test verilog-5.6 {values row of the wrong length} -body {
    models::generate short_row.lib kisma__inv_1 inv.spice
} -returnCodes error -match glob -result {char: *row 2 has 2 values but index_2 has 3 entries}
test verilog-5.7 {index of even length has no middle} -body {
    models::generate functions.lib kisma__even_1 functions.spice
} -returnCodes error -match glob \
    -result {char: kisma__even_1: timing from A to Y, cell_rise has an index_1 of 4 entries;*odd count}
test verilog-5.8 {time_unit other than 1ns} -body {
    models::generate time_ps.lib kisma__inv_1 inv.spice
} -returnCodes error -match glob -result {char: *time_ps.lib has time_unit 1ps; the models' timescale is 1ns}
test verilog-5.9 {function names a pin that is not an input} -body {
    models::generate functions.lib kisma__badpin_1 functions.spice
} -returnCodes error -result {char: kisma__badpin_1: pin Y function "!B": B is not an input of the cell}
test verilog-5.10 {function with Liberty's postfix invert} -body {
    models::generate functions.lib kisma__badchar_1 functions.spice
} -returnCodes error -result {char: kisma__badchar_1: pin Y function "A'": unsupported character "'"}
test verilog-5.11 {operands side by side} -body {
    char::verilog_function {A B} {A B}
} -returnCodes error -match glob -result {char: function "A B": *implied AND*}
test verilog-5.12 {bracket never closed} -body {
    char::verilog_function !(A&B {A B}
} -returnCodes error -result {char: function "!(A&B": the function ends early}
test verilog-5.13 {constant other than 0 and 1} -body {
    char::verilog_function A&2 {A}
} -returnCodes error -result {char: function "A&2": constant 2 is neither 0 nor 1}
test verilog-5.14 {netlist without the subcircuit} -body {
    models::generate inv.lib kisma__inv_1 no_subckt.spice
} -returnCodes error -match glob -result {char: *no_subckt.spice holds no subcircuit kisma__inv_1}
test verilog-5.15 {missing netlist} -body {
    models::generate inv.lib kisma__inv_1 missing.spice
} -returnCodes error -match glob -result {char: cannot read the netlist *missing.spice}
test verilog-5.16 {port list ending in a power pin after signal pins} -body {
    models::generate inv.lib kisma__inv_1 power_last.spice
} -returnCodes error -match glob -result {char: kisma__inv_1: *ends in power pin VPWR after signal pins*USE_POWER_PINS}
test verilog-5.17 {netlist port that the Liberty lacks} -setup {
    set path [makeFile ".subckt kisma__inv_1 A B VGND VNB VPB VPWR Y\n.ends" extra_port.spice]
} -body {
    char::verilog_generate [models::path inv.lib] kisma__inv_1 $path
} -cleanup {
    removeFile extra_port.spice
} -returnCodes error -match glob -result {char: kisma__inv_1: port B of the netlist is no pin in *inv.lib}

# ------------------------------------------------------------ flops
test verilog-6.1 {flop model without the flop in the Liberty, byte for byte} -body {
    models::generate inv.lib kisma__dfrlc_1 flop.spice
} -result [models::expected dfrlc.v]
test verilog-6.2 {clear is in the edge list and wins over the clock} {
    set text [models::generate inv.lib kisma__dfrlc_1 flop.spice]
    list [regexp -line {^    always @\(posedge CLK or negedge RESET_B\) begin$} $text] \
        [regexp {if \(!RESET_B\)\n +IQ <= 1'b0;\n +else\n +IQ <= D;} $text] \
        [models::assigns $text] [regexp -line {^\s*(end)?specify$} $text]
} {1 1 {{assign Q = IQ;}} 0}
test verilog-6.3 {the model says why it has no delays} {
    set text [models::generate inv.lib kisma__dfrlc_1 flop.spice]
    regexp -all -line {^    // .*Liberty does not hold this cell} $text
} 1
test verilog-6.4 {command line writes the flop model} -setup {
    set out [makeDirectory verilog_out]
} -body {
    set target [file join $out kisma__dfrlc_1.v]
    set result [models::run [list [models::path inv.lib] kisma__dfrlc_1 [models::path flop.spice] $target]]
    set f [open $target]
    set text [read $f]
    close $f
    list $result [expr {$text eq [models::expected dfrlc.v]}]
} -cleanup {
    removeDirectory verilog_out
} -result {{0 {}} 1}
test verilog-6.5 {falling clock, active-high clear, next state that reads the state} {
    models::body [models::flop {Q {state IQ clocked_on !CLK_N next_state "(D&EN)|(IQ&!EN)" clear RESET}}]
} {    reg IQ;

    always @(negedge CLK_N or posedge RESET) begin
        if (RESET)
            IQ <= 1'b0;
        else
            IQ <= (D&EN)|(IQ&~EN);
    end

    assign Q = IQ;

    // No specify block, as the typical Liberty does not hold this cell yet}
test verilog-6.6 {flop without a clear has the clock alone in its edge list} {
    models::body [models::flop {Q {state IQ clocked_on CLK_N next_state D}}]
} {    reg IQ;

    always @(posedge CLK_N)
        IQ <= D;

    assign Q = IQ;

    // No specify block, as the typical Liberty does not hold this cell yet}
test verilog-6.7 {the flop's description in char/cells.tcl} {
    list [char::sequential kisma__dfrlc_1] [char::sequential kisma__inv_1]
} {{Q {state IQ clocked_on CLK next_state D clear !RESET_B}} {}}
test verilog-6.8 {ports that are no output of the description are inputs} {
    char::sequential_inputs kisma__dfrlc_1 {CLK D RESET_B Q}
} {CLK D RESET_B}

# ------------------------------------------------------------ flop refusals
test verilog-7.1 {description with a key and no value} -body {
    models::flop {Q {state IQ clocked_on CLK next_state}}
} -returnCodes error -result {char: kisma__flop_1: sequential description of Q "state IQ clocked_on CLK next_state" is not a list of keys and values}
test verilog-7.2 {description that is no Tcl list} -body {
    models::flop {Q "state IQ}
} -returnCodes error -match glob -result {char: kisma__flop_1: sequential description "Q "state IQ" is not a list of outputs*}
test verilog-7.3 {description without clocked_on} -body {
    models::flop {Q {state IQ next_state D clear RESET}}
} -returnCodes error -result {char: kisma__flop_1: sequential description of Q has no clocked_on}
test verilog-7.4 {description without a state} -body {
    models::flop {Q {clocked_on CLK_N next_state D}}
} -returnCodes error -result {char: kisma__flop_1: sequential description of Q has no state}
test verilog-7.5 {next_state names the output} -body {
    models::flop {Q {state IQ clocked_on CLK_N next_state !Q}}
} -returnCodes error -result {char: kisma__flop_1: next_state "!Q" of Q names Q, which is not an input of the cell}
test verilog-7.6 {next_state names a pin the cell does not have} -body {
    models::flop {Q {state IQ clocked_on CLK_N next_state D&SE}}
} -returnCodes error -result {char: kisma__flop_1: next_state "D&SE" of Q names SE, which is not an input of the cell}
test verilog-7.7 {clear names a power pin} -body {
    models::flop {Q {state IQ clocked_on CLK_N next_state D clear !VPWR}}
} -returnCodes error -result {char: kisma__flop_1: clear "!VPWR" of Q names VPWR, which is not an input of the cell}
test verilog-7.8 {unknown key} -body {
    models::flop {Q {state IQ clocked_on CLK_N next_state D preset EN}}
} -returnCodes error -result {char: kisma__flop_1: sequential description of Q has the unknown key preset; the keys are state, clocked_on, next_state, clear}
test verilog-7.9 {clocked_on that gives no single edge} -body {
    models::flop {Q {state IQ clocked_on CLK_N&EN next_state D}}
} -returnCodes error -match glob -result {char: kisma__flop_1: clocked_on "CLK_N&EN" of Q must be one input pin or its inverse*}
test verilog-7.10 {clock and clear on one pin} -body {
    models::flop {Q {state IQ clocked_on CLK_N next_state D clear !CLK_N}}
} -returnCodes error -result {char: kisma__flop_1: Q has CLK_N as both its clock and its clear}
test verilog-7.11 {output that is no port of the netlist} -body {
    models::flop {QN {state IQ clocked_on CLK_N next_state D}}
} -returnCodes error -result {char: kisma__flop_1: sequential output QN is no signal port of the netlist}
test verilog-7.12 {state with the name of a port} -body {
    models::flop {Q {state D clocked_on CLK_N next_state EN}}
} -returnCodes error -result {char: kisma__flop_1: the state D of Q has the name of a port}
test verilog-7.13 {garbled next_state} -body {
    models::flop {Q {state IQ clocked_on CLK_N next_state (D&EN}}
} -returnCodes error -result {char: kisma__flop_1: next_state of Q "(D&EN": the function ends early}
test verilog-7.14 {a Liberty that holds the flop without its timing groups} -body {
    models::generate flop.lib kisma__dfrlc_1 flop.spice
} -returnCodes error -match glob -result {char: kisma__dfrlc_1: Q has no rising_edge timing group in *flop.lib}
test verilog-7.15 {flop with a missing Liberty file} -body {
    models::generate missing.lib kisma__dfrlc_1 flop.spice
} -returnCodes error -match glob -result {char: cannot read the Liberty file *missing.lib}
test verilog-7.16 {combinational cell absent from the Liberty still fails} -body {
    models::generate physical.lib kisma__inv_1 inv.spice
} -returnCodes error -match glob -result {char: no cell kisma__inv_1 in *physical.lib}
test verilog-7.17 {the flop's description is left as it was} -body {
    catch {models::flop {Q {state IQ}}}
    list [dict exists $char::sequential kisma__flop_1] [dict keys $char::sequential]
} -result {0 kisma__dfrlc_1}

test verilog-7.18 {two outputs on one state} -body {
    models::flop {Q {state IQ clocked_on CLK_N next_state D} D {state IQ clocked_on CLK_N next_state EN}}
} -returnCodes error -result {char: kisma__flop_1: sequential description of D takes the state IQ of another output}

cleanupTests
