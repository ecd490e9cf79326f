* ======================================================================
* kisma__fill_1.spice       filler schematic, one site
* ======================================================================

.subckt kisma__fill_1 VGND VNB VPB VPWR
.ends kisma__fill_1
