* kisma__inv_1 with the power pins last
.subckt kisma__inv_1 A Y VGND VNB VPB VPWR
.ends kisma__inv_1
