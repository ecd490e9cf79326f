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
            for {set k 0} {$k * $site_width < $width} {incr k} {
                set xc [expr {($k + 0.5) * $site_width}]
                if {$xc - $half_ct < $x1 - 1e-9 || $xc + $half_ct > $x2 + 1e-9} {
                    continue
                }
                paint_rect viali [snap [expr {$xc - $half_ct}]] \
                    [snap [expr {$y - $half_ct}]] [snap [expr {$xc + $half_ct}]] \
                    [snap [expr {$y + $half_ct}]]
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
    return $pieces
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

    set pitch [expr {$rule(licon.1) + $rule(licon.2)}]
    set span [expr {$y2 - $y1 - 2 * $rule(licon.5c)}]
    set count [expr {int(floor(($span - $rule(licon.1)) / $pitch + 1e-9)) + 1}]
    if {$count < 1} {
        error "kisma: $cell: no room for a contact on $diff $y1..$y2"
    }
    set used [expr {$rule(licon.1) + ($count - 1) * $pitch}]
    set first [snap [expr {($y1 + $y2 - $used) / 2.0}]]
    set last [snap [expr {$first + $used}]]
    for {set k 0} {$k < $count} {incr k} {
        set cy [snap [expr {$first + $k * $pitch}]]
        paint_rect $contact_type $cx1 $cy $cx2 [snap [expr {$cy + $rule(licon.1)}]]
    }
    return [list $cx1 $cx2 $first $last]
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
