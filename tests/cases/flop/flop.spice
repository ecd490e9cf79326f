* flops, ports only
.subckt kisma__dfrlc_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends kisma__dfrlc_1

.subckt kisma__flop_1 CLK_N D EN RESET VGND VNB VPB VPWR Q
.ends kisma__flop_1
