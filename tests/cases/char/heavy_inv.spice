* ======================================================================
* heavy_inv.spice           inverter whose output never switches in time
* ======================================================================
* A 1 nF capacitor on Y holds it near its first rail for milliseconds,
* far longer than any window the FO4 calibration sets at tt.

.subckt kisma__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.28 l=0.15
Cheavy Y VGND 1n
.ends kisma__inv_1
