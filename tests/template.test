# ======================================================================
# template.test             limits and helpers of the cell template
# ======================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout template.tcl]

# ------------------------------------------------------------ cell width
test width-1.1 {one site} {
    kisma::check_width c 0.46
} 1
test width-1.2 {eight sites} {
    kisma::check_width c 3.68
} 8
test width-1.3 {one grid step past a site} -body {
    kisma::check_width c 0.465
} -returnCodes error -match glob -result {*not a whole number*}
test width-1.4 {one grid step short of two sites} -body {
    kisma::check_width c 0.915
} -returnCodes error -match glob -result {*not a whole number*}
test width-1.5 {garbled width} -body {
    kisma::check_width c 0.4x
} -returnCodes error -match glob -result {*not a positive number*}
test width-1.6 {sites must be a whole number} -body {
    kisma::check_sites c 1.5
} -returnCodes error -match glob -result {*not a whole number of sites*}
test width-1.7 {zero sites} -body {
    kisma::check_sites c 0
} -returnCodes error -match glob -result {*not a whole number of sites*}
test width-1.8 {one site is the least} {
    kisma::check_sites c 1
} 1

# ------------------------------------------------------------ device size
test device-1.1 {nFET at the kit's minimum} {
    kisma::check_device nfet_01v8_lvt 0.42 0.15
} 1
test device-1.2 {nFET width one grid step under the minimum} -body {
    kisma::check_device nfet_01v8_lvt 0.415 0.15
} -returnCodes error -match glob -result {*W = 0.415 um is below*0.42*}
test device-1.3 {nFET length one grid step under the minimum} -body {
    kisma::check_device nfet_01v8_lvt 0.42 0.145
} -returnCodes error -match glob -result {*L = 0.145 um is below*0.15*}
test device-1.4 {pFET at the kit's minimum} {
    kisma::check_device pfet_01v8 0.42 0.15
} 1
test device-1.5 {pFET width under the minimum} -body {
    kisma::check_device pfet_01v8 0.415 0.15
} -returnCodes error -match glob -result {*below*}
test device-1.6 {pFET length under the minimum} -body {
    kisma::check_device pfet_01v8 0.42 0.145
} -returnCodes error -match glob -result {*below*}
test device-1.7 {model the template does not draw} -body {
    kisma::check_device nfet_01v8 0.42 0.15
} -returnCodes error -match glob -result {*not one the template draws*}
test device-1.8 {garbled width} -body {
    kisma::check_device nfet_01v8_lvt 0.4a 0.15
} -returnCodes error -match glob -result {*not a number*}
test device-1.9 {width off the manufacturing grid} -body {
    kisma::check_device nfet_01v8_lvt 0.4225 0.15
} -returnCodes error -match glob -result {*off the 0.005 um grid*}

# ------------------------------------------------------------ helpers
test rails-1.1 {gap in the VPWR li1 leaves li.3 on each side} {
    set kisma::width 1.38
    kisma::rail_pieces {{0.635 0.805}}
} {{0 0.465} {0.975 1.38}}
test rails-1.2 {gaps given out of order} {
    set kisma::width 2.76
    kisma::rail_pieces {{1.5 1.67} {0.635 0.805}}
} {{0 0.465} {0.975 1.330} {1.840 2.76}}
test rails-1.3 {no gap} {
    set kisma::width 0.46
    kisma::rail_pieces {}
} {{0 0.46}}
test rails-2.1 {li1 rail edges about a rail} {
    list [kisma::rail_edge 0 low] [kisma::rail_edge 5.44 high]
} {-0.085 5.525}
test rails-2.2 {a separate li1 shape stays li.3 clear of the rail} {
    list [kisma::rail_clear 0 above] [kisma::rail_clear 2.72 below]
} {0.255 2.465}
test grid-1.1 {a coordinate off the 0.005 um grid is refused} -body {
    set kisma::cell grid_case
    kisma::box_um 0.0025 0 0.46 5.44
} -returnCodes error -match glob -result {*grid_case: coordinate 0.0025 um is off the 0.005 um grid*}
test hints-1.1 {hints are written in 0.01 um} {
    kisma::hint_value {{0 0 0.46 1.14}}
} {0 0 46 114}
test flip-1.1 {mirror about the cell's middle} {
    kisma::flip 0.235
} 5.205

test site-1.1 {SITE definition goes ahead of the MACRO} -setup {
    set dir [makeDirectory site]
    set raw [file join $dir raw.lef]
    set f [open $raw w]
    puts $f "VERSION 5.7 ;\nMACRO x\n  SITE kisma_dh ;\nEND x\nEND LIBRARY"
    close $f
} -body {
    kisma::insert_site $raw [file join $dir out.lef]
    set f [open [file join $dir out.lef]]
    set text [read $f]
    close $f
    set site [string first "SITE kisma_dh\n  CLASS CORE ;\n  SYMMETRY X ;\n  SIZE 0.460 BY 5.440 ;\nEND kisma_dh" $text]
    set macro [string first "MACRO x" $text]
    list [expr {$site > 0}] [expr {$site < $macro}] [string match "VERSION 5.7 ;*" $text]
} -cleanup {
    removeDirectory site
} -result {1 1 1}
test site-1.2 {a LEF with no MACRO is refused} -setup {
    set dir [makeDirectory site2]
    set raw [file join $dir raw.lef]
    set f [open $raw w]
    puts $f "VERSION 5.7 ;"
    close $f
} -body {
    kisma::insert_site $raw [file join $dir out.lef]
} -cleanup {
    removeDirectory site2
} -returnCodes error -match glob -result {*holds no MACRO*}

cleanupTests
