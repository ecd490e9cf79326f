* cells the generator refuses
.subckt kisma__badpin_1 A VGND VNB VPB VPWR Y
.ends kisma__badpin_1

.subckt kisma__badchar_1 A VGND VNB VPB VPWR Y
.ends kisma__badchar_1

.subckt kisma__even_1 A VGND VNB VPB VPWR Y
.ends kisma__even_1
