# ======================================================================
# sized_cell.tcl            a cell generator with sizes from the test
# ======================================================================

array set kisma::override $::env(KISMA_SIZES)
set cell $::env(KISMA_SIZED_CELL)
source [file join [file dirname [info script]] .. .. cells $cell $cell.tcl]
