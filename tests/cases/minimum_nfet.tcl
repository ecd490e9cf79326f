# ======================================================================
# minimum_nfet.tcl          generator with an nFET of W = 0.42 um
# ======================================================================

kisma::begin kisma__minimum_nfet 3 {VGND VNB VPB VPWR}
kisma::rails
kisma::bands logic
kisma::poly 0.43 0.105 0.58 0.235
kisma::gate nfet_01v8_lvt 0.43 0.235 0.655 0.15
