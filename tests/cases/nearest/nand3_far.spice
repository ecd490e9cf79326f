* ======================================================================
* nand3_far.spice           NAND3 with A moved to the far end
* ======================================================================

* The pins keep their names, but the stack now runs Y-C-B-A-VGND.
.subckt kisma__nand3_1 A B C VGND VNB VPB VPWR Y
XNA nab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XNB nbc B nab VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XNC Y   C nbc VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XPA Y   A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPB Y   B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPC Y   C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
.ends kisma__nand3_1
