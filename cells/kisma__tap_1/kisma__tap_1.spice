* ======================================================================
* kisma__tap_1.spice        well tap schematic
* ======================================================================

.subckt kisma__tap_1 VGND VPWR
.ends kisma__tap_1
