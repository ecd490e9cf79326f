* kisma__nand3_1 with A nearest the output
.subckt kisma__nand3_1 A B C VGND VNB VPB VPWR Y
XNA Y   A nab VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XNB nab B nbc VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XNC nbc C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
XPA Y   A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPB Y   B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPC Y   C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
.ends kisma__nand3_1
