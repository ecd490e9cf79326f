* tie, tap and fill
.subckt kisma__tie_1 VGND VNB VPB VPWR HI LO
X0 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 VPWR LO HI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends kisma__tie_1

.subckt kisma__tap_1 VGND VPWR
.ends kisma__tap_1

.subckt kisma__fill_1 VGND VNB VPB VPWR
.ends kisma__fill_1
