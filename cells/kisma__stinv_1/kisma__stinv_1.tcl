# ======================================================================
# kisma__stinv_1.tcl        six-transistor Schmitt inverter
# ======================================================================

# The A stacks sit in the lower half: the nFET stack VGND-nmid-Y in the
# lower row, and the pFET stack Y-pmid-VPWR below VPWR, one column to the
# right so that nmid climbs past it. The feedback devices, both gated by
# Y, sit in the upper half: the nFET from nmid to VPWR in the upper row,
# and the pFET from pmid to VGND above VPWR. Every net is a straight li1
# column, so the cell needs five sites.
set wn     [kisma::param wn 0.42]
set wp     [kisma::param wp 0.42]
set wnf    [kisma::param wnf 0.42]
set wpf    [kisma::param wpf 0.42]
set length 0.15
set sites  [kisma::param sites 5]

kisma::begin kisma__stinv_1 $sites {A VGND VNB VPB VPWR Y}

# ------------------------------------------------------------ strips
set n_low  $kisma::ndiff_low
set n_high [kisma::snap [expr {$n_low + $wn}]]
set f_high [kisma::flip $n_low]
set f_low  [kisma::snap [expr {$f_high - $wnf}]]
set p_low  [kisma::snap [expr {$kisma::nwell_low + $kisma::rule(difftap.8)}]]
set p_high [kisma::snap [expr {$p_low + $wp}]]
set q_high [kisma::flip $p_low]
set q_low  [kisma::snap [expr {$q_high - $wpf}]]
kisma::check_strip nfet_01v8_lvt $n_low $n_high
kisma::check_strip nfet_01v8_lvt [kisma::flip $f_high] [kisma::flip $f_low]
kisma::check_strip pfet_01v8 $p_low $p_high
kisma::check_strip pfet_01v8 $q_low $q_high

# The feedback pFET's VGND contact must clear the VPWR rail's li1
set q_reach [kisma::snap [expr {[kisma::rail_edge $kisma::row_height high] + $kisma::rule(li.3) \
    + $kisma::rule(li.5) + $kisma::rule(licon.5c)}]]
if {$q_low < $q_reach - 1e-9 || $q_low - $p_high < $kisma::rule(difftap.3) - 1e-9} {
    error "kisma: kisma__stinv_1: the pFET strips of W = $wp and $wpf um do not fit\
           above and below VPWR"
}

set centres [kisma::gate_centres [list $length 1] 4]
lassign $centres g1 g2 g3 g4
set n_columns [kisma::strip nfet_01v8_lvt $n_low $n_high [list $g1 $g2] [list $length $length] {1 1 1}]
set f_columns [kisma::strip nfet_01v8_lvt $f_low $f_high [list $g1] [list $length] {1 1}]
set p_columns [kisma::strip pfet_01v8 $p_low $p_high [list $g3 $g4] [list $length $length] {1 1 1}]
set q_columns [kisma::strip pfet_01v8 $q_low $q_high [list $g4] [list $length] {1 1}]
kisma::check_right_edge [concat $n_columns $f_columns $p_columns $q_columns]

lassign $n_columns ground n_mid n_out
lassign $f_columns f_supply f_mid
lassign $p_columns p_out p_mid p_supply
lassign $q_columns q_mid q_ground

# ------------------------------------------------------------ rails
# nmid, Y and pmid pass under VPWR
kisma::rails [list [lrange $n_mid 0 1] [lrange $n_out 0 1] [lrange $p_mid 0 1]]
kisma::bands logic

# ------------------------------------------------------------ supplies
kisma::column_li $ground y [kisma::rail_edge 0 low]
kisma::column_li $p_supply y "" $kisma::row_height
kisma::column_li $f_supply y [kisma::rail_edge $kisma::row_height low]
kisma::column_li $q_ground y "" [kisma::rail_edge $kisma::cell_height high]

# ------------------------------------------------------------ stack nodes
foreach {low high} [list $n_mid $f_mid $p_mid $q_mid] {
    kisma::column_li $low y
    kisma::column_li $high y
    kisma::li {*}[kisma::column_link $low $high]
}

# ------------------------------------------------------------ input A
# One poly bar below the pFET stack joins the four A gates. Its contact
# sits above VGND's column, licon.14 clear of the nFET stack, and far
# enough from the left edge that its npc clears a neighbour's by npc.2.
set half_ct    [expr {$kisma::rule(licon.1) / 2.0}]
set a_low      [kisma::snap [expr {max($n_high + $kisma::rule(licon.14), \
    [kisma::column_top $ground] + $kisma::rule(li.3) + $kisma::rule(li.5))}]]
set a_x1       [kisma::snap [expr {max([lindex $ground 0], \
    $kisma::rule(npc.2) / 2.0 + $kisma::rule(licon.15))}]]
set a_x2       [kisma::snap [expr {$a_x1 + $kisma::rule(licon.1)}]]
set a_pad      [kisma::poly_contact [expr {$a_x1 + $half_ct}] \
    [kisma::snap [expr {$a_low + $half_ct}]] y]
lassign $a_pad pad_x1 bar_low - -
set bar_high   [kisma::snap [expr {$bar_low + $kisma::rule(poly.1a)}]]
if {$bar_high > $p_low - $kisma::rule(poly.4) - 1e-9} {
    error "kisma: kisma__stinv_1: no room for the A poly between the stacks"
}
kisma::poly $pad_x1 $bar_low [kisma::snap [expr {$g4 + $length / 2.0}]] $bar_high
foreach centre [list $g1 $g2] {
    kisma::spine $centre $length [kisma::snap [expr {$n_low - $kisma::rule(poly.8)}]] $n_low
    kisma::spine $centre $length $n_high $bar_low
}
foreach centre [list $g3 $g4] {
    kisma::spine $centre $length $bar_high $p_low
    kisma::spine $centre $length $p_high [kisma::snap [expr {$p_high + $kisma::rule(poly.8)}]]
}
set a_li_low [kisma::snap [expr {$a_low - $kisma::rule(li.5)}]]
set a_high   [kisma::rail_clear $kisma::row_height below]
kisma::li $a_x1 $a_li_low $a_x2 $a_high
kisma::pin A locali $a_x1 $a_li_low $a_x2 $a_high input signal

# ------------------------------------------------------------ feedback gate Y
# The Y poly bar lies between the feedback strips, and its contact on
# Y's column keeps licon.9 and psdm.5a from the feedback pFET.
set y_low  [kisma::snap [expr {$q_high + $kisma::rule(licon.9) + $kisma::rule(psd.5a)}]]
set y_x    [kisma::snap [expr {([lindex $n_out 0] + [lindex $n_out 1]) / 2.0}]]
set y_mid  [kisma::snap [expr {$y_low + $half_ct}]]
kisma::poly_contact $y_x $y_mid y
set fb_low  [kisma::snap [expr {$y_mid - $kisma::rule(poly.1a) / 2.0}]]
set fb_high [kisma::snap [expr {$fb_low + $kisma::rule(poly.1a)}]]
if {$fb_high > $f_low - $kisma::rule(poly.4) - 1e-9} {
    error "kisma: kisma__stinv_1: no room for the Y poly between the feedback strips"
}
kisma::poly [kisma::snap [expr {$g1 - $length / 2.0}]] $fb_low \
    [kisma::snap [expr {$g4 + $length / 2.0}]] $fb_high
kisma::spine $g1 $length $fb_high $f_low
kisma::spine $g1 $length $f_high [kisma::snap [expr {$f_high + $kisma::rule(poly.8)}]]
kisma::spine $g4 $length [kisma::snap [expr {$q_low - $kisma::rule(poly.8)}]] $q_low
kisma::spine $g4 $length $q_high $fb_low

# ------------------------------------------------------------ output
# Y climbs from the nFET stack past the pFET stack to its poly contact
set y_top [kisma::snap [expr {$y_low + $kisma::rule(licon.1) + $kisma::rule(li.5)}]]
kisma::column_li $n_out y "" $y_top
kisma::column_li $p_out y
kisma::pin Y locali [lindex $n_out 0] [kisma::column_bottom $n_out] [lindex $n_out 1] $y_top \
    output signal
