# ======================================================================
# kisma__dfrlc_1.tcl        master-slave flop with active-low clear
# ======================================================================

# The lower half holds the clock inverters and the master, the upper
# half the slave and the output inverter. Each latch pairs its input gate
# with its feedback gate so that every clock poly carries one phase from
# the lower nFET row to the upper one: clkn on column X, clkp on column Y.
# m2 and RESET_B climb to the upper half on the poly of their lower
# gates, through a space left free in the upper pFET row.
set sites [kisma::param sites 13]
set ln    0.15
set lp    [kisma::param lp 0.20]
set lc    [kisma::param lc 0.18]

kisma::begin kisma__dfrlc_1 $sites {CLK D RESET_B VGND VNB VPB VPWR Q}

namespace eval dfr {
    variable half_ct [expr {$kisma::rule(licon.1) / 2.0}]
}

# ------------------------------------------------------------ helpers
# Upper-half y from its lower-half mirror
proc dfr::up {y} {
    return [kisma::flip $y]
}

proc dfr::li {x1 y1 x2 y2} {
    kisma::li [kisma::snap [expr {min($x1, $x2)}]] [kisma::snap [expr {min($y1, $y2)}]] \
        [kisma::snap [expr {max($x1, $x2)}]] [kisma::snap [expr {max($y1, $y2)}]]
}

proc dfr::m1 {x1 y1 x2 y2} {
    kisma::paint_rect metal1 [kisma::snap [expr {min($x1, $x2)}]] [kisma::snap [expr {min($y1, $y2)}]] \
        [kisma::snap [expr {max($x1, $x2)}]] [kisma::snap [expr {max($y1, $y2)}]]
}

# mcon centred at (x, y), met1 wider along x
proc dfr::mcon {x y} {
    variable half_ct
    kisma::paint_rect viali [kisma::snap [expr {$x - $half_ct}]] [kisma::snap [expr {$y - $half_ct}]] \
        [kisma::snap [expr {$x + $half_ct}]] [kisma::snap [expr {$y + $half_ct}]]
    m1 [expr {$x - $half_ct - 0.06}] [expr {$y - $half_ct - 0.03}] \
        [expr {$x + $half_ct + 0.06}] [expr {$y + $half_ct + 0.03}]
    li [expr {$x - $half_ct}] [expr {$y - $half_ct}] [expr {$x + $half_ct}] [expr {$y + $half_ct}]
}

# Horizontal met1 run at y from x1 to x2, mcon at both ends
proc dfr::run {y x1 x2} {
    variable half_ct
    mcon $x1 $y
    mcon $x2 $y
    m1 [expr {$x1 - $half_ct - 0.06}] [expr {$y - $half_ct - 0.03}] \
        [expr {$x2 + $half_ct + 0.06}] [expr {$y + $half_ct + 0.03}]
}

# Poly contact centred at (x, y), joined to the gate at centre gx by a
# poly branch, with its li1 pad
proc dfr::pc {x y gx} {
    variable half_ct
    set pad [kisma::poly_contact $x $y y]
    lassign $pad px1 py1 px2 py2
    set gx1 [kisma::snap [expr {$gx - 0.075}]]
    set gx2 [kisma::snap [expr {$gx + 0.075}]]
    if {$px1 > $gx1} {
        kisma::poly $gx1 $py1 $px2 $py2
    } elseif {$px2 < $gx2} {
        kisma::poly $px1 $py1 $gx2 $py2
    }
    li [expr {$x - $half_ct}] [expr {$y - $half_ct - 0.08}] \
        [expr {$x + $half_ct}] [expr {$y + $half_ct + 0.08}]
}

# ------------------------------------------------------------ rows
# The pFET strips keep 0.48 um apart across VPWR, so that the endcaps of
# a lower and an upper gate on one column clear poly.2.
set n_low  $kisma::ndiff_low
set n_high [kisma::snap [expr {$n_low + 0.42}]]
set p_high [kisma::snap [expr {$kisma::row_height - 0.24}]]
set p_low  [kisma::snap [expr {$p_high - 0.42}]]
kisma::check_strip nfet_01v8_lvt $n_low $n_high
kisma::check_strip pfet_01v8 $p_low $p_high
set u_n_low  [dfr::up $n_high]
set u_n_high [dfr::up $n_low]
set u_p_low  [dfr::up $p_high]
set u_p_high [dfr::up $p_low]

# ------------------------------------------------------------ columns
# Lower: clock inverters A and B, then the master: X (clkn), Y (clkp),
# Fi (m2), M1 (RESET_B), M0 (m1). Upper: G2 (RESET_B), G1 (s2), then X
# and Y again for the slave, then S0 and Q (both s1).
set xA  0.49
set xB  1.06
set xX  2.06
set xY  3.065
set xFi 4.085
set xM1 4.75
set xM0 5.25
set xG2 0.51
set xG1 1.01
set xS0 5.00
set xQ  5.48
set xRB 4.485

# ------------------------------------------------------------ lower devices
# The contact places of each strip are given as x of the contact's left
# edge, so that every net keeps a column of its own through the middle.
proc dfr::strip {model y1 y2 centres lengths places} {
    set columns {}
    set count [llength $centres]
    set diff [dict get {nfet_01v8_lvt ndiff pfet_01v8 pdiff} $model]
    set contact [dict get {ndiff ndiffc pdiff pdiffc} $diff]
    set left [kisma::snap [expr {[lindex $places 0] - $kisma::rule(licon.5a)}]]
    set last [lindex $places end]
    set right [kisma::snap [expr {$last + $kisma::rule(licon.1) + $kisma::rule(licon.5a)}]]
    kisma::paint_rect $diff $left $y1 $right $y2
    foreach centre $centres length $lengths {
        set x1 [kisma::snap [expr {$centre - $length / 2.0}]]
        kisma::gate $model $x1 $y1 $y2 $length
    }
    foreach place $places {
        if {$place eq "-"} {
            lappend columns {}
            continue
        }
        lassign [kisma::contact_stack $contact $place $y1 $y2] first last
        lappend columns [list $place [kisma::snap [expr {$place + $kisma::rule(licon.1)}]] $first $last]
    }
    return $columns
}

set clock_n [dfr::strip nfet_01v8_lvt $n_low $n_high [list $xA $xB] [list $ln $ln] {0.175 0.69 1.205}]
set clock_p [dfr::strip pfet_01v8 $p_low $p_high [list $xA $xB] [list $lc $lc] {0.175 0.69 1.205}]
set master_n [dfr::strip nfet_01v8_lvt $n_low $n_high [list $xX $xY $xFi $xM1 $xM0] \
    [list $ln $ln $ln $ln $ln] {1.725 2.50 3.75 4.415 - 5.415}]
dfr::strip pfet_01v8 $p_low $p_high [list $xX $xY] [list $lp $lp] {1.725 2.50 3.23}
set nand_p [dfr::strip pfet_01v8 $p_low $p_high [list $xFi $xM1 $xM0] [list $lp $lp $lp] {3.75 4.415 4.915 5.415}]

lassign $clock_n - gnd_a -
lassign $clock_p - pwr_a -
lassign $master_n - - - gnd_m
lassign $nand_p - pwr_m - pwr_m2

# ------------------------------------------------------------ upper devices
set slave_n [dfr::strip nfet_01v8_lvt $u_n_low $u_n_high [list $xG2 $xG1 $xX $xY] \
    [list $ln $ln $ln $ln] {0.175 - 1.19 2.50 3.23}]
set nand_up [dfr::strip pfet_01v8 $u_p_low $u_p_high [list $xG2 $xG1] [list $lp $lp] {0.175 0.675 1.19}]
dfr::strip pfet_01v8 $u_p_low $u_p_high [list $xX $xY] [list $lp $lp] {1.725 2.50 3.23}
set out_n [dfr::strip nfet_01v8_lvt $u_n_low $u_n_high [list $xS0 $xQ] [list $ln $ln] {4.675 5.155 5.635}]
# The S0 strip sits 0.1 um higher than the others, so that its endcaps
# clear the RESET_B jog below them
set o_p_low  [kisma::snap [expr {$u_p_low + 0.10}]]
set o_p_high [kisma::snap [expr {$u_p_high + 0.10}]]
set out_p [dfr::strip pfet_01v8 $o_p_low $o_p_high [list $xS0 $xQ] [list $lp $lp] {4.675 5.155 5.635}]

lassign $slave_n gnd_s
lassign $nand_up - pwr_s
lassign $out_n - gnd_o
lassign $out_p - pwr_o

kisma::check_right_edge [concat $master_n $nand_p $out_n $out_p]

# ------------------------------------------------------------ rails and bands
kisma::rails
kisma::bands logic

# ------------------------------------------------------------ supplies
foreach column [list $gnd_a $gnd_m] {
    kisma::column_li $column y [kisma::rail_edge 0 low]
}
foreach column [list $pwr_a $pwr_m $pwr_m2] {
    kisma::column_li $column y "" $kisma::row_height
}
foreach column [list $gnd_s $gnd_o] {
    kisma::column_li $column y "" [kisma::rail_edge $kisma::cell_height high]
}
foreach column [list $pwr_s $pwr_o] {
    kisma::column_li $column y $kisma::row_height
}

# ------------------------------------------------------------ poly lines
# Endcaps keep each gate's own length for poly.8, and 0.15 um spines join
# the gates of one line.
proc dfr::line {x segments {top ""}} {
    set below ""
    foreach segment $segments {
        lassign $segment y1 y2 length
        set x1 [kisma::snap [expr {$x - $length / 2.0}]]
        set x2 [kisma::snap [expr {$x1 + $length}]]
        kisma::poly $x1 [kisma::snap [expr {$y1 - $kisma::rule(poly.8)}]] $x2 $y1
        kisma::poly $x1 $y2 $x2 [kisma::snap [expr {$y2 + $kisma::rule(poly.8)}]]
        if {$below ne ""} {
            kisma::spine $x 0.15 $below $y1
        }
        set below $y2
    }
    if {$top ne ""} {
        kisma::spine $x 0.15 $below $top
    }
}

set lower_n [list $n_low $n_high $ln]
set lower_p [list $p_low $p_high $lp]
set upper_p [list $u_p_low $u_p_high $lp]
set upper_n [list $u_n_low $u_n_high $ln]
dfr::line $xA [list $lower_n [list $p_low $p_high $lc]]
dfr::line $xB [list $lower_n [list $p_low $p_high $lc]]
dfr::line $xX [list $lower_n $lower_p $upper_p $upper_n]
dfr::line $xY [list $lower_n $lower_p $upper_p $upper_n]
dfr::line $xFi [list $lower_n $lower_p] [dfr::up 1.60]
dfr::line $xM0 [list $lower_n $lower_p]
dfr::line $xG2 [list $upper_p $upper_n]
dfr::line $xG1 [list $upper_p $upper_n]
dfr::line $xS0 [list [list $o_p_low $o_p_high $lp] $upper_n]
dfr::line $xQ [list [list $o_p_low $o_p_high $lp] $upper_n]

# RESET_B leaves the lower pFET and jogs left in the rail's gap, clear of
# the Fi line, so that it climbs past the S0 strip. The jog runs poly.4
# above the pFET strip, beside the M1 endcap rather than on top of it,
# because its corner must clear the S0 endcap above by poly.2.
dfr::line $xM1 [list $lower_n $lower_p]
set jog_low  [kisma::snap [expr {$p_high + $kisma::rule(poly.4)}]]
set jog_high [kisma::snap [expr {$jog_low + 0.15}]]
kisma::poly [kisma::snap [expr {$xRB - 0.075}]] $jog_low [kisma::snap [expr {$xM1 + 0.05}]] $jog_high
kisma::spine $xRB 0.15 $jog_low [dfr::up 0.93]

# ------------------------------------------------------------ lower routing
# Rows for poly contacts and met1 runs in the lower half; the upper half
# uses the same rows mirrored.
set row_l  1.015
set row_h  1.55
set run_d  0.495
set run_s  1.385
set run_p  2.225

# clkn: A's drains, B's gate, and column X by met1
dfr::li 0.175 0.28 0.345 2.435
dfr::pc 0.95 $row_h $xB
dfr::li 0.175 1.655 1.035 1.825
dfr::pc 2.245 $row_h $xX
dfr::li 2.16 1.385 2.33 1.875
dfr::run 1.79 0.26 2.245

# clkp: B's drains and column Y
dfr::li 1.205 0.28 1.375 2.435
dfr::pc 2.925 $row_l $xY
dfr::run $row_l 1.29 2.925

# CLK
dfr::pc 0.64 0.945 $xA
dfr::li 0.555 0.78 0.725 1.215
kisma::pin CLK locali 0.555 0.78 0.725 1.215 input signal

# D: the gates' nFET and pFET sides meet on the bottom run
dfr::li 1.725 0.28 1.895 0.70
dfr::li 3.23 0.41 3.40 2.435
dfr::run $run_d 1.81 3.315
kisma::pin D locali 3.23 0.41 3.40 2.435 input signal

# m1: the gates' common drain and M0's gate
dfr::li 2.50 0.28 2.67 2.435
dfr::pc 5.50 $row_h $xM0
dfr::li 5.415 1.30 5.585 1.715
dfr::run $run_s 2.585 5.50

# mf: the feedback inverter's drains and the master pFET gate's far side
dfr::li 3.75 0.28 3.92 2.435
dfr::li 1.725 2.0 1.895 2.435
dfr::run $run_p 1.81 3.835

# m2: NAND drains and the Fi gate, which carries m2 to the upper half
dfr::li 4.915 0.93 5.085 2.435
dfr::li 5.415 0.28 5.585 1.10
dfr::pc 4.295 $row_l $xFi
dfr::li 4.21 0.93 5.585 1.10

# ------------------------------------------------------------ upper routing
proc dfr::uli {x1 y1 x2 y2} {
    li $x1 [dfr::up $y1] $x2 [dfr::up $y2]
}
proc dfr::urun {y x1 x2} {
    run [dfr::up $y] $x1 $x2
}
proc dfr::upc {x y gx} {
    pc $x [dfr::up $y] $gx
}

# sf: NAND drains, the slave feedback gate's far side
dfr::uli 1.19 0.28 1.36 2.435
dfr::uli 0.175 1.76 0.345 2.435
dfr::uli 0.175 1.76 1.36 1.93
dfr::urun $run_p 1.275 3.315
dfr::uli 3.23 2.0 3.40 2.435

# m2: the slave input gate's far side and the Fi line
dfr::uli 1.725 0.41 1.895 2.435
dfr::uli 3.23 0.28 3.40 1.635
dfr::urun $run_d 1.81 3.315
dfr::upc 3.685 $row_h $xFi
dfr::uli 3.23 1.465 3.77 1.635

# RESET_B: G2's gate and the line from M1
dfr::upc 0.32 0.95 $xG2
dfr::upc 4.235 0.93 $xRB
dfr::urun 0.90 0.32 4.235
dfr::uli 4.15 0.765 4.32 1.095
kisma::pin RESET_B locali 4.15 [dfr::up 1.095] 4.32 [dfr::up 0.765] input signal

# s1: the gates' common drain, S0 and Q
dfr::uli 2.50 0.28 2.67 2.435
kisma::poly $xS0 [dfr::up 1.885] $xQ [dfr::up 1.385]
dfr::upc 5.275 $row_h $xS0
dfr::uli 5.19 1.385 5.36 1.825
dfr::urun 1.74 2.585 5.275

# s2: S0's drains and G1's gate
dfr::uli 4.675 0.28 4.845 2.435
dfr::upc 0.93 1.425 $xG1
dfr::urun 1.345 0.93 4.76

# Q
dfr::uli 5.635 0.28 5.805 2.435
kisma::pin Q locali 5.635 [dfr::up 2.435] 5.805 [dfr::up 0.28] output signal
