* ======================================================================
* nand3_two_stacks.spice    NAND3 with two stacks in parallel
* ======================================================================

* Intermediate nodes are not shared, and the extraction splits Y into two
* pieces joined by a resistor.
.subckt nand3_two A B C VGND VNB VPB VPWR Y
XN0A Y    A n0ab VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN0B n0ab B n0bc VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN0C n0bc C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1A Y__1 A n1ab VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1B n1ab B n1bc VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1C n1bc C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
R0 Y Y__1 12.5
XPA Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 Y VGND 1f
.ends nand3_two
