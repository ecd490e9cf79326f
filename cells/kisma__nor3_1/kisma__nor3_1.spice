* ======================================================================
* kisma__nor3_1.spice       three-input NOR schematic
* ======================================================================

* The stack runs Y-A-B-C-VPWR, so A is the input nearest the output.
.subckt kisma__nor3_1 A B C VGND VNB VPB VPWR Y
XPA Y   A pab VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB pab B pbc VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC pbc C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNA Y   A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3
XNB Y   B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3
XNC Y   C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3
.ends kisma__nor3_1
