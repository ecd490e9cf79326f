# ======================================================================
# flow.tcl                  OpenROAD place and route of the test block
# ======================================================================
#
# usage: openroad -exit -no_init -threads 1 block/flow.tcl
#
# Environment: BLOCK_NETLIST (Verilog), BLOCK_LEF (cell LEF files),
# BLOCK_OUT (folder), PLATFORM_DIR (sky130hd platform of the flow scripts).
# BLOCK_STOP_AFTER=rails ends the run after the rail check.

set flow_start [clock milliseconds]
set here [file dirname [file normalize [info script]]]
source [file join $here rails.tcl]

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        fail "$name is not set"
    }
    return $default
}

# ------------------------------------------------------------ settings
set netlist   [setting BLOCK_NETLIST]
set cell_lefs [setting BLOCK_LEF]
set out       [setting BLOCK_OUT]
set platform  [setting PLATFORM_DIR]
set stop_after [setting BLOCK_STOP_AFTER route]
if {$stop_after ni {rails route}} {
    fail "BLOCK_STOP_AFTER must be rails or route, not $stop_after"
}
set top       kisma_block

# Two tap pitches wide and six double-height rows high
set die_area  {0 0 64.40 43.52}
set core_area {4.60 5.44 59.80 38.08}

set tech_lef [file join $platform lef sky130_fd_sc_hd.tlef]
foreach path [list $netlist $tech_lef {*}$cell_lefs \
        [file join $platform make_tracks.tcl] [file join $platform setRC.tcl]] {
    if {![file readable $path]} {
        fail "no file $path"
    }
}
file mkdir $out

# ------------------------------------------------------------ design
read_lef $tech_lef
foreach lef $cell_lefs {
    read_lef $lef
}
# A cell that no LEF defines stops link_design (ORD-2013)
read_verilog $netlist
link_design $top
set block [ord::get_db_block]
if {[llength [$block getInsts]] == 0} {
    fail "$top has no cells"
}

# ------------------------------------------------------------ floorplan
initialize_floorplan -site unithd -additional_sites kisma_dh \
    -die_area $die_area -core_area $core_area
source [file join $platform make_tracks.tcl]
place_pins -hor_layers met3 -ver_layers met2

# pdngen reads a kisma_dh row as a single-height row and would put VPWR
# on every second double-height boundary, a VGND edge of the cells. The
# rails are therefore built on the unithd rows alone.
set double_rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "kisma_dh"} {
        lappend double_rows [list [$row getName] [$row getSite] {*}[$row getOrigin] \
            [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
}
if {[llength $double_rows] == 0} {
    fail "initialize_floorplan made no kisma_dh rows"
}

# ------------------------------------------------------------ power grid
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.600 -pitch 27.140 -offset 13.570
add_pdn_stripe -grid grid -layer met5 -width 1.600 -pitch 27.200 -offset 13.600
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# ------------------------------------------------------------ rows
# The filler and the tap inserter would try to fill unithd rows with
# double-height cells.
foreach row [$block getRows] {
    odb::dbRow_destroy $row
}
foreach row $double_rows {
    odb::dbRow_create $block {*}$row
}

# ------------------------------------------------------------ taps
# -distance is half the in-row pitch
tapcell -distance 14 -tapcell_master kisma__tap_1 -endcap_master kisma__tap_1

# ------------------------------------------------------------ placement
global_placement -density 0.6
detailed_placement
filler_placement {kisma__fill_8 kisma__fill_4 kisma__fill_2 kisma__fill_1}
check_placement -verbose

if {[catch {rails::check $block} checked]} {
    fail $checked
}
puts "block: rails VGND, VPWR, VGND at $checked of $checked cells"
if {$stop_after eq "rails"} {
    write_db [file join $out rails.odb]
    exit 0
}

# ------------------------------------------------------------ routing
source [file join $platform setRC.tcl]
set_routing_layers -signal met1-met5
global_route
detailed_route \
    -output_drc [file join $out route_drc.rpt] -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "detailed_route left $violations violations, see [file join $out route_drc.rpt]"
}

write_db  [file join $out final.odb]
write_def [file join $out final.def]

# ------------------------------------------------------------ report
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set die [$block getDieArea]
set core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set counts [dict create]
set cell_um2 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    if {![string match kisma__fill_* [$master getName]]} {
        set cell_um2 [expr {$cell_um2 + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
# Routed length of every signal net, one line each
set lengths [file join $out wire_length.txt]
report_wire_length -net * -detailed_route -file $lengths
set wire_um 0.0
set wired 0
set f [open $lengths]
foreach line [split [read $f] \n] {
    if {[regexp {^drt: (\S+) ([0-9.]+) ([0-9]+)\s*$} $line -> net length pins]} {
        set wire_um [expr {$wire_um + $length}]
        incr wired
    } elseif {[string trim $line] ne "" && ![string match "tool net*" $line]} {
        fail "unread line in $lengths: $line"
    }
}
close $f
if {$wired == 0} {
    fail "no routed net in $lengths"
}
set lines [list \
    [format "%-22s %.2f x %.2f um" die [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]] \
    [format "%-22s %.2f x %.2f um" core [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}]] \
    [format "%-22s %.1f %%" utilisation [expr {100.0 * $cell_um2 / $core_um2}]] \
    [format "%-22s %.1f um in %d nets" "signal wire length" $wire_um $wired] \
    [format "%-22s %d" "route violations" $violations] \
    [format "%-22s %d" "rails checked" $checked]]
foreach name [lsort [dict keys $counts]] {
    lappend lines [format "%-22s %d" $name [dict get $counts $name]]
}
lappend lines [format "%-22s %.1f s" "OpenROAD time" [expr {([clock milliseconds] - $flow_start) / 1000.0}]]
set f [open [file join $out report.txt] w]
puts $f [join $lines \n]
close $f
puts [join $lines \n]
