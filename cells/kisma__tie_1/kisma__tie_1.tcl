# ======================================================================
# kisma__tie_1.tcl          constant HI and LO, cross-coupled pair
# ======================================================================

# Each output is a drain, so no gate of the block is tied to a rail.
# The nFET (gate HI) pulls LO down, the pFET (gate LO) pulls HI up.

kisma::begin kisma__tie_1 3 {VGND VNB VPB VPWR HI LO}
kisma::rails
kisma::bands logic

set gate_x 0.43
set length 0.15
set gate_x2 [expr {$gate_x + $length}]
set n_low  $kisma::ndiff_low
set n_high [kisma::snap [expr {$n_low + 0.42}]]
set p_low  1.80
set p_high 2.22

# pull-down, source on the left
kisma::gate nfet_01v8_lvt $gate_x $n_low $n_high $length
set source [kisma::diff_column ndiff $gate_x $gate_x2 left $n_low $n_high]
kisma::column_li $source y [kisma::rail_edge 0 low]
set drain [kisma::diff_column ndiff $gate_x $gate_x2 right $n_low $n_high]
kisma::column_li $drain y

# pull-up, source on the right
kisma::gate pfet_01v8 $gate_x $p_low $p_high $length
set source [kisma::diff_column pdiff $gate_x $gate_x2 right $p_low $p_high]
kisma::column_li $source y "" [kisma::rail_edge $kisma::row_height low]
set drain [kisma::diff_column pdiff $gate_x $gate_x2 left $p_low $p_high]
kisma::column_li $drain y 0.87

# nFET gate to HI
kisma::poly $gate_x [kisma::snap [expr {$n_low - $kisma::rule(poly.8)}]] $gate_x2 $n_low
kisma::poly $gate_x $n_high $gate_x2 1.20
kisma::poly 0.19 0.87 $gate_x2 1.20
kisma::poly_contact 0.325 1.035 y
kisma::li 0.205 0.87 0.41 1.20
kisma::pin HI locali 0.205 0.87 0.375 2.175 output signal

# pFET gate to LO, by a jog to the right
kisma::poly $gate_x $p_high $gate_x2 [kisma::snap [expr {$p_high + $kisma::rule(poly.8)}]]
kisma::poly $gate_x 1.41 $gate_x2 $p_low
kisma::poly $gate_x 1.41 0.925 1.56
kisma::poly_contact 1.06 1.495 y
kisma::li 0.635 0.28 1.145 0.61
kisma::li 0.975 0.28 1.145 1.66
kisma::pin LO locali 0.975 0.28 1.145 1.66 output signal
