* ======================================================================
* cut_inv.spice             inverter netlist cut short before .ends
* ======================================================================

.subckt kisma__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.785 l=0.15
