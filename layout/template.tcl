# ======================================================================
# template.tcl              double-height cell template for Magic
# ======================================================================

source [file join [file dirname [info script]] rules.tcl]

namespace eval kisma {
    variable cell  ""
    variable width 0
    variable ports {}
    variable placed {}

    # ------------------------------------------------------------ side margin (um)
    # Half of poly.2, so that two cells' poly ends clear each other
    variable poly_margin  [expr {$rule(poly.2) / 2.0}]

    # ------------------------------------------------------------ band edges (um)
    # The implant bands meet at fixed heights in every cell, so any two cells
    # abut with no implant step. The edge sits on the 0.01 um grid of Magic's
    # mask hints.
    variable implant_edge 1.20
    variable ndiff_low    [snap [expr {$poly_margin + $rule(poly.8)}]]
    variable ndiff_high   [snap [expr {$implant_edge - $rule(lvtn.4b)}]]
    variable nwell_low    [snap [expr {$ndiff_high + $rule(difftap.9)}]]

    # The well runs past both sides by as much as the kit's cells do
    variable nwell_overhang 0.19

    # Tap implants: nsdm of the band width at each edge, then psdm up to
    # nsd.1 clear of the logic cells' nsdm band
    variable tap_psdm [list $rule(nsd.1) [snap [expr {$implant_edge + $rule(nsd.1)}]]]
}

# ------------------------------------------------------------ geometry
proc kisma::flip {y} {
    variable cell_height
    return [snap [expr {$cell_height - $y}]]
}

proc kisma::box_um {x1 y1 x2 y2} {
    variable cell
    set coords {}
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![on_grid $v]} {
            error "kisma: $cell: coordinate $v um is off the 0.005 um grid"
        }
        lappend coords "[snap $v]um"
    }
    box values {*}$coords
}

proc kisma::paint_rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "kisma: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# A rectangle in the lower row, and its mirror in the upper row
proc kisma::paint_both {layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    paint_rect $layer $x1 [flip $y2] $x2 [flip $y1]
}

# Hints are given to Magic in units of 0.01 um
proc kisma::hint_value {rects} {
    set values {}
    foreach r $rects {
        foreach v $r {
            lappend values [expr {int(round($v * 100))}]
        }
    }
    return [join $values]
}

# ------------------------------------------------------------ sizes
# A generator takes its device sizes through param, so that a test can
# set kisma::override before sourcing it
proc kisma::param {name default} {
    variable override
    if {[info exists override($name)]} {
        return $override($name)
    }
    return $default
}

# ------------------------------------------------------------ cell frame
proc kisma::begin {name sites port_order {class CORE}} {
    variable cell
    variable width
    variable ports
    variable placed
    variable site_width
    variable cell_height
    set cell $name
    set ports $port_order
    set placed {}
    check_sites $name $sites
    set width [snap [expr {$sites * $site_width}]]

    cellname create $name
    load $name
    property FIXED_BBOX [hint_value [list [list 0 0 $width $cell_height]]]
    property LEFclass $class
    property LEFsite kisma_dh
    property LEFsymmetry "X Y"
    return $width
}

# ------------------------------------------------------------ rails
# gaps: x ranges where a signal crosses under VPWR on li1
proc kisma::rails {{gaps {}}} {
    variable width
    variable rail_width
    variable row_height
    variable cell_height
    variable rule
    variable site_width
    set half_m1 [expr {$rail_width / 2.0}]
    set half_li [expr {$rule(li.1) / 2.0}]
    set half_ct [expr {$rule(ct.1) / 2.0}]

    foreach y [list 0 $row_height $cell_height] {
        paint_rect metal1 0 [snap [expr {$y - $half_m1}]] $width \
            [snap [expr {$y + $half_m1}]]
        set pieces [list [list 0 $width]]
        if {$y == $row_height} {
            set pieces [rail_pieces $gaps]
        }
        foreach piece $pieces {
            lassign $piece x1 x2
            paint_rect locali $x1 [snap [expr {$y - $half_li}]] $x2 \
                [snap [expr {$y + $half_li}]]
            set centres {}
            for {set k 0} {$k * $site_width < $width} {incr k} {
                set xc [expr {($k + 0.5) * $site_width}]
                if {$xc - $half_ct >= $x1 - 1e-9 && $xc + $half_ct <= $x2 + 1e-9} {
                    lappend centres $xc
                }
            }

            # A piece between two gaps may miss the site pitch, and its
            # contacts would float without an mcon of its own
            if {[llength $centres] == 0} {
                if {$x2 - $x1 < $rule(ct.1) - 1e-9} {
                    error "kisma: rail piece $x1..$x2 at y = $y is too short for an mcon"
                }
                set centres [list [expr {($x1 + $x2) / 2.0}]]
            }
            foreach xc $centres {
                set cx1 [snap [expr {$xc - $half_ct}]]
                paint_rect viali $cx1 [snap [expr {$y - $half_ct}]] \
                    [snap [expr {$cx1 + $rule(ct.1)}]] [snap [expr {$y + $half_ct}]]
            }
        }
    }

    pin VGND metal1 0 [snap -$half_m1] $width $half_m1 inout ground
    pin VGND metal1 0 [snap [expr {$cell_height - $half_m1}]] $width \
        [snap [expr {$cell_height + $half_m1}]] inout ground
    pin VPWR metal1 0 [snap [expr {$row_height - $half_m1}]] $width \
        [snap [expr {$row_height + $half_m1}]] inout power
}

proc kisma::rail_pieces {gaps} {
    variable width
    variable rule
    set pieces {}
    set start 0
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap g1 g2
        set end [snap [expr {$g1 - $rule(li.3)}]]
        if {$end > $start} {
            lappend pieces [list $start $end]
        }
        set start [snap [expr {$g2 + $rule(li.3)}]]
    }
    if {$start < $width} {
        lappend pieces [list $start $width]
    }

    # a piece under the li.6 area is left out, and the met1 rail carries on
    set least [expr {$rule(li.6) / $rule(li.1)}]
    set kept {}
    foreach piece $pieces {
        if {[lindex $piece 1] - [lindex $piece 0] >= $least - 1e-9} {
            lappend kept $piece
        }
    }
    return $kept
}

# Edge of the li1 under the rail at y, on side low or high
proc kisma::rail_edge {y side} {
    variable rule
    set half [expr {$rule(li.1) / 2.0}]
    return [snap [expr {$side eq "low" ? $y - $half : $y + $half}]]
}

# Nearest y that a separate li1 shape may reach, li.3 clear of that rail
proc kisma::rail_clear {y side} {
    variable rule
    set reach [expr {$rule(li.1) / 2.0 + $rule(li.3)}]
    return [snap [expr {$side eq "above" ? $y + $reach : $y - $reach}]]
}

# ------------------------------------------------------------ wells and bands
# kind logic: nsdm by the ground edges, psdm about VPWR
# kind tap:   psdm about the substrate taps, nsdm about the well tap
proc kisma::bands {{kind logic} {body_pins 1}} {
    variable cell
    variable width
    variable cell_height
    variable nwell_low
    variable implant_edge
    variable nwell_overhang
    variable tap_psdm

    # The well runs past both sides, as the kit's does, so that it merges
    # with the neighbours' and still encloses a tap at the cell's side.
    paint_rect nwell -$nwell_overhang $nwell_low \
        [snap [expr {$width + $nwell_overhang}]] [flip $nwell_low]

    set low   [list 0 0 $width $implant_edge]
    set high  [list 0 [flip $implant_edge] $width $cell_height]
    set mid   [list 0 $implant_edge $width [flip $implant_edge]]
    if {$kind eq "logic"} {
        property MASKHINTS_NSDM [hint_value [list $low $high]]
        property MASKHINTS_PSDM [hint_value [list $mid]]
    } elseif {$kind eq "tap"} {
        # The tap keeps nsdm at its top and bottom edges, as the logic
        # cells do, so a tap in the next row never meets it corner to
        # corner. Its psdm overlaps the logic psdm band and its nsdm clears
        # the logic nsdm bands by nsd.1.
        lassign $tap_psdm p1 p2
        set psdm [list [list 0 $p1 $width $p2] \
                      [list 0 [flip $p2] $width [flip $p1]]]
        set nsdm [list [list 0 0 $width $p1] \
                      [list 0 $p2 $width [flip $p2]] \
                      [list 0 [flip $p1] $width $cell_height]]
        property MASKHINTS_PSDM [hint_value $psdm]
        property MASKHINTS_NSDM [hint_value $nsdm]
    } else {
        error "kisma: $cell: unknown band kind '$kind'"
    }
    property MASKHINTS_LVTN [hint_value [list $low $high]]
    property MASKHINTS_STDCELL [hint_value [list [list 0 0 $width $cell_height]]]

    if {$body_pins} {
        # Body labels, as the kit draws them: VPB on the well, VNB on the
        # substrate below it
        set inset [expr {min(0.3, $width / 2.0 - 0.08)}]
        set x1 [snap [expr {$width / 2.0 - $inset}]]
        set x2 [snap [expr {$width / 2.0 + $inset}]]
        paint_rect pwell $x1 0.3 $x2 0.8
        pin VNB pwell $x1 0.3 $x2 0.8 inout ground
        pin VPB nwell $x1 1.5 $x2 2.0 inout power
    }
}

# ------------------------------------------------------------ devices
# A vertical gate from y1 to y2 (its width) with its left edge at x.
# Diffusion for source and drain is drawn by contact columns.
proc kisma::gate {model x y1 y2 {l 0.15}} {
    variable rule
    set w [snap [expr {$y2 - $y1}]]
    check_device $model $w $l
    switch -- $model {
        nfet_01v8_lvt { set type nfetlvt }
        pfet_01v8     { set type pfet }
    }
    set x2 [snap [expr {$x + $l}]]
    paint_rect $type $x $y1 $x2 $y2
    return [list $x $x2]
}

# Source or drain strip beside a gate: diffusion of the gate's width and
# contacts at licon.2 pitch. Returns the contact column {x1 x2 first last}.
proc kisma::diff_column {diff gate_x1 gate_x2 side y1 y2} {
    variable rule
    variable cell
    set contact_type [dict get {ndiff ndiffc pdiff pdiffc} $diff]
    if {$side eq "left"} {
        set cx2 [snap [expr {$gate_x1 - $rule(licon.11)}]]
        set cx1 [snap [expr {$cx2 - $rule(licon.1)}]]
        set dx1 [snap [expr {$cx1 - $rule(licon.5a)}]]
        paint_rect $diff $dx1 $y1 $gate_x1 $y2
    } else {
        set cx1 [snap [expr {$gate_x2 + $rule(licon.11)}]]
        set cx2 [snap [expr {$cx1 + $rule(licon.1)}]]
        set dx2 [snap [expr {$cx2 + $rule(licon.5a)}]]
        paint_rect $diff $gate_x2 $y1 $dx2 $y2
    }

    lassign [contact_stack $contact_type $cx1 $y1 $y2] first last
    return [list $cx1 $cx2 $first $last]
}

# Contacts at licon.2 pitch in a column from cx1, centred on diffusion
# from y1 to y2. Returns {first last}, the column's lower and upper ends.
proc kisma::contact_stack {contact_type cx1 y1 y2} {
    variable rule
    variable cell
    set cx2 [snap [expr {$cx1 + $rule(licon.1)}]]
    set pitch [expr {$rule(licon.1) + $rule(licon.2)}]
    set span [expr {$y2 - $y1 - 2 * $rule(licon.5c)}]
    set count [expr {int(floor(($span - $rule(licon.1)) / $pitch + 1e-9)) + 1}]
    if {$count < 1} {
        error "kisma: $cell: no room for a contact on $contact_type $y1..$y2"
    }
    set used [expr {$rule(licon.1) + ($count - 1) * $pitch}]
    set first [snap [expr {($y1 + $y2 - $used) / 2.0}]]
    set last [snap [expr {$first + $used}]]
    for {set k 0} {$k < $count} {incr k} {
        set cy [snap [expr {$first + $k * $pitch}]]
        paint_rect $contact_type $cx1 $cy $cx2 [snap [expr {$cy + $rule(licon.1)}]]
    }
    return [list $first $last]
}

# ------------------------------------------------------------ device strips
# One diffusion strip from y1 to y2, crossed by gates centred at the given
# x, each of its own length. contacts holds 1 or 0 for each of the places
# beside and between the gates, and both ends hold one. A place with no
# contact is a node of a series stack. Returns the contact columns
# {x1 x2 first last}, or {} where there is none.
proc kisma::strip {model y1 y2 centres lengths contacts} {
    variable rule
    variable cell
    set count [llength $centres]
    if {$count < 1 || [llength $lengths] != $count || [llength $contacts] != $count + 1} {
        error "kisma: $cell: a strip needs one length for each gate and one contact\
               place more than gates"
    }
    if {![lindex $contacts 0] || ![lindex $contacts end]} {
        error "kisma: $cell: a strip needs a contact at both ends"
    }
    set diff [dict get {nfet_01v8_lvt ndiff pfet_01v8 pdiff} $model]
    set contact_type [dict get {ndiff ndiffc pdiff pdiffc} $diff]

    set gates {}
    foreach centre $centres length $lengths {
        set x1 [snap [expr {$centre - $length / 2.0}]]
        lappend gates [list $x1 [snap [expr {$x1 + $length}]] $length]
    }

    # contact places, left to right
    set places {}
    set need_contact [expr {$rule(licon.1) + 2 * $rule(licon.11)}]
    for {set k 0} {$k <= $count} {incr k} {
        if {$k == 0} {
            set cx2 [snap [expr {[lindex $gates 0 0] - $rule(licon.11)}]]
            set cx1 [snap [expr {$cx2 - $rule(licon.1)}]]
        } elseif {$k == $count} {
            set cx1 [snap [expr {[lindex $gates end 1] + $rule(licon.11)}]]
        } else {
            set left [lindex $gates [expr {$k - 1}] 1]
            set right [lindex $gates $k 0]
            set gap [expr {$right - $left}]
            set least [expr {[lindex $contacts $k] ? $need_contact : $rule(poly.2)}]
            if {$gap < $least - 1e-9} {
                error "kisma: $cell: gates $k and [expr {$k + 1}] are [format %.3f $gap] um\
                       apart, under the $least um that the strip needs"
            }
            set cx1 [snap [expr {($left + $right - $rule(licon.1)) / 2.0}]]
        }
        lappend places $cx1
    }

    set dx1 [snap [expr {[lindex $places 0] - $rule(licon.5a)}]]
    set dx2 [snap [expr {[lindex $places end] + $rule(licon.1) + $rule(licon.5a)}]]
    paint_rect $diff $dx1 $y1 $dx2 $y2
    foreach gate $gates {
        lassign $gate x1 x2 length
        gate $model $x1 $y1 $y2 $length
    }

    set columns {}
    foreach cx1 $places wanted $contacts {
        if {$wanted} {
            lassign [contact_stack $contact_type $cx1 $y1 $y2] first last
            lappend columns [list $cx1 [snap [expr {$cx1 + $rule(licon.1)}]] $first $last]
        } else {
            lappend columns {}
        }
    }
    return $columns
}

# Gate centres for strips given as {length contacts_between ...}, at the
# pitch that the most demanding strip needs. The first contact column
# keeps its diffusion half of difftap.3 inside the cell edge.
proc kisma::gate_centres {strips count} {
    variable rule
    set pitch 0
    set longest 0
    foreach {length contacts} $strips {
        set gap [expr {$contacts ? $rule(licon.1) + 2 * $rule(licon.11) : $rule(poly.2)}]
        set pitch [expr {max($pitch, $length + $gap)}]
        set longest [expr {max($longest, $length)}]
    }
    set first [expr {$rule(difftap.3) / 2.0 + $rule(licon.5a) + $rule(licon.1) \
                     + $rule(licon.11) + $longest / 2.0}]
    set first [ceil_grid $first]
    set pitch [ceil_grid $pitch]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [snap [expr {$first + $k * $pitch}]]
    }
    return $centres
}

proc kisma::ceil_grid {value} {
    variable grid
    return [snap [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

# A strip must stay in its band: nFETs between the rail's poly end and
# the lvtn edge, pFETs inside the n-well by difftap.8
proc kisma::check_strip {model y1 y2} {
    variable cell
    variable rule
    variable ndiff_low
    variable ndiff_high
    variable nwell_low
    switch -- $model {
        nfet_01v8_lvt {
            set low $ndiff_low
            set high $ndiff_high
        }
        pfet_01v8 {
            set low [snap [expr {$nwell_low + $rule(difftap.8)}]]
            set high [flip $low]
        }
        default {
            error "kisma: $cell: device model '$model' is not one the template draws"
        }
    }
    if {$y1 < $low - 1e-9 || $y2 > $high + 1e-9} {
        error "kisma: $cell: $model strip $y1..$y2 leaves its band $low..$high,\
               so W = [snap [expr {$y2 - $y1}]] um is over the\
               [snap [expr {$high - $low}]] um that a row holds"
    }
}

# Every diffusion half of difftap.3 inside the right edge
proc kisma::check_right_edge {columns} {
    variable cell
    variable width
    variable rule
    variable site_width
    set right 0
    foreach column $columns {
        if {[llength $column]} {
            set right [expr {max($right, [lindex $column 1] + $rule(licon.5a))}]
        }
    }
    set needed [expr {$right + $rule(difftap.3) / 2.0}]
    if {$needed > $width + 1e-9} {
        set sites [expr {int(ceil($needed / $site_width - 1e-9))}]
        error "kisma: $cell: the devices need $sites sites ([format %.3f $needed] um),\
               more than the cell's [format %.3f $width] um"
    }
}

# x range of two contact columns together
proc kisma::column_span {a b} {
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] \
                [expr {max([lindex $a 1], [lindex $b 1])}]]
}

# li1 rectangle from column a up to column b, over both of their widths
proc kisma::column_link {a b} {
    lassign [column_span $a $b] x1 x2
    return [list $x1 [lindex $a 2] $x2 [lindex $b 3]]
}

proc kisma::column_bottom {column} {
    variable rule
    return [snap [expr {[lindex $column 2] - $rule(li.5)}]]
}

proc kisma::column_top {column} {
    variable rule
    return [snap [expr {[lindex $column 3] + $rule(li.5)}]]
}

# Lowest y for a poly contact above the strips: clear of the diffusion by
# licon.14, or by licon.9 and psdm.5a where it sits in the psdm band, and
# its li1 pad li.3 clear of the columns and the VPWR rail
proc kisma::strip_top {diff_tops columns} {
    variable rule
    variable row_height
    set li_top [rail_edge $row_height high]
    foreach column $columns {
        if {[llength $column]} {
            set li_top [expr {max($li_top, [column_top $column])}]
        }
    }
    set low [expr {$li_top + $rule(li.3) + $rule(li.5)}]
    set clear [expr {max($rule(licon.14), $rule(licon.9) + $rule(psd.5a))}]
    foreach top $diff_tops {
        set low [expr {max($low, $top + $clear)}]
    }
    return [ceil_grid $low]
}

# Poly lines through the strips {y1 y2 length}, bottom to top, at the
# given centres, each ending in a contact above base with an li1 pin.
# Neighbouring contacts are staggered so that their npc stays apart, and
# each pin reaches one contact height above its poly contact, where an
# mcon keeps its met1 clear of the VPWR rail.
proc kisma::gate_lines {centres strips spine names base} {
    variable rule
    variable cell
    variable cell_height
    set strips [lsort -real -index 0 $strips]
    set step [expr {$rule(licon.1) + 2 * $rule(licon.15) + $rule(npc.2)}]
    set half_ct [expr {$rule(licon.1) / 2.0}]
    set k 0
    foreach centre $centres name $names {
        set below ""
        set last_length $spine
        foreach strip $strips {
            lassign $strip y1 y2 length
            set x1 [snap [expr {$centre - $length / 2.0}]]
            set x2 [snap [expr {$x1 + $length}]]
            poly $x1 [snap [expr {$y1 - $rule(poly.8)}]] $x2 $y1
            poly $x1 $y2 $x2 [snap [expr {$y2 + $rule(poly.8)}]]
            if {$below ne ""} {
                spine $centre $spine $below $y1
            }
            set below $y2
            set last_length $length
        }

        set contact_low [snap [expr {$base + ($k % 2) * $step}]]
        set contact_y [snap [expr {$contact_low + $half_ct}]]
        set pad [poly_contact $centre $contact_y y]
        # as wide as the gate below it, so that no notch is left under the pad
        spine $centre $last_length $below [lindex $pad 1]

        set li_x1 [snap [expr {$centre - $half_ct}]]
        set li_x2 [snap [expr {$li_x1 + $rule(licon.1)}]]
        set li_y1 [snap [expr {$contact_low - $rule(li.5)}]]
        set li_y2 [snap [expr {$contact_low + 2 * $rule(licon.1) + $rule(li.5)}]]
        if {$li_y2 > [rail_clear $cell_height below] + 1e-9} {
            error "kisma: $cell: the contact of $name does not fit under the top rail"
        }
        li $li_x1 $li_y1 $li_x2 $li_y2
        pin $name locali $li_x1 $li_y1 $li_x2 $li_y2 input signal
        incr k
    }
}

proc kisma::spine {centre length y1 y2} {
    set x1 [snap [expr {$centre - $length / 2.0}]]
    poly $x1 $y1 [snap [expr {$x1 + $length}]] $y2
}

# li1 over a contact column, enclosing it by li.5 along y (reaching from
# low to high when given) or along x
proc kisma::column_li {column along {low ""} {high ""}} {
    variable rule
    lassign $column x1 x2 first last
    if {$along eq "y"} {
        if {$low eq ""} { set low [snap [expr {$first - $rule(li.5)}]] }
        if {$high eq ""} { set high [snap [expr {$last + $rule(li.5)}]] }
        li $x1 $low $x2 $high
    } else {
        if {$low eq ""} { set low $first }
        if {$high eq ""} { set high $last }
        li [snap [expr {$x1 - $rule(li.5)}]] $low [snap [expr {$x2 + $rule(li.5)}]] $high
    }
}

# Poly outside diffusion
proc kisma::poly {x1 y1 x2 y2} {
    paint_rect poly $x1 $y1 $x2 $y2
}

# Poly contact with its centre at (x, y); the pad is wider along dir
proc kisma::poly_contact {x y {dir x}} {
    variable rule
    set h [expr {$rule(licon.1) / 2.0}]
    if {$dir eq "x"} {
        set ex $rule(licon.8a)
        set ey $rule(licon.8)
    } else {
        set ex $rule(licon.8)
        set ey $rule(licon.8a)
    }
    poly [snap [expr {$x - $h - $ex}]] [snap [expr {$y - $h - $ey}]] \
        [snap [expr {$x + $h + $ex}]] [snap [expr {$y + $h + $ey}]]
    paint_rect polycont [snap [expr {$x - $h}]] [snap [expr {$y - $h}]] \
        [snap [expr {$x + $h}]] [snap [expr {$y + $h}]]
    return [list [snap [expr {$x - $h - $ex}]] [snap [expr {$y - $h - $ey}]] \
                [snap [expr {$x + $h + $ex}]] [snap [expr {$y + $h + $ey}]]]
}

# Tap: a column of tap contacts on a strip of tap diffusion
proc kisma::tap_column {type x1 x2 y1 y2} {
    variable rule
    set contact_type [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $type]
    if {[expr {($x2 - $x1) * ($y2 - $y1)}] < $rule(psd.10b)} {
        error "kisma: $cell: $type area under psd.10b/nsd.10b"
    }
    paint_rect $type $x1 $y1 $x2 $y2
    set pitch [expr {$rule(licon.1) + $rule(licon.2)}]
    set span [expr {$y2 - $y1 - 2 * $rule(licon.7)}]
    set count [expr {int(floor(($span - $rule(licon.1)) / $pitch + 1e-9)) + 1}]
    set used [expr {$rule(licon.1) + ($count - 1) * $pitch}]
    set first [snap [expr {($y1 + $y2 - $used) / 2.0}]]
    set cx1 [snap [expr {($x1 + $x2 - $rule(licon.1)) / 2.0}]]
    set cx2 [snap [expr {$cx1 + $rule(licon.1)}]]
    for {set k 0} {$k < $count} {incr k} {
        set cy [snap [expr {$first + $k * $pitch}]]
        paint_rect $contact_type $cx1 $cy $cx2 [snap [expr {$cy + $rule(licon.1)}]]
    }
    return [list $first [snap [expr {$first + $used}]]]
}

# ------------------------------------------------------------ wires and pins
proc kisma::li {x1 y1 x2 y2} {
    paint_rect locali $x1 $y1 $x2 $y2
}

proc kisma::pin {name layer x1 y1 x2 y2 direction use} {
    variable ports
    variable placed
    variable cell
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "kisma: $cell: pin $name is not in the port list $ports"
    }
    incr index
    lappend placed $name
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    port class $direction
    port use $use
    select clear
}

# ------------------------------------------------------------ output
proc kisma::site_lef {} {
    variable site_width
    variable cell_height
    return [format "SITE kisma_dh\n  CLASS CORE ;\n  SYMMETRY X ;\n  SIZE %.3f BY %.3f ;\nEND kisma_dh\n" \
        $site_width $cell_height]
}

proc kisma::finish {outdir} {
    variable cell
    variable width
    variable cell_height
    variable ports
    variable placed
    foreach name $ports {
        if {[lsearch -exact $placed $name] < 0} {
            error "kisma: $cell: port $name has no pin"
        }
    }
    select top cell
    box_um 0 0 $width $cell_height

    foreach sub {gds lef} {
        file mkdir [file join $outdir $sub]
    }
    gds write [file join $outdir gds $cell.gds]

    set raw [file join $outdir lef $cell.raw.lef]
    lef write $raw
    insert_site $raw [file join $outdir lef $cell.lef]
    file delete $raw
}

# Magic does not write the SITE definition; it goes ahead of the MACRO
proc kisma::insert_site {from to} {
    set in [open $from r]
    set text [read $in]
    close $in
    set at [string first "MACRO " $text]
    if {$at < 0} {
        error "kisma: $from holds no MACRO"
    }
    set out [open $to w]
    puts -nonewline $out [string range $text 0 [expr {$at - 1}]]
    puts $out [site_lef]
    puts -nonewline $out [string range $text $at end]
    close $out
}

# ------------------------------------------------------------ filler
proc kisma::filler {sites} {
    begin kisma__fill_$sites $sites {VGND VNB VPB VPWR} "CORE SPACER"
    rails
    bands logic
}
