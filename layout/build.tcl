# ======================================================================
# build.tcl                 batch Magic driver for one cell generator
# ======================================================================

# Magic exits 0 after an error in a script, so the generator runs under
# catch and any error leaves with status 1.
if {[catch {
    source [file join [file dirname [info script]] template.tcl]
    set generator $::env(KISMA_CELL)
    set outdir $::env(KISMA_OUT)
    source $generator
    kisma::finish $outdir
} message]} {
    puts stderr "build.tcl: $message"
    exit 1
}
exit 0
