* ======================================================================
* nand2.spice               two-input NAND for the characteriser tests
* ======================================================================
* B drives the nFET whose drain is on Y; A drives the one on VGND.

.subckt test_nand2 A B VGND VNB VPB VPWR Y
XNB Y B mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XNA mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends test_nand2
