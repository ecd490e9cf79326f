# ======================================================================
# kisma__nand3_1.tcl        three-input NAND, double height
# ======================================================================

# The nFET stack runs VGND-C-B-A-Y in the lower row, and the three pFETs
# share one strip about VPWR. The inputs are contacted in the upper row.
# The pFETs are longer than the minimum because the fs corner sets the
# sizing (study/sizing).
set wn    [kisma::param wn 0.42]
set ln    [kisma::param ln 0.15]
set wp    [kisma::param wp 0.50]
set lp    [kisma::param lp 0.22]
set sites [kisma::param sites 5]

kisma::begin kisma__nand3_1 $sites {A B C VGND VNB VPB VPWR Y}

# ------------------------------------------------------------ strips
set n_low  $kisma::ndiff_low
set n_high [kisma::snap [expr {$n_low + $wn}]]
set p_low  [kisma::snap [expr {$kisma::row_height - $wp / 2.0}]]
set p_high [kisma::snap [expr {$kisma::row_height + $wp / 2.0}]]
kisma::check_strip nfet_01v8_lvt $n_low $n_high
kisma::check_strip pfet_01v8 $p_low $p_high

set centres [kisma::gate_centres [list $ln 0 $lp 1] 3]
set n_columns [kisma::strip nfet_01v8_lvt $n_low $n_high $centres [list $ln $ln $ln] {1 0 0 1}]
set p_columns [kisma::strip pfet_01v8 $p_low $p_high $centres [list $lp $lp $lp] {1 1 1 1}]
kisma::check_right_edge [concat $n_columns $p_columns]

lassign $n_columns ground - - n_out
lassign $p_columns supply p_out supply_2 p_out_2

# ------------------------------------------------------------ rails
set link [kisma::column_span $n_out $p_out_2]
kisma::rails [list [lrange $p_out 0 1] $link]
kisma::bands logic

# ------------------------------------------------------------ sources
kisma::column_li $ground y [kisma::rail_edge 0 low]
kisma::column_li $supply y
kisma::column_li $supply_2 y

# ------------------------------------------------------------ output
# Y climbs from the stack's drain to the pFET drains, and a strap under
# the middle pFET source joins the other pFET drain
kisma::column_li $n_out y
kisma::column_li $p_out_2 y
kisma::li {*}[kisma::column_link $n_out $p_out_2]
set strap_high [kisma::snap [expr {[kisma::column_bottom $supply_2] - $kisma::rule(li.3)}]]
set strap_low  [kisma::snap [expr {$strap_high - $kisma::rule(li.1)}]]
kisma::column_li $p_out y $strap_low
kisma::li [lindex $p_out 0] $strap_low [lindex $link 1] $strap_high
kisma::pin Y locali {*}[kisma::column_link $n_out $p_out_2] output signal

# ------------------------------------------------------------ inputs
set top [kisma::strip_top [list $p_high] $p_columns]
kisma::gate_lines $centres [list [list $n_low $n_high $ln] [list $p_low $p_high $lp]] \
    $ln {C B A} $top
