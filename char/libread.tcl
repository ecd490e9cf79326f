# ======================================================================
# libread.tcl               Liberty reader for the characteriser
# ======================================================================

namespace eval char {
    # simple attributes that hold a number wherever they appear
    variable liberty_numeric {
        area cell_leakage_power capacitance rise_capacitance
        fall_capacitance max_capacitance max_transition value
    }
}

proc char::liberty_is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# ------------------------------------------------------------ tokens
# A token is {kind text line}, kind being word, string or the punctuation
# character itself.
proc char::liberty_tokens {path text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set c [string index $text $position]
        if {[string is space $c]} {
            regexp -start $position -indices {\A\s+} $text range
            set end [lindex $range 1]
        } elseif {$c eq "/" && [string index $text $position+1] eq "*"} {
            set end [string first */ $text $position+2]
            if {$end < 0} {
                error "char: $path line $line: comment not closed; the file is cut short"
            }
            incr end
        } elseif {$c eq "\""} {
            set end [string first \" $text $position+1]
            set newline [string first \n $text $position]
            if {$end < 0 && $newline < 0} {
                error "char: $path line $line: string not closed; the file is cut short"
            }
            if {$newline >= 0 && ($end < 0 || $newline < $end)} {
                error "char: $path line $line: string not closed on its line"
            }
            lappend tokens [list string [string range $text $position+1 $end-1] $line]
        } elseif {$c eq "\\"} {
            if {![regexp -start $position -indices {\A\\[ \t\r]*\n} $text range]} {
                error "char: $path line $line: backslash not at the end of a line"
            }
            set end [lindex $range 1]
        } elseif {[string first $c "(){}:;,"] >= 0} {
            lappend tokens [list $c $c $line]
            set end $position
        } else {
            regexp -start $position -indices {\A[^\s(){}:;,\"\\]+} $text range
            set end [lindex $range 1]
            lappend tokens [list word [string range $text $position $end] $line]
        }
        incr line [regexp -all {\n} [string range $text $position $end]]
        set position [expr {$end + 1}]
    }
    return $tokens
}

# ------------------------------------------------------------ parser
proc char::liberty_peek {} {
    variable liberty_tokens
    variable liberty_position
    if {$liberty_position >= [llength $liberty_tokens]} {
        liberty_cut_short
    }
    return [lindex $liberty_tokens $liberty_position]
}

proc char::liberty_next {} {
    variable liberty_position
    set token [liberty_peek]
    incr liberty_position
    return $token
}

proc char::liberty_cut_short {} {
    variable liberty_path
    variable liberty_open
    if {[llength $liberty_open] == 0} {
        error "char: $liberty_path ends before the library group opens; the file is cut short"
    }
    lassign [lindex $liberty_open end] type arguments line
    error "char: $liberty_path ends inside $type ([join $arguments {, }]) opened at line $line;\
        the file is cut short or a closing brace is missing"
}

proc char::liberty_garbled {line expected} {
    variable liberty_path
    variable liberty_lines
    set text [string trim [lindex $liberty_lines $line-1]]
    error "char: $liberty_path line $line: cannot read '$text', expected $expected"
}

# Returns {simple NAME VALUE LINE}, {complex NAME ARGUMENTS LINES LINE} or
# {group NODE}
proc char::liberty_statement {} {
    lassign [liberty_next] kind name line
    if {$kind ne "word"} {
        liberty_garbled $line "an attribute or group name"
    }

    lassign [liberty_next] kind text token_line
    if {$kind eq ":"} {
        lassign [liberty_next] kind value token_line
        if {$kind ni {word string}} {
            liberty_garbled $token_line "a value after '$name :'"
        }
        lassign [liberty_next] kind text token_line
        if {$kind ne ";"} {
            liberty_garbled $token_line "';' after the value of $name"
        }
        return [list simple $name $value $line]
    }
    if {$kind ne "("} {
        liberty_garbled $token_line "':' or '(' after $name"
    }

    set arguments {}
    set lines {}
    if {[lindex [liberty_peek] 0] eq ")"} {
        liberty_next
    } else {
        while 1 {
            lassign [liberty_next] kind text token_line
            if {$kind ni {word string}} {
                liberty_garbled $token_line "an argument of $name"
            }
            lappend arguments $text
            lappend lines $token_line
            lassign [liberty_next] kind text token_line
            if {$kind eq ")"} {
                break
            }
            if {$kind ne ","} {
                liberty_garbled $token_line "',' or ')' in the arguments of $name"
            }
        }
    }

    lassign [liberty_next] kind text token_line
    if {$kind eq ";"} {
        return [list complex $name $arguments $lines $line]
    }
    if {$kind eq "\{"} {
        return [list group [liberty_group $name $arguments $line]]
    }
    liberty_garbled $token_line "';' or '\{' after the arguments of $name"
}

# A node is {type args line simple complex groups ?table?};
# complex maps a name to a list of {args lines line}, one per occurrence.
proc char::liberty_group {type arguments line} {
    variable liberty_path
    variable liberty_open
    variable liberty_numeric
    variable liberty_templates
    lappend liberty_open [list $type $arguments $line]
    set node [dict create type $type args $arguments line $line \
        simple {} complex {} groups {}]

    while {[lindex [liberty_peek] 0] ne "\}"} {
        set item [liberty_statement]
        switch [lindex $item 0] {
            simple {
                lassign $item - name value item_line
                if {[dict exists $node simple $name]} {
                    error "char: $liberty_path line $item_line: $name is given twice in $type"
                }
                if {$name in $liberty_numeric && ![liberty_is_number $value]} {
                    error "char: $liberty_path line $item_line: $name '$value' is not a number"
                }
                dict set node simple $name $value
            }
            complex {
                lassign $item - name values lines item_line
                set entries {}
                if {[dict exists $node complex $name]} {
                    set entries [dict get $node complex $name]
                }
                lappend entries [dict create args $values lines $lines line $item_line]
                dict set node complex $name $entries
            }
            group {
                dict lappend node groups [lindex $item 1]
            }
        }
    }
    liberty_next
    set liberty_open [lrange $liberty_open 0 end-1]

    if {[dict exists $node complex values]} {
        dict set node table [liberty_table_group $node]
    } elseif {[string match *_template $type]} {
        set template [dict get $node simple]
        foreach index {index_1 index_2} {
            if {[dict exists $node complex $index]} {
                dict set template $index [liberty_index $node $index]
            }
        }
        dict set liberty_templates [liberty_name $node] $template
    }
    return $node
}

proc char::liberty_name {node} {
    variable liberty_path
    set arguments [dict get $node args]
    if {[llength $arguments] != 1} {
        error "char: $liberty_path line [dict get $node line]: [dict get $node type]\
            takes one name, not [llength $arguments]"
    }
    return [lindex $arguments 0]
}

# ------------------------------------------------------------ tables
proc char::liberty_numbers {text line what} {
    variable liberty_path
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![liberty_is_number $item]} {
            error "char: $liberty_path line $line: $what '$item' is not a number"
        }
        lappend numbers $item
    }
    return $numbers
}

proc char::liberty_index {node name} {
    variable liberty_path
    set entries [dict get $node complex $name]
    set entry [lindex $entries end]
    set line [dict get $entry line]
    if {[llength $entries] > 1} {
        error "char: $liberty_path line $line: $name is given twice in [dict get $node type]"
    }
    if {[llength [dict get $entry args]] != 1} {
        error "char: $liberty_path line $line: $name takes one quoted list of numbers"
    }
    return [liberty_numbers [lindex [dict get $entry args] 0] $line "$name value"]
}

# An index the table does not give comes from its template.
proc char::liberty_table_group {node} {
    variable liberty_path
    variable liberty_templates
    set type [dict get $node type]
    set template [lindex [dict get $node args] 0]
    set table [dict create template $template]

    # A template with variable_1 alone gives a table along index_1 only
    set single [expr {[dict exists $liberty_templates $template variable_1]
                      && ![dict exists $liberty_templates $template variable_2]}]
    foreach index {index_1 index_2} {
        if {$single && $index eq "index_2"} {
            continue
        }
        if {[dict exists $node complex $index]} {
            dict set table $index [liberty_index $node $index]
        } elseif {[dict exists $liberty_templates $template $index]} {
            dict set table $index [dict get $liberty_templates $template $index]
        } else {
            error "char: $liberty_path line [dict get $node line]: $type has no $index\
                and neither has its template '$template'"
        }
    }

    set entries [dict get $node complex values]
    set entry [lindex $entries end]
    if {[llength $entries] > 1} {
        error "char: $liberty_path line [dict get $entry line]: values is given twice in $type"
    }
    set rows {}
    foreach text [dict get $entry args] line [dict get $entry lines] {
        lappend rows [liberty_numbers $text $line "$type value"]
    }
    if {$single} {
        set count [llength [dict get $table index_1]]
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != $count} {
            error "char: $liberty_path line [dict get $entry line]: $type along index_1 alone\
                needs one row of $count values"
        }
        dict set table values [lindex $rows 0]
        dict set table dimensions 1
        return $table
    }
    dict set table dimensions 2

    set columns [llength [dict get $table index_2]]
    set row 0
    foreach values $rows line [dict get $entry lines] {
        incr row
        if {[llength $values] != $columns} {
            error "char: $liberty_path line $line: $type row $row has [llength $values]\
                values but index_2 has $columns entries"
        }
    }
    set count [llength [dict get $table index_1]]
    if {[llength $rows] != $count} {
        error "char: $liberty_path line [dict get $entry line]: $type has [llength $rows]\
            rows of values but index_1 has $count entries"
    }
    dict set table values $rows
    return $table
}

# ------------------------------------------------------------ reader
# char::read_liberty returns a dict:
#   path        the file read
#   name        library name
#   attributes  library simple attributes, name -> value
#   complex     library complex attributes, name -> list of argument lists
#   templates   table template name -> {variable_1 .. index_1 {..} ..}
#   cells       cell name -> cell, in the file's order
# A cell holds area, attributes (all its simple attributes), pg_pins
# (name -> simple attributes), pins (name -> pin) and leakage_power (list
# of simple attribute dicts). A pin holds its simple attributes plus
# timing and internal_power, each a list of arcs. An arc holds its simple
# attributes plus tables, kind -> {template index_1 index_2 values}, with
# values a list of rows along index_1, each row along index_2. Quotes are
# taken off values.
proc char::read_liberty {path} {
    variable liberty_path $path
    variable liberty_lines
    variable liberty_tokens
    variable liberty_position 0
    variable liberty_open {}
    variable liberty_templates {}
    if {![file isfile $path] || ![file readable $path]} {
        error "char: cannot read the Liberty file $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set liberty_lines [split $text \n]

    set liberty_tokens [liberty_tokens $path $text]
    if {[llength $liberty_tokens] == 0} {
        error "char: $path holds no library group"
    }
    set item [liberty_statement]
    if {[lindex $item 0] ne "group" || [dict get [lindex $item 1] type] ne "library"} {
        error "char: $path does not begin with a library group"
    }
    if {$liberty_position < [llength $liberty_tokens]} {
        lassign [lindex $liberty_tokens $liberty_position] kind text line
        if {$kind eq "\}"} {
            error "char: $path line $line: '\}' closes no group; the braces do not balance"
        }
        error "char: $path line $line: '$text' follows the end of the library group"
    }
    return [liberty_library [lindex $item 1]]
}

# ------------------------------------------------------------ cooking
proc char::liberty_library {root} {
    variable liberty_path
    variable liberty_templates
    set library [dict create path $liberty_path name [liberty_name $root] \
        attributes [dict get $root simple] complex {} \
        templates $liberty_templates cells {}]
    dict for {name entries} [dict get $root complex] {
        set all {}
        foreach entry $entries {
            lappend all [dict get $entry args]
        }
        dict set library complex $name $all
    }

    foreach group [dict get $root groups] {
        if {[dict get $group type] ne "cell"} {
            continue
        }
        set name [liberty_name $group]
        if {[dict exists $library cells $name]} {
            error "char: $liberty_path line [dict get $group line]: cell $name is given twice"
        }
        dict set library cells $name [liberty_cell_group $group]
    }
    return $library
}

proc char::liberty_cell_group {group} {
    variable liberty_path
    set simple [dict get $group simple]
    if {![dict exists $simple area]} {
        error "char: $liberty_path line [dict get $group line]: cell\
            [liberty_name $group] has no area"
    }
    set cell [dict create area [dict get $simple area] attributes $simple \
        pg_pins {} pins {} leakage_power {}]

    foreach child [dict get $group groups] {
        set type [dict get $child type]
        if {$type in {pg_pin pin}} {
            set name [liberty_name $child]
            if {[dict exists $cell pg_pins $name] || [dict exists $cell pins $name]} {
                error "char: $liberty_path line [dict get $child line]: pin $name is given twice"
            }
            if {$type eq "pg_pin"} {
                dict set cell pg_pins $name [dict get $child simple]
            } else {
                dict set cell pins $name [liberty_pin_group $child]
            }
        } elseif {$type eq "leakage_power"} {
            dict lappend cell leakage_power [dict get $child simple]
        } elseif {$type eq "ff"} {
            if {[dict exists $cell ff]} {
                error "char: $liberty_path line [dict get $child line]: cell\
                    [liberty_name $group] has two ff groups"
            }
            dict set cell ff [dict create names [dict get $child args] \
                                  attributes [dict get $child simple]]
        }
    }
    return $cell
}

proc char::liberty_pin_group {group} {
    variable liberty_path
    set pin [dict get $group simple]
    dict set pin timing {}
    dict set pin internal_power {}
    foreach child [dict get $group groups] {
        set type [dict get $child type]
        if {$type ni {timing internal_power}} {
            continue
        }
        set arc [dict get $child simple]
        set tables {}
        foreach table [dict get $child groups] {
            if {![dict exists $table table]} {
                continue
            }
            set kind [dict get $table type]
            if {[dict exists $tables $kind]} {
                error "char: $liberty_path line [dict get $table line]:\
                    $kind is given twice in $type"
            }
            dict set tables $kind [dict get $table table]
        }
        dict set arc tables $tables
        dict lappend pin $type $arc
    }
    return $pin
}

# ------------------------------------------------------------ access
proc char::liberty_attribute {library name} {
    if {![dict exists $library attributes $name]} {
        error "char: [dict get $library path] has no $name"
    }
    return [dict get $library attributes $name]
}

proc char::liberty_cells {library} {
    return [dict keys [dict get $library cells]]
}

proc char::liberty_cell {library cell} {
    if {![dict exists $library cells $cell]} {
        error "char: no cell $cell in [dict get $library path]"
    }
    return [dict get $library cells $cell]
}

proc char::liberty_pins {library cell} {
    return [dict keys [dict get [liberty_cell $library $cell] pins]]
}

proc char::liberty_pin {library cell pin} {
    set pins [dict get [liberty_cell $library $cell] pins]
    if {![dict exists $pins $pin]} {
        error "char: cell $cell in [dict get $library path] has no pin $pin"
    }
    return [dict get $pins $pin]
}

# arc is one element of a pin's timing or internal_power list
proc char::liberty_table {arc kind} {
    if {![dict exists $arc tables $kind]} {
        set from ""
        if {[dict exists $arc related_pin]} {
            set from " from [dict get $arc related_pin]"
        }
        error "char: the arc$from has no $kind table"
    }
    return [dict get $arc tables $kind]
}
