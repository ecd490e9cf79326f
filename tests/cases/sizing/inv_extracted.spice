* kisma__inv_1, extracted by Magic
.subckt kisma__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.20802 pd=2.1 as=0.20802 ps=2.1 w=0.785 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3392 pd=3.09 as=0.3392 ps=3.09 w=1.28 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.20802 pd=2.1 as=0.20802 ps=2.1 w=0.785 l=0.15
Cw0 A VGND 2.333e-17
Cw1 A VGND 5.188e-17
Cw2 A VNB 3.3465e-16
Cw3 A VPB 1.8029e-16
Cw4 A VPWR 5.12e-17
Cw5 A Y 2.4768e-16
Cw6 VGND VNB 2.4473e-16
Cw7 VGND VNB 2.5183e-16
Cw8 VGND VPB 1.463e-17
Cw9 VGND VPB 1.795e-17
Cw10 VGND VPWR 3.576e-17
Cw11 VGND VPWR 3.746e-17
Cw12 VGND Y 7.181e-17
Cw13 VGND Y 7.181e-17
Cw14 VNB VPB 5.7446e-16
Cw15 VNB VPWR 9.656e-17
Cw16 VNB Y 1.6314e-16
Cw17 VPB VPWR 6.991e-17
Cw18 VPB Y 5.089e-17
Cw19 VPWR Y 1.305e-16
.ends kisma__inv_1
