* ======================================================================
* nand3_split_stacks.spice  two stacks with different inputs at Y
* ======================================================================

.subckt nand3_split A B C VGND VNB VPB VPWR Y
XN0A Y    A n0ab VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN0B n0ab B n0bc VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN0C n0bc C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1C Y    C n1cb VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1B n1cb B n1ba VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1A n1ba A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends nand3_split
