# ======================================================================
# kisma__nor3_1.tcl         three-input NOR, double height
# ======================================================================

# The pFET stack runs VPWR-C-B-A-Y about VPWR, and the three nFETs share
# one strip in the lower row. The inputs are contacted in the upper row.
# The nFETs are longer than the minimum because the fs corner sets the
# sizing (study/sizing).
set wn    [kisma::param wn 0.50]
set ln    [kisma::param ln 0.30]
set wp    [kisma::param wp 0.42]
set lp    [kisma::param lp 0.15]
set sites [kisma::param sites 5]

kisma::begin kisma__nor3_1 $sites {A B C VGND VNB VPB VPWR Y}

# ------------------------------------------------------------ strips
set n_low  $kisma::ndiff_low
set n_high [kisma::snap [expr {$n_low + $wn}]]
set p_low  [kisma::snap [expr {$kisma::row_height - $wp / 2.0}]]
set p_high [kisma::snap [expr {$kisma::row_height + $wp / 2.0}]]
kisma::check_strip nfet_01v8_lvt $n_low $n_high
kisma::check_strip pfet_01v8 $p_low $p_high

set centres [kisma::gate_centres [list $ln 1 $lp 0] 3]
set n_columns [kisma::strip nfet_01v8_lvt $n_low $n_high $centres [list $ln $ln $ln] {1 1 1 1}]
set p_columns [kisma::strip pfet_01v8 $p_low $p_high $centres [list $lp $lp $lp] {1 0 0 1}]
kisma::check_right_edge [concat $n_columns $p_columns]

lassign $n_columns ground n_out ground_2 n_out_2
lassign $p_columns supply - - p_out

# ------------------------------------------------------------ rails
set link [kisma::column_span $n_out_2 $p_out]
kisma::rails [list $link]
kisma::bands logic

# ------------------------------------------------------------ sources
kisma::column_li $ground y [kisma::rail_edge 0 low]
kisma::column_li $ground_2 y [kisma::rail_edge 0 low]
kisma::column_li $supply y

# ------------------------------------------------------------ output
# Y climbs from the last nFET drain to the stack's drain, and a strap
# above the middle nFET source joins the other nFET drain
kisma::column_li $n_out_2 y
kisma::column_li $p_out y
kisma::li {*}[kisma::column_link $n_out_2 $p_out]
set strap_low  [kisma::snap [expr {[kisma::column_top $ground_2] + $kisma::rule(li.3)}]]
set strap_high [kisma::snap [expr {$strap_low + $kisma::rule(li.1)}]]
kisma::column_li $n_out y "" $strap_high
kisma::li [lindex $n_out 0] $strap_low [lindex $link 1] $strap_high
kisma::pin Y locali {*}[kisma::column_link $n_out_2 $p_out] output signal

# ------------------------------------------------------------ inputs
set top [kisma::strip_top [list $p_high] $p_columns]
kisma::gate_lines $centres [list [list $n_low $n_high $ln] [list $p_low $p_high $lp]] \
    $lp {C B A} $top
