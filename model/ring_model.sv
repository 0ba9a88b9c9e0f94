`timescale 1ns / 1ps

// Behavioural 31-unit ring: one tap transition per unit delay, the taps in the order the encoder reads.
module ring_model (
    input  real         unit_delay,
    input  logic        start,
    output logic [30:0] t
);

    localparam logic [30:0] STOPPED_WORD = 31'h5555_5555;
    localparam logic [30:0] ODD_TAPS = 31'h2AAA_AAAA;

    // Unit mismatch as a fraction of the unit delay, read from +ring_mismatch=FILE (31 lines, unit 0 is
    // the start gate). Each transition of unit u takes unit_delay x (1 + mismatch[u]).
    real mismatch [31];

    // Jitter of each transition, sigma in ns from +ring_jitter=NS, drawn from the seed +ring_seed=N
    real jitter;
    int  seed;

    initial begin
        string path;
        int    file;
        int    count;

        foreach (mismatch[u])
            mismatch[u] = 0.0;
        if (!$value$plusargs("ring_jitter=%f", jitter))
            jitter = 0.0;
        if (!$value$plusargs("ring_seed=%d", seed))
            seed = 1;
        if ($value$plusargs("ring_mismatch=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("ring_model: cannot open %s", path);
                $fatal(1);
            end
            for (int u = 0; u < 31; u++) begin
                count = $fscanf(file, "%f", mismatch[u]);
                if (count != 1) begin
                    $display("ring_model: %s holds fewer than 31 values", path);
                    $fatal(1);
                end
            end
            $fclose(file);
        end
    end

    // Word at each position, worked out from the encoder's Johnson count
    function automatic logic [30:0] word_at(input int position);
        logic [30:0] johnson;
        johnson = '0;
        for (int bit_index = 0; bit_index < 31; bit_index++) begin
            if (position < 31)
                johnson[bit_index] = bit_index <= position;
            else
                johnson[bit_index] = bit_index > position - 31;
        end
        return johnson ^ ODD_TAPS;
    endfunction

    // Going from position p to p + 1 flips tap (p + 1) mod 31, so that is the unit whose delay counts
    function automatic int moving_unit(input int position);
        return (position + 1) % 31;
    endfunction

    // Self-check against the encoder
    logic [5:0] check_position;
    logic [30:0] check_word;

    ring_encoder check_encoder (
        .word     (check_word),
        .position (check_position)
    );

    initial begin
        for (int p = 0; p < 62; p++) begin
            check_word = word_at(p);
            #0;
            if (check_position != 6'(p) || $countones(word_at(p) ^ word_at((p + 61) % 62)) != 1) begin
                $display("ring_model: word for position %0d reads as %0d", p, check_position);
                $fatal(1);
            end
        end
        if (word_at(30) != STOPPED_WORD) begin
            $display("ring_model: the stopped word is not position 30");
            $fatal(1);
        end
    end

    // Ring motion
    // The next edge is placed on an absolute real-valued time, so the 1 ps rounding of each wait never
    // accumulates into a frequency error.
    int  position;
    real edge_time;

    initial begin
        position = 30;
        t = STOPPED_WORD;
        forever begin
            wait (start === 1'b1);
            edge_time = $realtime;
            while (start === 1'b1) begin
                if (!(unit_delay > 0.0)) begin
                    $display("ring_model: unit delay %f ns at %0t", unit_delay, $realtime);
                    $fatal(1);
                end
                edge_time = edge_time + unit_delay * (1.0 + mismatch[moving_unit(position)]);
                if (jitter > 0.0)
                    edge_time = edge_time + jitter * $dist_normal(seed, 0, 1000000) * 1.0e-6;
                #(edge_time - $realtime > 0.0 ? edge_time - $realtime : 0.0);
                if (start !== 1'b1)
                    break;
                position = (position + 1) % 62;
                t = word_at(position);
            end
            position = 30;
            t = STOPPED_WORD;
        end
    end

endmodule
