* two-input gates
.subckt kisma__nand2_1 A B VGND VNB VPB VPWR Y
.ends kisma__nand2_1

.subckt kisma__or2_1 A B VGND VNB VPB VPWR Y
.ends kisma__or2_1

.subckt kisma__xor2_1 A B VGND VNB VPB VPWR Y
.ends kisma__xor2_1
