* two buffers whose delays differ in opposite directions
.subckt kisma__slowrise_1 A VGND VNB VPB VPWR Y
.ends kisma__slowrise_1

.subckt kisma__slowfall_1 A VGND VNB VPB VPWR Y
.ends kisma__slowfall_1
