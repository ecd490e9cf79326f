# ======================================================================
# width_off_site.tcl        generator with a width of 1.5 sites
# ======================================================================

kisma::begin kisma__width_off_site 1.5 {VGND VNB VPB VPWR}
kisma::rails
kisma::bands logic
