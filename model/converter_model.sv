`timescale 1ns / 1ps

// Real-number model of the grey-ring converter around its own RTL. The input reaches vring through the
// buffer's closed-loop response, the ring steps once per unit delay of the table at the present vring,
// and the four ck edges of the chain latch it into grey_ring_logic. Codes are written once a clk period.
module converter_model;

    // Input: levels from +levels=FILE ("from ns, level in V" rows), plus a tone of +tone_volts amplitude
    // at +tone_hz, and the run ends at +stop_ns. Codes go to +codes=FILE.
    real   stop_ns;
    real   tone_volts;
    real   tone_hz;
    real   level_from [1024];
    real   level_value [1024];
    int    levels;
    int    code_file;

    initial begin
        string path;
        int    file;
        real   from;
        real   value;

        if (!$value$plusargs("stop_ns=%f", stop_ns)) begin
            $display("converter_model: no +stop_ns");
            $fatal(1);
        end
        if (!$value$plusargs("tone_volts=%f", tone_volts))
            tone_volts = 0.0;
        if (!$value$plusargs("tone_hz=%f", tone_hz))
            tone_hz = 0.0;
        if (!$value$plusargs("levels=%s", path)) begin
            $display("converter_model: no +levels=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("converter_model: cannot open %s", path);
            $fatal(1);
        end
        levels = 0;
        while (levels < 1024 && $fscanf(file, "%f %f", from, value) == 2) begin
            level_from[levels] = from;
            level_value[levels] = value;
            levels++;
        end
        $fclose(file);
        if (levels == 0 || level_from[0] != 0.0) begin
            $display("converter_model: %s must start with a level from 0 ns", path);
            $fatal(1);
        end
        if (!$value$plusargs("codes=%s", path)) begin
            $display("converter_model: no +codes=FILE");
            $fatal(1);
        end
        code_file = $fopen(path, "w");
        if (code_file == 0) begin
            $display("converter_model: cannot write %s", path);
            $fatal(1);
        end
    end

    function automatic real level_at(input real time_ns);
        real value;
        value = level_value[0];
        for (int i = 1; i < levels; i++)
            if (time_ns >= level_from[i])
                value = level_value[i];
        return value;
    endfunction

    // Sense input, sampled every 0.5 ns as the buffer steps
    localparam real PI = 3.14159265358979;
    real vsense;

    initial begin
        #0;
        forever begin
            vsense = level_at($realtime) + tone_volts * $sin(2.0 * PI * tone_hz * $realtime * 1.0e-9);
            #0.5;
        end
    end

    // Analog blocks
    real vring;
    real unit_delay;
    logic        start;
    logic [30:0] t;
    logic        clk;
    logic [3:0]  ck;

    buffer_model buffer (
        .vsense (vsense),
        .vring  (vring)
    );

    delay_table table_lookup (
        .vring      (vring),
        .unit_delay (unit_delay)
    );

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

    // Logic
    logic        rst_n;
    logic [12:0] code;
    logic        valid;
    logic        test_clk;

    grey_ring_logic logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (1'b0),
        .ck       (ck),
        .t        (t),
        .code     (code),
        .valid    (valid),
        .test_clk (test_clk),
        .start    (start)
    );

    // clk at 25 MHz, low for 4 ns of each period, as on the transistor benches. rst_n falls after time
    // zero so that the logic sees an edge, and rises with clk low.
    initial begin
        clk = 1'b0;
        #6;
        forever begin
            clk = 1'b1;
            #36;
            clk = 1'b0;
            #4;
        end
    end

    initial begin
        rst_n = 1'b1;
        #0.5 rst_n = 1'b0;
        #3 rst_n = 1'b1;
    end

    // Codes, read midway between clk rises
    always @(posedge clk) begin
        #20;
        $fdisplay(code_file, "%0.3f %0d %0d", $realtime, code, valid);
    end

    initial begin
        #1;
        #(stop_ns - 1.0);
        $fclose(code_file);
        $finish;
    end

endmodule
