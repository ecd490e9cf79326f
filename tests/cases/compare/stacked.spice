* ======================================================================
* stacked.spice             NAND2 whose pFETs are stacked, not parallel
* ======================================================================
.subckt nokit_nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A mid VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 mid B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 Y A low VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X3 low B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends nokit_nand2_1
