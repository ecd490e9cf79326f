# ======================================================================
# rules.tcl                 sky130 rule values and template limits
# ======================================================================

namespace eval kisma {
    variable rule
    variable grid 0.005

    # ------------------------------------------------------------ kit rules (um)
    array set rule {
        difftap.1    0.15
        difftap.3    0.27
        difftap.8    0.18
        difftap.9    0.34
        difftap.10   0.18
        nwell.1      0.84
        poly.1a      0.15
        poly.2       0.21
        poly.4       0.075
        poly.7       0.25
        poly.8       0.13
        licon.1      0.17
        licon.2      0.17
        licon.5a     0.04
        licon.5c     0.06
        licon.7      0.12
        licon.8      0.05
        licon.8a     0.08
        licon.11     0.055
        licon.9      0.11
        licon.14     0.19
        licon.15     0.10
        li.1         0.17
        li.3         0.17
        li.5         0.08
        li.6         0.0561
        ct.1         0.17
        ct.2         0.19
        m1.1         0.14
        m1.2         0.14
        m1.4         0.03
        m1.5         0.06
        npc.2        0.27
        nsd.1        0.38
        nsd.5a       0.125
        psd.5a       0.125
        lvtn.1a      0.38
        lvtn.4b      0.18
        psd.10b      0.07011
    }

    # ------------------------------------------------------------ template
    variable site_width  0.46
    variable cell_height 5.44
    variable row_height  2.72
    variable rail_width  0.48

    # ------------------------------------------------------------ device minimums
    # Model bins of the kit start at these sizes; a smaller device has no
    # model in ngspice.
    variable device_min
    array set device_min {
        nfet_01v8_lvt {0.42 0.15}
        pfet_01v8     {0.42 0.15}
    }
}

# ------------------------------------------------------------ rounding
proc kisma::on_grid {value} {
    variable grid
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

proc kisma::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# ------------------------------------------------------------ cell width
proc kisma::check_width {name width} {
    variable site_width
    if {![string is double -strict $width] || $width <= 0} {
        error "kisma: $name: width '$width' is not a positive number"
    }
    set sites [expr {$width / $site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "kisma: $name: width $width um is not a whole number of\
               $site_width um sites"
    }
    return [expr {int(round($sites))}]
}

proc kisma::check_sites {name sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "kisma: $name: $sites is not a whole number of sites"
    }
    return $sites
}

# ------------------------------------------------------------ device size
proc kisma::check_device {model w l} {
    variable device_min
    if {![info exists device_min($model)]} {
        error "kisma: device model '$model' is not one the template draws"
    }
    lassign $device_min($model) wmin lmin
    foreach {what value least} [list W $w $wmin L $l $lmin] {
        if {![string is double -strict $value]} {
            error "kisma: $model $what '$value' is not a number"
        }
        if {$value < $least - 1e-9} {
            error "kisma: $model $what = $value um is below the kit's\
                   minimum of $least um"
        }
        if {![on_grid $value]} {
            error "kisma: $model $what = $value um is off the 0.005 um grid"
        }
    }
    return 1
}
