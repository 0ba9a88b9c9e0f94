`timescale 1ns / 1ps

// Latch-based clock gate: the kit's sg13g2_lgcp_1 in synthesis, its behaviour in simulation.
module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 latch_gate (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic open;

    always_latch
        if (!clock)
            open <= enable;

    assign gated = clock & open;
`endif

endmodule
