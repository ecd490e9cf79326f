# ======================================================================
# kisma__tap_1.tcl          well tap for both wells
# ======================================================================

set width [kisma::begin kisma__tap_1 1 {VGND VPWR} "CORE WELLTAP"]
kisma::rails
kisma::bands tap 0

set x1 0.145
set x2 0.315

# substrate taps in both nFET bands
lassign [kisma::tap_column psubdiff $x1 $x2 0.51 1.01] first last
kisma::li $x1 [kisma::rail_edge 0 low] $x2 [kisma::snap [expr {$last + $kisma::rule(li.5)}]]
lassign [kisma::tap_column psubdiff $x1 $x2 [kisma::flip 1.01] [kisma::flip 0.51]] first last
kisma::li $x1 [kisma::snap [expr {$first - $kisma::rule(li.5)}]] $x2 [kisma::rail_edge $kisma::cell_height high]

# well tap under VPWR
lassign [kisma::tap_column nsubdiff $x1 $x2 2.175 3.265] first last
kisma::li $x1 2.215 $x2 3.225
