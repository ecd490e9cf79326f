* ======================================================================
* nor3_far.spice            NOR3 with A moved to the far end
* ======================================================================

* The pins keep their names, but the stack now runs Y-C-B-A-VPWR.
.subckt kisma__nor3_1 A B C VGND VNB VPB VPWR Y
XPA pab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XPB pbc B pab VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XPC Y   C pbc VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XNA Y   A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.22
XNB Y   B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.22
XNC Y   C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.22
.ends kisma__nor3_1
