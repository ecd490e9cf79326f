* ======================================================================
* schmitt.spice             Schmitt inverter with feedback devices
* ======================================================================
.subckt nokit_stinv_1 A VGND VNB VPB VPWR Y
X0 nmid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A nmid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 VPWR Y nmid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 pmid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 Y A pmid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 VGND Y pmid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends nokit_stinv_1
