* ======================================================================
* continued_inv.spice       inverter with its ports on two lines
* ======================================================================

.subckt kisma__inv_1 A VGND VNB
+ VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.28 l=0.15
Cw0 A VGND 1e-17
.ends kisma__inv_1
