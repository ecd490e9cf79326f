# ======================================================================
# kisma__fill_1.tcl         filler, one site
# ======================================================================

kisma::begin kisma__fill_1 1 {VGND VNB VPB VPWR} "CORE SPACER"
kisma::rails
kisma::bands logic
