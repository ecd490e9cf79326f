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

# Runs a cell's own generator with some sizes replaced
proc run_sized {cell sizes} {
    global root magicrc
    set out [makeDirectory out_sized]
    set ::env(KISMA_CELL) [file join $root tests cases sized_cell.tcl]
    set ::env(KISMA_SIZED_CELL) $cell
    set ::env(KISMA_SIZES) $sizes
    set ::env(KISMA_OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout build.tcl] </dev/null >& [file join $out log]
    }]
    set gds [file exists [file join $out gds $cell.gds]]
    set f [open [file join $out log]]
    set log [read $f]
    close $f
    removeDirectory out_sized
    return [list $status $gds $log]
}

# ------------------------------------------------------------ stacks
test generator-3.1 {NAND3 stack nFET just under the minimum width} -body {
    lassign [run_sized kisma__nand3_1 {wn 0.415}] status gds log
    list $status $gds [string match "*nfet_01v8_lvt W = 0.415 um is below the kit's minimum*" $log]
} -result {1 0 1}

test generator-3.2 {NAND3 stack nFET at the minimum width builds} -body {
    lassign [run_sized kisma__nand3_1 {wn 0.42}] status gds log
    list $status $gds
} -result {0 1}

test generator-3.3 {NOR3 stack pFET just under the minimum width} -body {
    lassign [run_sized kisma__nor3_1 {wp 0.415}] status gds log
    list $status $gds [string match "*pfet_01v8 W = 0.415 um is below the kit's minimum*" $log]
} -result {1 0 1}

test generator-3.4 {NOR3 stack pFET at the minimum width builds} -body {
    lassign [run_sized kisma__nor3_1 {wp 0.42}] status gds log
    list $status $gds
} -result {0 1}

test generator-3.5 {NOR3 stack pFET just under the minimum length} -body {
    lassign [run_sized kisma__nor3_1 {lp 0.145}] status gds log
    list $status $gds [string match "*pfet_01v8 L = 0.145 um is below the kit's minimum*" $log]
} -result {1 0 1}

test generator-3.6 {NAND3 stack nFET just wider than the row} -body {
    lassign [run_sized kisma__nand3_1 {wn 0.79}] status gds log
    list $status $gds [string match "*W = 0.790 um is over the 0.785 um that a row holds*" $log]
} -result {1 0 1}

# ------------------------------------------------------------ width
test generator-4.1 {NAND3 on 4.5 sites} -body {
    lassign [run_sized kisma__nand3_1 {sites 4.5}] status gds log
    list $status $gds [string match "*4.5 is not a whole number of sites*" $log]
} -result {1 0 1}

test generator-4.2 {NOR3 one site narrower than its devices need} -body {
    lassign [run_sized kisma__nor3_1 {sites 4}] status gds log
    list $status $gds [string match "*the devices need 5 sites*" $log]
} -result {1 0 1}

test generator-4.3 {NAND3 one site narrower than its devices need} -body {
    lassign [run_sized kisma__nand3_1 {sites 4}] status gds log
    list $status $gds [string match "*the devices need 5 sites*" $log]
} -result {1 0 1}

test generator-4.4 {NAND3 one site wider than it needs builds} -body {
    lassign [run_sized kisma__nand3_1 {sites 6}] status gds log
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
