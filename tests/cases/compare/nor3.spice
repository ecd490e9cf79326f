* ======================================================================
* nor3.spice                NOR3 with a parallel nFET network
* ======================================================================
.subckt nokit_nor3_1 A B C VGND VNB VPB VPWR Y
X0 VPWR A a_193_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 a_193_297 B a_109_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 a_109_297 C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 VGND C Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 A Y 1e-16
.ends nokit_nor3_1
