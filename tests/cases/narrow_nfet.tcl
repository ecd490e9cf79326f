# ======================================================================
# narrow_nfet.tcl           generator with an nFET of W = 0.415 um
# ======================================================================

kisma::begin kisma__narrow_nfet 3 {VGND VNB VPB VPWR}
kisma::rails
kisma::bands logic
kisma::gate nfet_01v8_lvt 0.43 0.235 0.65 0.15
