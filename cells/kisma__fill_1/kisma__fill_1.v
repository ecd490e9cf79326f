// ======================================================================
// kisma__fill_1.v           filler model, one site
// ======================================================================

`timescale 1ns / 1ps
`celldefine
module kisma__fill_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
`endcelldefine
