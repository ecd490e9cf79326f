# ======================================================================
# rails.tcl                 met1 rail nets at every placed cell's edges
# ======================================================================

namespace eval rails {}

# Every met1 box of a special wire, as {net xmin ymin xmax ymax}
proc rails::boxes {block} {
    set boxes {}
    foreach net [$block getNets] {
        foreach swire [$net getSWires] {
            foreach box [$swire getWires] {
                if {[$box isVia]} {
                    continue
                }
                if {[[$box getTechLayer] getName] ne "met1"} {
                    continue
                }
                lappend boxes [list [$net getName] \
                    [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }
    return $boxes
}

# Nets of the boxes that cross the line y from x0 to x1. A net counts only
# where one of its boxes spans the whole width; a net with no such box is
# named as covering part of the edge.
proc rails::nets_at {boxes y x0 x1} {
    set whole {}
    set part {}
    foreach box $boxes {
        lassign $box net xmin ymin xmax ymax
        if {$y < $ymin || $y > $ymax || $xmax <= $x0 || $xmin >= $x1} {
            continue
        }
        if {$xmin > $x0 || $xmax < $x1} {
            lappend part $net
        } else {
            lappend whole $net
        }
    }
    set nets [lsort -unique $whole]
    foreach net [lsort -unique $part] {
        if {$net ni $whole} {
            lappend nets "$net over part of the edge"
        }
    }
    return [lsort $nets]
}

# Returns the number of cells checked, and stops on the first cell whose
# bottom, middle or top edge is not on VGND, VPWR, VGND.
proc rails::check {block {expected {VGND VPWR VGND}}} {
    set boxes [boxes $block]
    if {[llength $boxes] == 0} {
        error "rails: the block has no met1 rails"
    }
    set checked 0
    foreach inst [$block getInsts] {
        set name [$inst getName]
        if {![$inst isPlaced]} {
            error "rails: $name ([[$inst getMaster] getName]) is not placed"
        }
        set bbox [$inst getBBox]
        set x0 [$bbox xMin]
        set x1 [$bbox xMax]
        set y0 [$bbox yMin]
        set y1 [$bbox yMax]
        if {($y1 - $y0) % 2} {
            error "rails: $name has an odd height, so it has no middle rail"
        }
        set edges [list bottom $y0 middle [expr {($y0 + $y1) / 2}] top $y1]
        foreach {edge y} $edges want $expected {
            set nets [nets_at $boxes $y $x0 $x1]
            if {$nets ne [list $want]} {
                set found [expr {[llength $nets] ? [join $nets ", "] : "no rail"}]
                error "rails: $name ([[$inst getMaster] getName]) has $found on its $edge edge, not $want"
            }
        }
        incr checked
    }
    if {$checked == 0} {
        error "rails: the block has no placed cells"
    }
    return $checked
}
