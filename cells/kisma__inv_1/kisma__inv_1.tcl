# ======================================================================
# kisma__inv_1.tcl          inverter, double height
# ======================================================================

# nFET finger in each row, one pFET about VPWR. The fs corner sets the
# nFET at the widest finger that the row holds (study/sizing).
set wn [kisma::snap [expr {$kisma::ndiff_high - $kisma::ndiff_low}]]
set wp 1.28

kisma::begin kisma__inv_1 3 {A VGND VNB VPB VPWR Y}

# ------------------------------------------------------------ columns
set gate_x  0.43
set length  0.15
set gate_x2 [kisma::snap [expr {$gate_x + $length}]]
set drain_x1 [kisma::snap [expr {$gate_x2 + $kisma::rule(licon.11)}]]
set drain_x2 [kisma::snap [expr {$drain_x1 + $kisma::rule(licon.1)}]]
set input_x1 [kisma::snap [expr {$drain_x2 + $kisma::rule(li.3)}]]
set input_x2 [kisma::snap [expr {$input_x1 + $kisma::rule(li.1)}]]

kisma::rails [list [list $drain_x1 $drain_x2]]
kisma::bands logic

# ------------------------------------------------------------ devices
set n_low  $kisma::ndiff_low
set n_high [kisma::snap [expr {$n_low + $wn}]]
set p_low  [kisma::snap [expr {$kisma::row_height - $wp / 2.0}]]
set p_high [kisma::snap [expr {$kisma::row_height + $wp / 2.0}]]
set endcap [kisma::snap [expr {$n_low - $kisma::rule(poly.8)}]]

# one poly line through all three gates
kisma::poly $gate_x $endcap $gate_x2 [kisma::flip $endcap]
kisma::gate nfet_01v8_lvt $gate_x $n_low $n_high $length
kisma::gate nfet_01v8_lvt $gate_x [kisma::flip $n_high] [kisma::flip $n_low] $length
kisma::gate pfet_01v8 $gate_x $p_low $p_high $length

# ------------------------------------------------------------ sources
set source [kisma::diff_column ndiff $gate_x $gate_x2 left $n_low $n_high]
kisma::column_li $source y [kisma::rail_edge 0 low]
set source [kisma::diff_column ndiff $gate_x $gate_x2 left [kisma::flip $n_high] [kisma::flip $n_low]]
kisma::column_li $source y "" [kisma::rail_edge $kisma::cell_height high]
set source [kisma::diff_column pdiff $gate_x $gate_x2 left $p_low $p_high]
kisma::column_li $source y

# ------------------------------------------------------------ output
# The drains share one li1 strip, which passes the gap in the VPWR li1
set bottom [kisma::diff_column ndiff $gate_x $gate_x2 right $n_low $n_high]
set top [kisma::diff_column ndiff $gate_x $gate_x2 right [kisma::flip $n_high] [kisma::flip $n_low]]
kisma::diff_column pdiff $gate_x $gate_x2 right $p_low $p_high
set y_low  [kisma::snap [expr {[lindex $bottom 2] - $kisma::rule(li.5)}]]
set y_high [kisma::snap [expr {[lindex $top 3] + $kisma::rule(li.5)}]]
kisma::li $drain_x1 $y_low $drain_x2 $y_high
kisma::pin Y locali $drain_x1 $y_low $drain_x2 $y_high output signal

# ------------------------------------------------------------ input
# Poly contact licon.14 above the lower nFET, reached by a poly branch
set contact_y [kisma::snap [expr {$n_high + $kisma::rule(licon.14) + $kisma::rule(licon.1) / 2.0}]]
set pad [kisma::poly_contact [expr {($input_x1 + $input_x2) / 2.0}] $contact_y y]
kisma::poly $gate_x2 [lindex $pad 1] [lindex $pad 0] [lindex $pad 3]
set a_low  [kisma::rail_clear 0 above]
set a_high [kisma::rail_clear $kisma::row_height below]
kisma::li $input_x1 $a_low $input_x2 $a_high
kisma::pin A locali $input_x1 $a_low $input_x2 $a_high input signal
