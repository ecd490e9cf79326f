* kisma__other_1 only
.subckt kisma__other_1 A VGND VNB VPB VPWR Y
.ends kisma__other_1
