* ======================================================================
* kisma__fill_4.spice       filler schematic, 4 sites
* ======================================================================

.subckt kisma__fill_4 VGND VNB VPB VPWR
.ends kisma__fill_4
