`timescale 1ns / 1ps

// Conversion logic of the grey-ring ADC. Four banks latch the ring taps at the four ck edges, and each
// bank word is encoded to a position within the lap. The banks sample within a few unit delays of each
// other, so the lap count is read once, split over the four banks, and each of banks 1 to 3 is placed
// relative to bank 0 by its position alone. On every clk edge we add up how far the ring moved past each
// bank since the previous edge, in quarter unit delays.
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
    logic       lap_odd;
    logic       lap_copy;

    lap_counter laps (
        .lap_clk (t[0]),
        .reset_n (reset_n),
        .count   (lap_count),
        .odd     (lap_odd),
        .copy    (lap_copy)
    );

    // Test-mode divider
    logic [1:0] test_pipe;
    logic [2:0] divider;
    logic       divider_clk;

    always_ff @(posedge t[0] or negedge reset_n) begin
        if (!reset_n)
            test_pipe <= '0;
        else
            test_pipe <= {test_pipe[0], test};
    end

    clock_gate divider_gate (
        .clock  (t[0]),
        .enable (test_pipe[1] || divider != '0),
        .gated  (divider_clk)
    );

    always_ff @(posedge divider_clk or negedge reset_n) begin
        if (!reset_n)
            divider <= '0;
        else
            divider <= test_pipe[1] ? divider + 3'd1 : 3'd0;
    end

    assign test_clk = divider[2];

    // Gap watch
    // A clk gap of 1024 laps or more wraps the lap counter, and the lap check alone could then pass a
    // small code with valid high. The ring domain syncs a two-bit Gray epoch that clk moves on at every
    // edge, counts in ticks of four laps how long it has stood still, and flags the epoch once the count
    // saturates at 15 ticks (about 60 laps). The flags are kept per epoch and an epoch comes back only
    // every four clk edges, so a flag that a slow ring has not yet cleared after the gap is never read
    // against a later sample. Only the two sync stages run every lap. The rest is clocked at a tick or
    // when the synced epoch moves, and clears its flags on that same edge.
    logic [1:0] clk_epoch;
    logic [1:0] epoch_pipe [2];
    logic [1:0] epoch_seen;
    logic [3:0] idle_ticks;
    logic [3:0] idle_next;
    logic [3:0] idle_flag;
    logic       idle_gap;
    logic       epoch_moved;
    logic       tick;
    logic       watch_clk;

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
        end else begin
            epoch_pipe[0] <= clk_epoch;
            epoch_pipe[1] <= epoch_pipe[0];
        end
    end

    assign epoch_moved = epoch_pipe[1] != epoch_seen;
    assign tick        = !lap_count[0] && !lap_odd;

    always_comb begin
        if (epoch_moved)
            idle_next = '0;
        else if (idle_ticks != '1)
            idle_next = idle_ticks + 4'd1;
        else
            idle_next = idle_ticks;
    end

    clock_gate watch_gate (
        .clock  (t[0]),
        .enable (epoch_moved || tick),
        .gated  (watch_clk)
    );

    always_ff @(posedge watch_clk or negedge reset_n) begin
        if (!reset_n) begin
            epoch_seen <= '0;
            idle_ticks <= '0;
            idle_flag  <= '0;
        end else begin
            epoch_seen <= epoch_pipe[1];
            idle_ticks <= idle_next;
            for (int e = 0; e < 4; e++)
                idle_flag[e] <= &idle_next && epoch_pipe[1] == 2'(e);
        end
    end

    // Read at the clk edge that ends the gap, for the code of the next edge. Each flag is a single
    // register that rises only after about 60 idle laps, so a read that just misses it sees a gap that
    // the lap check refuses and the sum saturates anyway.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            idle_gap <= 1'b0;
        else
            idle_gap <= idle_flag[clk_epoch];
    end

    // Banks
    // Each bank latches the taps and three bits of the lap word {copy, count}, bank 3 the last two. The
    // count is Gray and the copy a single bit, and the four ck edges fall within four unit delays, so the
    // pieces always add up to one lap or the next. Splitting them keeps the four ck loads alike.
    logic [10:0] lap_word;
    logic [5:0]  position [4];

    assign lap_word = {lap_copy, lap_count};

    for (genvar k = 0; k < 4; k++) begin : bank
        localparam int LOW   = 3 * k;
        localparam int WIDTH = k < 3 ? 3 : 2;

        logic [30:0]      word;
        logic [WIDTH-1:0] lap_slice;

        // The word resets to zero rather than to the stopped pattern: the kit has no set-only flip-flop, and
        // bits that reset to one would each get an inverter on D, so the even t nets would see a different
        // load from the odd ones. The first ck edge after reset loads the stopped ring before any clk edge
        // reads the word.
        always_ff @(posedge ck[k] or negedge reset_n) begin
            if (!reset_n) begin
                word      <= '0;
                lap_slice <= '0;
            end else begin
                word      <= t;
                lap_slice <= lap_word[LOW +: WIDTH];
            end
        end

        ring_encoder encoder (
            .word     (word),
            .position (position[k])
        );
    end

    // Lap guard
    // The count moves at position 0 and the copy at 31, and bank 0's position tells which one is at
    // least 16 unit delays from its own edge. Near position 0 the count may be the lap before or the
    // lap after, and its parity against the copy says which. settled is the count of the lap before.
    logic [10:0] sampled;
    logic [9:0]  sampled_binary;
    logic [9:0]  settled;
    logic [9:0]  lap;

    assign sampled = {bank[3].lap_slice, bank[2].lap_slice, bank[1].lap_slice, bank[0].lap_slice};

    always_comb begin
        sampled_binary[9] = sampled[9];
        for (int i = 8; i >= 0; i--)
            sampled_binary[i] = sampled_binary[i + 1] ^ sampled[i];
        settled = sampled_binary - 10'(sampled_binary[0] != sampled[10]);

        if (position[0] >= 6'd16 && position[0] <= 6'd46)
            lap = sampled_binary;
        else if (position[0] >= 6'd47)
            lap = settled;
        else
            lap = settled + 10'd1;
    end

    // Banks 1 to 3 against bank 0
    // offset is how many positions a bank read ahead of bank 0, between -31 and 30, and wrap how many
    // laps ahead it was (-1 only if a bubble put it behind across position 0).
    logic signed [6:0] difference;
    logic signed [6:0] offset [4];
    logic signed [1:0] wrap   [4];
    logic signed [8:0] offset_sum;

    always_comb begin
        offset[0]  = '0;
        wrap[0]    = '0;
        offset_sum = '0;
        for (int k = 1; k < 4; k++) begin
            difference = $signed({1'b0, position[k]}) - $signed({1'b0, position[0]});
            if (difference > 7'sd30) begin
                offset[k] = difference - 7'sd62;
                wrap[k]   = -2'sd1;
            end else if (difference < -7'sd31) begin
                offset[k] = difference + 7'sd62;
                wrap[k]   = 2'sd1;
            end else begin
                offset[k] = difference;
                wrap[k]   = '0;
            end
            offset_sum = offset_sum + 9'(offset[k]);
        end
    end

    // Second rank
    logic [5:0]        last_position;
    logic [9:0]        last_lap;
    logic signed [8:0] last_offset_sum;
    logic signed [1:0] last_wrap [4];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            last_position   <= 6'd30;
            last_lap        <= '0;
            last_offset_sum <= '0;
            for (int k = 0; k < 4; k++)
                last_wrap[k] <= '0;
        end else begin
            last_position   <= position[0];
            last_lap        <= lap;
            last_offset_sum <= offset_sum;
            for (int k = 0; k < 4; k++)
                last_wrap[k] <= wrap[k];
        end
    end

    // Sum and saturation
    // Each bank's reading is 62 laps plus position, which is bank 0's reading plus the bank's offset, so
    // the sum of the four movements is four times bank 0's plus the change in the offsets. Laps wrap
    // modulo 1024 here. A lost clk pulse shows up as a large step that the range check catches, and a
    // gap long enough to wrap is left to the gap watch.
    logic [9:0]         lap_step;
    logic signed [17:0] advance;
    logic signed [19:0] total;
    logic signed [11:0] bank_laps;
    logic               in_range;
    logic [12:0]        code_next;

    always_comb begin
        lap_step = lap - last_lap;
        advance  = $signed({1'b0, 17'(lap_step) * 17'd62}) + $signed({12'b0, position[0]})
                   - $signed({12'b0, last_position});
        total    = 20'(advance) * 20'sd4 + 20'(offset_sum) - 20'(last_offset_sum);

        in_range = 1'b1;
        for (int k = 0; k < 4; k++) begin
            bank_laps = $signed({2'b0, lap_step}) + 12'(wrap[k]) - 12'(last_wrap[k]);
            if (bank_laps < 0 || bank_laps > 12'(MAX_LAPS))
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
