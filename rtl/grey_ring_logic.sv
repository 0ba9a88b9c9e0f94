`timescale 1ns / 1ps

// Conversion logic of the grey-ring ADC. Four banks latch the ring taps and the lap count at the
// four ck edges, and each bank word is encoded to a position within the lap. On every clk edge we
// add up how far the ring moved past each bank since the previous edge, in quarter unit delays.
// The lap count comes from the counter or from its half-lap copy, whichever the position shows
// was settled when the bank sampled it.
module grey_ring_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic [3:0]  ck,
    input  logic [30:0] t,
    output logic [12:0] code,
    output logic        valid,
    output logic        test_clk,
    output logic        start
);

    localparam int unsigned MAX_LAPS = 21;
    localparam int unsigned HOLD_SAMPLES = 3;

    // Reset synchronizer
    // Every register, in every clock domain, uses this reset. The ring domain is stopped when it
    // releases, and the ck edges trail clk by at least 1 ns.
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Ring start
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            start <= 1'b0;
        else
            start <= 1'b1;
    end

    // Lap counter
    logic [9:0] lap_count;
    logic [9:0] lap_copy;

    lap_counter laps (
        .lap_clk (t[0]),
        .reset_n (reset_n),
        .count   (lap_count),
        .copy    (lap_copy)
    );

    // Test-mode divider
    logic [1:0] test_pipe;
    logic [2:0] divider;

    always_ff @(posedge t[0] or negedge reset_n) begin
        if (!reset_n) begin
            test_pipe <= '0;
            divider   <= '0;
        end else begin
            test_pipe <= {test_pipe[0], test};
            divider   <= test_pipe[1] ? divider + 3'd1 : 3'd0;
        end
    end

    assign test_clk = divider[2];

    // Gap watch
    // A clk gap of 1024 laps or more wraps the lap counter, and the lap check alone could then pass a
    // small code with valid high. The ring domain counts the laps for which clk has not moved a
    // two-bit Gray epoch on, and flags a count that saturates at 63. The flags are kept per epoch
    // and an epoch comes back only every four clk edges, so a flag that a slow ring has not yet
    // cleared after the gap is never read against a later sample.
    logic [1:0] clk_epoch;
    logic [1:0] epoch_pipe [2];
    logic [1:0] epoch_seen;
    logic [5:0] idle_laps;
    logic [3:0] idle_flag;
    logic       idle_gap;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            clk_epoch <= '0;
        else
            clk_epoch <= {clk_epoch[0], ~clk_epoch[1]};
    end

    always_ff @(posedge t[0] or negedge reset_n) begin
        if (!reset_n) begin
            epoch_pipe[0] <= '0;
            epoch_pipe[1] <= '0;
            epoch_seen    <= '0;
            idle_laps     <= '0;
            idle_flag     <= '0;
        end else begin
            epoch_pipe[0] <= clk_epoch;
            epoch_pipe[1] <= epoch_pipe[0];
            epoch_seen    <= epoch_pipe[1];
            if (epoch_pipe[1] != epoch_seen)
                idle_laps <= '0;
            else if (idle_laps != '1)
                idle_laps <= idle_laps + 6'd1;
            for (int e = 0; e < 4; e++)
                idle_flag[e] <= &idle_laps && epoch_seen == 2'(e);
        end
    end

    // Read at the clk edge that ends the gap, for the code of the next edge. Each flag is a single
    // register that rises only after 63 idle laps, so a read that just misses it sees a gap that the
    // lap check refuses and the sum saturates anyway.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            idle_gap <= 1'b0;
        else
            idle_gap <= idle_flag[clk_epoch];
    end

    // Banks
    logic [9:0]         lap_step [4];
    logic signed [17:0] advance  [4];

    for (genvar k = 0; k < 4; k++) begin : bank
        logic [30:0] word;
        logic [9:0]  sampled_count;
        logic [9:0]  sampled_copy;
        logic [5:0]  position;
        logic [9:0]  lap;
        logic [5:0]  last_position;
        logic [9:0]  last_lap;
        logic [16:0] span;

        // The word resets to zero rather than to the stopped pattern: the kit has no set-only flip-flop, and
        // bits that reset to one would each get an inverter on D, so the even t nets would see a different
        // load from the odd ones. The first ck edge after reset loads the stopped ring before any clk edge
        // reads the word.
        always_ff @(posedge ck[k] or negedge reset_n) begin
            if (!reset_n) begin
                word          <= '0;
                sampled_count <= '0;
                sampled_copy  <= '0;
            end else begin
                word          <= t;
                sampled_count <= lap_count;
                sampled_copy  <= lap_copy;
            end
        end

        ring_encoder encoder (
            .word     (word),
            .position (position)
        );

        // Lap guard
        // The counter moves at position 0 and the copy at 31, so we read each at least 16 unit
        // delays away from its own edge. Just after position 0 the copy still holds the count
        // of the lap before.
        always_comb begin
            if (position >= 6'd16 && position <= 6'd46)
                lap = sampled_count;
            else if (position >= 6'd47)
                lap = sampled_copy;
            else
                lap = sampled_copy + 10'd1;
        end

        // Second rank
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                last_position <= 6'd30;
                last_lap      <= '0;
            end else begin
                last_position <= position;
                last_lap      <= lap;
            end
        end

        // Laps wrap modulo 1024 here. A lost clk pulse shows up as a large step that the range
        // check below catches, and a gap long enough to wrap is left to the gap watch.
        assign lap_step[k] = lap - last_lap;
        assign span        = 17'(lap_step[k]) * 17'd62 + 17'(position);
        assign advance[k]  = $signed({1'b0, span}) - $signed({12'b0, last_position});
    end

    // Sum and saturation
    logic signed [19:0] total;
    logic               in_range;
    logic [12:0]        code_next;

    always_comb begin
        total    = '0;
        in_range = 1'b1;
        for (int k = 0; k < 4; k++) begin
            total = total + {{2{advance[k][17]}}, advance[k]};
            if (lap_step[k] > 10'(MAX_LAPS))
                in_range = 1'b0;
        end

        // A gap that may have wrapped the laps reads full scale. A negative sum needs the ring to
        // run backwards, so it is clamped and flagged.
        if (idle_gap) begin
            code_next = 13'd8191;
            in_range  = 1'b0;
        end else if (total < 0) begin
            code_next = '0;
            in_range  = 1'b0;
        end else if (total > 20'sd8191) begin
            code_next = 13'd8191;
        end else begin
            code_next = total[12:0];
        end
    end

    // Fill count
    // The first two differences after start use a sample taken as the ring launched, and the buffer
    // takes up the ring's current over the next few samples, so valid waits for HOLD_SAMPLES clk edges.
    logic [3:0] fill;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            fill <= '0;
        else if (start && fill != 4'(HOLD_SAMPLES))
            fill <= fill + 4'd1;
    end

    // Output registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            code  <= code_next;
            valid <= fill == 4'(HOLD_SAMPLES) && in_range;
        end
    end

endmodule
