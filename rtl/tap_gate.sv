`timescale 1ns / 1ps

// AND of a tap with the sampling window: the kit's sg13g2_and2_1 in synthesis, so that the flow can
// place it at the tap's pin and every tap sees the same input.
module tap_gate (
    input  logic tap,
    input  logic window,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_and2_1 window_gate (
        .A (tap),
        .B (window),
        .X (gated)
    );
`else
    assign gated = tap & window;
`endif

endmodule
