// ======================================================================
// kisma__inv_1.v            inverter model
// ======================================================================

`timescale 1ns / 1ps
`celldefine
module kisma__inv_1 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);
    assign Y = ~A;
endmodule
`endcelldefine
