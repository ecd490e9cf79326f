* ======================================================================
* kisma__tie_1.spice        constant HI and LO schematic
* ======================================================================

.subckt kisma__tie_1 VGND VNB VPB VPWR HI LO
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends kisma__tie_1
