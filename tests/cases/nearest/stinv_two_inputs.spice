* ======================================================================
* stinv_two_inputs.spice    Schmitt stacks driven by different inputs
* ======================================================================

.subckt stinv_two A B VGND VNB VPB VPWR Y
XN0 nmid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1 Y    A nmid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNF VPWR Y nmid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 pmid B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 Y    B pmid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPF VGND Y pmid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends stinv_two
