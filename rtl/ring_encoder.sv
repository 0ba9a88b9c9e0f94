`timescale 1ns / 1ps

// Ring word to position (0 to 61), with a bubble at the front read as a neighbouring position.
module ring_encoder (
    input  logic [30:0] word,
    output logic [5:0]  position
);

    // Inverting the odd taps turns the ring word into a 31-bit Johnson count. Position p < 31 is
    // the ones at bits 0..p, and position 31 + p is the ones at bits p+1..30. We count ones rather
    // than look for the front, so a swapped pair anywhere moves the count by one at most.
    logic [30:0] johnson;
    assign johnson = word ^ 31'h2AAA_AAAA;

    logic [3:0] low_ones;
    logic [3:0] high_ones;
    logic [4:0] ones;

    always_comb begin
        low_ones  = '0;
        high_ones = '0;
        for (int i = 0; i < 15; i++) begin
            low_ones  = low_ones + 4'(johnson[i]);
            high_ones = high_ones + 4'(johnson[16 + i]);
        end
        ones = 5'(low_ones) + 5'(high_ones) + 5'(johnson[15]);
    end

    // Ones sitting low mean the first half lap, ones sitting high the second. The halves only
    // tie with all ones or none, or with a bubble across the wrap pair, and both are read as the
    // position at the wrap.
    always_comb begin
        if (low_ones == high_ones)
            position = ones[4] ? 6'd30 : 6'd61;
        else if (low_ones > high_ones)
            position = 6'(ones) - 6'd1;
        else
            position = 6'd61 - 6'(ones);
    end

endmodule
