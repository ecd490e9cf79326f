// ======================================================================
// kisma__fill_4.v           filler model, 4 sites
// ======================================================================

`timescale 1ns / 1ps
`celldefine
module kisma__fill_4 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
`endcelldefine
