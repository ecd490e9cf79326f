* ======================================================================
* two_outputs.spice         two inverters in one subcircuit
* ======================================================================

.subckt pair A B VGND VNB VPB VPWR Y Z
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Z B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Z B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends pair
