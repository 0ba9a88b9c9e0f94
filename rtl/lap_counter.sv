`timescale 1ns / 1ps

// Lap count on the rising edge of tap 0, and its copy half a lap later.
module lap_counter (
    input  logic       lap_clk,
    input  logic       reset_n,
    output logic [9:0] count,
    output logic [9:0] copy
);

    logic [4:0] low;
    logic [4:0] high;
    logic       carry;

    // The carry is registered one lap early (low at 30), so the upper half increments on the
    // same edge as the lower half wraps and no path spans all ten bits at 500 MHz.
    always_ff @(posedge lap_clk or negedge reset_n) begin
        if (!reset_n) begin
            low   <= '0;
            high  <= '0;
            carry <= 1'b0;
        end else begin
            low   <= low + 5'd1;
            carry <= (low == 5'd30);
            if (carry)
                high <= high + 5'd1;
        end
    end

    assign count = {high, low};

    // Copying the count rather than running a second counter keeps the two values exactly
    // one increment apart, whatever the ring did while it was stopped.
    always_ff @(negedge lap_clk or negedge reset_n) begin
        if (!reset_n)
            copy <= '0;
        else
            copy <= count;
    end

endmodule
