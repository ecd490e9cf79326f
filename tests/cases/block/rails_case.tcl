# ======================================================================
# rails_case.tcl            one rail check case on a drawn database
# ======================================================================
#
# usage: RAIL_CASE=NAME openroad -exit -no_init rails_case.tcl
#
# Two inverters sit side by side at x = 0 and 1.38 um. Each case draws the
# met1 rails of both in its own way, and the script prints the result of
# rails::check as "PASS n" or "FAIL message".

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root block rails.tcl]

read_lef [file join $::env(PLATFORM_DIR) lef sky130_fd_sc_hd.tlef]
read_lef $::env(INV_LEF)

set db     [ord::get_db]
set chip   [odb::dbChip_create $db [$db getTech]]
set block  [odb::dbBlock_create $chip rails_case]
set master [$db findMaster kisma__inv_1]
set met1   [[$db getTech] findLayer met1]

set width  1380
set height 5440
set half   240

foreach {name x} {u0 0 u1 1380} {
    set inst [odb::dbInst_create $block $master $name]
    $inst setLocation $x 0
    $inst setPlacementStatus PLACED
}

# rails: list of {net y xmin xmax}
proc draw {rails} {
    set nets [dict create]
    foreach rail $rails {
        lassign $rail name y xmin xmax
        if {![dict exists $nets $name]} {
            set net [odb::dbNet_create $::block $name]
            $net setSpecial
            dict set nets $name [odb::dbSWire_create $net ROUTED]
        }
        odb::dbSBox_create [dict get $nets $name] $::met1 \
            $xmin [expr {$y - $::half}] $xmax [expr {$y + $::half}] STRIPE
    }
}

set right [expr {2 * $width}]
set good [list [list VGND 0 0 $right] [list VPWR 2720 0 $right] [list VGND $height 0 $right]]

switch -- $::env(RAIL_CASE) {
    good {
        draw $good
    }
    bottom_vpwr {
        draw [list {VPWR 0 0 2760} {VPWR 2720 0 2760} {VGND 5440 0 2760}]
    }
    top_vpwr {
        draw [list {VGND 0 0 2760} {VPWR 2720 0 2760} {VPWR 5440 0 2760}]
    }
    middle_vgnd {
        draw [list {VGND 0 0 2760} {VGND 2720 0 2760} {VGND 5440 0 2760}]
    }
    short_rail {
        # The top rail stops one database unit short of u1's right edge
        draw [list {VGND 0 0 2760} {VPWR 2720 0 2760} {VGND 5440 0 2759}]
    }
    shifted_240 {
        # The top rail's lower edge lies on the cell's top edge
        draw [list {VGND 0 0 2760} {VPWR 2720 0 2760} {VGND 5680 0 2760}]
    }
    shifted_241 {
        draw [list {VGND 0 0 2760} {VPWR 2720 0 2760} {VGND 5681 0 2760}]
    }
    split_same_net {
        # A second VGND piece over part of u1's top edge is the same net
        draw [concat $good [list {VGND 5440 1380 2000}]]
    }
    two_nets {
        draw [concat $good [list {VPWR 5440 1380 2760}]]
    }
    no_rails {
    }
    met2_only {
        set net [odb::dbNet_create $block VGND]
        $net setSpecial
        set swire [odb::dbSWire_create $net ROUTED]
        odb::dbSBox_create $swire [[$db getTech] findLayer met2] 0 -240 2760 240 STRIPE
    }
    unplaced {
        draw $good
        [$block findInst u1] setPlacementStatus NONE
    }
    default {
        puts "FAIL unknown case $::env(RAIL_CASE)"
        exit 1
    }
}

if {[catch {rails::check $block} result]} {
    puts "FAIL $result"
} else {
    puts "PASS $result"
}
