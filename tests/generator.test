# ======================================================================
# generator.test            a failing cell generator stops the build
# ======================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {
    error "generator.test: PDK_ROOT is not set"
}
set pdk $::env(PDK_ROOT)
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]

# Runs layout/build.tcl on one generator; returns {status gds_written}
proc run_generator {case} {
    global root magicrc
    set out [makeDirectory out_$case]
    set ::env(KISMA_CELL) [file join $root tests cases $case.tcl]
    set ::env(KISMA_OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout build.tcl] </dev/null >& [file join $out log]
    }]
    set gds [file exists [file join $out gds kisma__$case.gds]]
    set f [open [file join $out log]]
    set log [read $f]
    close $f
    removeDirectory out_$case
    return [list $status $gds $log]
}

test generator-1.1 {width of 1.5 sites stops Magic with status 1} -body {
    lassign [run_generator width_off_site] status gds log
    list $status $gds [string match "*not a whole number of sites*" $log]
} -result {1 0 1}

test generator-1.2 {nFET under the minimum width stops Magic} -body {
    lassign [run_generator narrow_nfet] status gds log
    list $status $gds [string match "*W = 0.415 um is below*" $log]
} -result {1 0 1}

test generator-1.3 {nFET at the minimum width builds} -body {
    lassign [run_generator minimum_nfet] status gds log
    list $status $gds
} -result {0 1}

test generator-2.1 {make stops on a failing generator} -setup {
    set tree [makeDirectory tree]
    foreach item {Makefile layout} {
        file copy [file join $root $item] $tree
    }
    file mkdir [file join $tree cells kisma__narrow_nfet]
    file copy [file join $root tests cases narrow_nfet.tcl] \
        [file join $tree cells kisma__narrow_nfet kisma__narrow_nfet.tcl]
} -body {
    set status [catch {
        exec make -C $tree build/gds/kisma__narrow_nfet.gds >& [file join $tree make.out]
    }]
    list $status [file exists [file join $tree build gds kisma__narrow_nfet.gds]] \
        [file exists [file join $tree build lef kisma__narrow_nfet.lef]]
} -cleanup {
    removeDirectory tree
} -result {1 0 0}

cleanupTests
