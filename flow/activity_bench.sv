`timescale 1ps / 1ps

// Switching activity of grey_ring_logic with the ring running, for OpenSTA's report_power
module activity_bench;

    parameter real LAP_MHZ = 150.0;
    parameter int  SAMPLES = 50;

    localparam real UNIT_PS = 1.0e6 / (62.0 * LAP_MHZ);
    localparam int  PERIOD_PS = 40000;
    localparam int  LOW_PS = 4000;
    localparam int  CHAIN_PS = 1500;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test = 1'b0;
    logic [3:0]  ck = '0;
    logic [30:0] t = 31'h5555_5555;
    logic [12:0] code;
    logic        valid;
    logic        test_clk;
    logic        start;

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

    // clk as in the converter benches, and each ck a quarter unit later than the one before
    initial begin
        #10000;
        forever begin
            clk = 1'b1;
            #(PERIOD_PS - LOW_PS);
            clk = 1'b0;
            #(LOW_PS);
        end
    end

    for (genvar k = 0; k < 4; k++) begin : edges
        always @(clk) ck[k] <= #(CHAIN_PS + k * UNIT_PS / 4.0) clk;
    end

    // Ring
    // One tap switches every unit delay, so each tap switches twice a lap.
    initial begin
        int tap;
        wait (start === 1'b1);
        tap = 0;
        forever begin
            #(UNIT_PS);
            t[tap] = ~t[tap];
            tap = (tap + 1) % 31;
        end
    end

    // Record from the fourth sample after start
    initial begin
        #5000 rst_n = 1'b1;
        wait (start === 1'b1);
        #(4 * PERIOD_PS);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        #(SAMPLES * PERIOD_PS);
        $finish;
    end

endmodule
