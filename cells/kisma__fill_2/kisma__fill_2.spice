* ======================================================================
* kisma__fill_2.spice       filler schematic, 2 sites
* ======================================================================

.subckt kisma__fill_2 VGND VNB VPB VPWR
.ends kisma__fill_2
