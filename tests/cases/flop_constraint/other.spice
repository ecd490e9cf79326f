* other.spice, a netlist without the flop
.subckt nokit__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
