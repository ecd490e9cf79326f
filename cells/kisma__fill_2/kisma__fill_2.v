// ======================================================================
// kisma__fill_2.v           filler model, 2 sites
// ======================================================================

`timescale 1ns / 1ps
`celldefine
module kisma__fill_2 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
`endcelldefine
