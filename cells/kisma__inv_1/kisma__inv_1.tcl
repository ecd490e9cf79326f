# ======================================================================
# kisma__inv_1.tcl          inverter, double height
# ======================================================================

# nFET finger in each row, one pFET about VPWR. The fs corner sets the
# nFET at the widest finger that the row holds (study/sizing).
set wn [kisma::snap [expr {$kisma::ndiff_high - $kisma::ndiff_low}]]
set wp 1.28

kisma::begin kisma__inv_1 3 {A VGND VNB VPB VPWR Y}
kisma::rails {{0.635 0.805}}
kisma::bands logic

set gate_x 0.43
set length 0.15
set n_low  $kisma::ndiff_low
set n_high [kisma::snap [expr {$n_low + $wn}]]
set p_low  [kisma::snap [expr {2.72 - $wp / 2.0}]]
set p_high [kisma::snap [expr {2.72 + $wp / 2.0}]]
set endcap [kisma::snap [expr {$n_low - $kisma::rule(poly.8)}]]

# one poly line through all three gates
kisma::poly $gate_x $endcap [expr {$gate_x + $length}] [kisma::flip $endcap]

# gates
kisma::gate nfet_01v8_lvt $gate_x $n_low $n_high $length
kisma::gate nfet_01v8_lvt $gate_x [kisma::flip $n_high] [kisma::flip $n_low] $length
lassign [kisma::gate pfet_01v8 $gate_x $p_low $p_high $length] g1 g2

# sources
set source [kisma::diff_column ndiff $g1 $g2 left $n_low $n_high]
kisma::column_li $source y -0.085
set source [kisma::diff_column ndiff $g1 $g2 left [kisma::flip $n_high] [kisma::flip $n_low]]
kisma::column_li $source y "" 5.525
set source [kisma::diff_column pdiff $g1 $g2 left $p_low $p_high]
kisma::column_li $source y

# drains, joined by one li1 strip through the gap in the VPWR li1
set bottom [kisma::diff_column ndiff $g1 $g2 right $n_low $n_high]
set top [kisma::diff_column ndiff $g1 $g2 right [kisma::flip $n_high] [kisma::flip $n_low]]
kisma::diff_column pdiff $g1 $g2 right $p_low $p_high
set drain [list {*}[lrange $bottom 0 1] [lindex $bottom 2] [lindex $top 3]]
kisma::column_li $drain y
set y_low [kisma::snap [expr {[lindex $bottom 2] - $kisma::rule(li.5)}]]
set y_high [kisma::snap [expr {[lindex $top 3] + $kisma::rule(li.5)}]]
kisma::pin Y locali {*}[lrange $bottom 0 0] $y_low [lindex $bottom 1] $y_high output signal

# input contact beside the lower nFET
kisma::poly [expr {$gate_x + $length}] 1.15 0.925 1.48
kisma::poly_contact 1.06 1.315 y
kisma::li 0.975 0.255 1.145 2.465
kisma::pin A locali 0.975 0.255 1.145 2.465 input signal
