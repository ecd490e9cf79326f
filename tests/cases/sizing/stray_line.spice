* kisma__inv_1 with a line that is no device
.subckt kisma__inv_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.28 l=0.15
Q1 Y A VGND npn
.ends kisma__inv_1
