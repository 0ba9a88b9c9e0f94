`timescale 1ns / 1ps

// Gray lap count on the rising edge of tap 0. Exactly one bit moves each lap, so a bank that samples the
// count as it changes reads either the old or the new lap, never a mixture. The binary parity is kept
// beside it and copied on the falling edge, half a lap later, which tells the lap guard which of the two
// the bank read. Only the parity and the lowest Gray bit are clocked every lap; the other bits sit
// behind clock gates that open in the lap before they move.
module lap_counter (
    input  logic       lap_clk,
    input  logic       reset_n,
    output logic [9:0] count,
    output logic       odd,
    output logic       copy
);

    // Bit that moves at the next lap
    // With the parity even it is bit 0, otherwise the bit above the lowest one. From 1023 (only bit 9
    // set) the count wraps to zero by clearing bit 9.
    logic [9:0] flip;

    always_comb begin
        flip = '0;
        if (!odd)
            flip[0] = 1'b1;
        else if (count[8:0] == '0)
            flip[9] = 1'b1;
        else
            for (int i = 8; i >= 0; i--)
                if (count[i])
                    flip = 10'b1 << (i + 1);
    end

    // Parity and bit 0
    logic       bit0;
    logic [1:0] low_bits;
    logic [2:0] middle_bits;
    logic [3:0] high_bits;

    assign count = {high_bits, middle_bits, low_bits, bit0};

    always_ff @(posedge lap_clk or negedge reset_n) begin
        if (!reset_n) begin
            odd  <= 1'b0;
            bit0 <= 1'b0;
        end else begin
            odd  <= ~odd;
            bit0 <= bit0 ^ flip[0];
        end
    end

    // Gated groups
    // Bits 2:1 move in 3 laps of 8, bits 5:3 in 7 of 64 and bits 9:6 in 16 of 1024.
    logic low_clk;
    logic middle_clk;
    logic high_clk;

    clock_gate low_gate    (.clock(lap_clk), .enable(|flip[2:1]), .gated(low_clk));
    clock_gate middle_gate (.clock(lap_clk), .enable(|flip[5:3]), .gated(middle_clk));
    clock_gate high_gate   (.clock(lap_clk), .enable(|flip[9:6]), .gated(high_clk));

    always_ff @(posedge low_clk or negedge reset_n) begin
        if (!reset_n)
            low_bits <= '0;
        else
            low_bits <= low_bits ^ flip[2:1];
    end

    always_ff @(posedge middle_clk or negedge reset_n) begin
        if (!reset_n)
            middle_bits <= '0;
        else
            middle_bits <= middle_bits ^ flip[5:3];
    end

    always_ff @(posedge high_clk or negedge reset_n) begin
        if (!reset_n)
            high_bits <= '0;
        else
            high_bits <= high_bits ^ flip[9:6];
    end

    // Parity copy, half a lap later
    always_ff @(negedge lap_clk or negedge reset_n) begin
        if (!reset_n)
            copy <= 1'b0;
        else
            copy <= odd;
    end

endmodule
