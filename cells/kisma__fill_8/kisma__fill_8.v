// ======================================================================
// kisma__fill_8.v           filler model, 8 sites
// ======================================================================

`timescale 1ns / 1ps
`celldefine
module kisma__fill_8 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
`endcelldefine
