`timescale 1ns / 1ps

// Behavioural edge-shift chain: each ck follows both edges of clk, 1.25 unit delays apart.
module edge_chain_model #(
    // clk to ck0 at tt and 0.80 V, as the model bench's chain deck reads it
    parameter real BASE_DELAY = 0.735
) (
    input  logic       clk,
    input  real        unit_delay,
    output logic [3:0] ck
);

    // Base delay in ns from +chain_base=NS, and bank offset errors in unit delays from +chain_error=FILE
    // (4 lines, ck0 first)
    real base_delay;
    real offset_error [4];

    initial begin
        string path;
        int    file;
        int    count;

        if (!$value$plusargs("chain_base=%f", base_delay))
            base_delay = BASE_DELAY;
        foreach (offset_error[k])
            offset_error[k] = 0.0;
        if ($value$plusargs("chain_error=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("edge_chain_model: cannot open %s", path);
                $fatal(1);
            end
            for (int k = 0; k < 4; k++) begin
                count = $fscanf(file, "%f", offset_error[k]);
                if (count != 1) begin
                    $display("edge_chain_model: %s holds fewer than 4 values", path);
                    $fatal(1);
                end
            end
            $fclose(file);
        end
    end

    initial ck = '0;

    // The delay is taken from the unit delay at the clk edge, as the chain units all switch within a few
    // nanoseconds of it.
    for (genvar k = 0; k < 4; k++) begin : bank
        always @(clk)
            ck[k] <= #(base_delay + (1.25 * k + offset_error[k]) * unit_delay) clk;
    end

endmodule
