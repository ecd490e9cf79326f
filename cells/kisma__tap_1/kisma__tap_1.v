// ======================================================================
// kisma__tap_1.v            well tap model
// ======================================================================

`timescale 1ns / 1ps
`celldefine
module kisma__tap_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule
`endcelldefine
