* ======================================================================
* kisma__fill_8.spice       filler schematic, 8 sites
* ======================================================================

.subckt kisma__fill_8 VGND VNB VPB VPWR
.ends kisma__fill_8
