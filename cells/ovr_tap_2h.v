// Double-height well and substrate tap

`timescale 1ns / 1ps

module ovr_tap_2h (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
