`timescale 1ns / 1ps

// Reset test of grey_ring_logic: every output bit must be known once rst_n has been asserted.
module logic_reset;

    localparam real PERIOD = 40.0;
    localparam real LOW_TIME = 4.0;

    real         unit_delay;
    logic        clk;
    logic        rst_n;
    logic        test;
    logic [3:0]  ck;
    logic [30:0] t;
    logic [12:0] code;
    logic        valid;
    logic        test_clk;
    logic        start;

    ring_model ring (
        .unit_delay (unit_delay),
        .start      (start),
        .t          (t)
    );

    edge_chain_model chain (
        .clk        (clk),
        .unit_delay (unit_delay),
        .ck         (ck)
    );

    grey_ring_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (test),
        .ck       (ck),
        .t        (t),
        .code     (code),
        .valid    (valid),
        .test_clk (test_clk),
        .start    (start)
    );

    // Unknown bits, each counted once: code[12:0], valid, test_clk, start
    logic [15:0] unknown;
    bit          armed;
    int          checks;

    function automatic logic [15:0] unknown_bits();
        logic [15:0] outputs;
        outputs = {start, test_clk, valid, code};
        for (int i = 0; i < 16; i++)
            unknown_bits[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    endfunction

    task automatic look(input string when);
        logic [15:0] found;
        checks++;
        found = unknown_bits();
        if (found & ~unknown)
            $display("  unknown at %0.3f ns (%0s): start %b test_clk %b valid %b code %b", $realtime, when,
                     start, test_clk, valid, code);
        unknown |= found;
    endtask

    // Any change of an output after the first reset is looked at too
    always @(code or valid or test_clk or start)
        if (armed)
            look("output change");

    always @(posedge clk)
        if (armed) begin
            #0.5;
            look("clk edge");
        end

    task automatic cycles(input int count);
        repeat (count) begin
            clk = 1'b0;
            #(LOW_TIME);
            clk = 1'b1;
            #(PERIOD - LOW_TIME);
        end
    endtask

    initial begin
        unknown = '0;
        unit_delay = 0.113;
        test = 1'b0;
        clk = 1'b0;
        rst_n = 1'b1;

        // Asserted with every register unknown and no clk
        #3;
        rst_n = 1'b0;
        #2;
        armed = 1;
        look("reset, no clk");

        // Held through clk edges, released, converting
        cycles(4);
        rst_n = 1'b1;
        cycles(20);

        // Test mode on and off
        test = 1'b1;
        cycles(12);
        test = 1'b0;
        cycles(4);

        // Again from test mode, released in the middle of the low clk phase
        test = 1'b1;
        cycles(6);
        #13.0;
        rst_n = 1'b0;
        #11.0;
        look("reset in test mode");
        cycles(2);
        clk = 1'b0;
        #2.0;
        rst_n = 1'b1;
        #2.0;
        clk = 1'b1;
        #36.0;
        cycles(12);
        test = 1'b0;
        cycles(4);

        // Unknown test input while reset is held
        test = 1'bx;
        rst_n = 1'b0;
        cycles(3);
        look("reset with test unknown");
        test = 1'b0;
        rst_n = 1'b1;
        cycles(10);

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
