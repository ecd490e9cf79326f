* ======================================================================
* kisma__stinv_1.spice      six-transistor Schmitt inverter schematic
* ======================================================================

* Each stack runs rail-A-mid-A-Y. The feedback devices, gated by Y, tie
* the middle node of each stack to the opposite rail, so A is the input
* nearest the output through XN1 and XP1.
.subckt kisma__stinv_1 A VGND VNB VPB VPWR Y
XN0 nmid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1 Y    A nmid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNF VPWR Y nmid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 pmid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 Y    A pmid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPF VGND Y pmid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends kisma__stinv_1
