`timescale 1ns / 1ps

// Self-checking bench of grey_ring_logic around the model's ring and edge chain
module logic_bench;

    localparam int LAP = 62;
    localparam int MAX_LAPS = 21;
    localparam int FULL_SCALE = 8191;
    localparam int DEPTH = 8;
    localparam real PERIOD = 40.0;
    localparam real LOW_TIME = 4.0;

    // The first valid code comes at the seventh clk edge after rst_n rises: two edges of reset
    // synchronizer, one to start the ring and HOLD_SAMPLES = 3 to fill.
    localparam int FIRST_VALID = 6;

    // Model and logic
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

    // Tallies
    int    failures;
    int    case_misses;
    int    case_samples;
    int    case_count;
    string case_name;

    task automatic miss(input string text);
        failures++;
        case_misses++;
        if (case_misses <= 5)
            $display("  miss at %0.3f ns: %s", $realtime, text);
    endtask

    // Ring words of the lap, position 0 being the one where t[0] rises
    logic [30:0] word_of [LAP];

    initial begin
        for (int p = 0; p < LAP; p++) begin
            logic [30:0] johnson;
            for (int i = 0; i < 31; i++)
                johnson[i] = p < 31 ? i <= p : i >= p - 30;
            word_of[p] = johnson ^ 31'h2AAA_AAAA;
        end
    end

    function automatic int lookup(input logic [30:0] word);
        for (int p = 0; p < LAP; p++)
            if (word === word_of[p])
                return p;
        return -1;
    endfunction

    // Ring tracking
    // We follow the ring word by word and note how far it has moved at every ck edge, so that each
    // code can be held to the quarter unit delays that its bank samples span. moves and laps grow by
    // one position at a time. Anything else (a stop, a restart from the stopped word) counts as a
    // jump, and no code may span one with valid high.
    int      position = -1;
    int      moves;
    int      laps;
    int      jumps;
    realtime move_time = -1.0;
    realtime lap_time = -1.0;

    // Bank samples, by clk edge modulo DEPTH
    int      bank_edges [4];
    realtime bank_time  [4] = '{-1.0, -1.0, -1.0, -1.0};
    int      moves_low  [4][DEPTH];
    int      moves_high [4][DEPTH];
    int      laps_low   [4][DEPTH];
    int      laps_high  [4][DEPTH];
    int      jumps_at   [4][DEPTH];

    always @(t) begin : follow
        int next;
        next = (position + 1) % LAP;
        if (position >= 0 && t === word_of[next]) begin
            position = next;
            moves++;
            move_time = $realtime;
            if (next == 0) begin
                laps++;
                lap_time = $realtime;
            end

            // A ck edge in this same time step may have latched either word
            for (int k = 0; k < 4; k++) begin
                if (bank_time[k] == $realtime) begin
                    moves_high[k][(bank_edges[k] - 1) % DEPTH] = moves;
                    laps_high[k][(bank_edges[k] - 1) % DEPTH] = laps;
                end
            end
        end else begin
            position = lookup(t);
            jumps++;
            if (position < 0 && start === 1'b1)
                miss($sformatf("the model ring gave %h, no word of the lap", t));
        end
    end

    for (genvar k = 0; k < 4; k++) begin : bank
        always @(posedge ck[k]) begin
            int slot;
            slot = bank_edges[k] % DEPTH;
            bank_time[k]        = $realtime;
            moves_high[k][slot] = moves;
            moves_low[k][slot]  = moves - (move_time == $realtime ? 1 : 0);
            laps_high[k][slot]  = laps;
            laps_low[k][slot]   = laps - (lap_time == $realtime ? 1 : 0);
            jumps_at[k][slot]   = jumps;
            bank_edges[k]++;
        end
    end

    // Reset tracking
    int clk_edges;
    int release_edge = 1 << 30;

    always @(negedge rst_n) release_edge = 1 << 30;
    always @(posedge rst_n) release_edge = clk_edges;

    // Code check
    // Each clk edge j loads the code of bank samples j - 2 to j - 1. We read it half a nanosecond
    // later, before any ck edge of this period.
    int  watch_edge = -1;
    int  steady_edges [2] = '{-1, -1};
    real steady_code;
    real steady_sum;
    int  steady_valid;
    int  steady_read;
    int  recent_codes [DEPTH];
    int  recent_valid [DEPTH];

    always @(posedge clk) begin : read_code
        int j;
        j = clk_edges;
        clk_edges++;
        #0.5;
        check(j);
    end

    task automatic check(input int j);
        int  low, high, fewest, most;
        bit  jumped, filled;
        int  latest, previous;

        recent_codes[j % DEPTH] = code;
        recent_valid[j % DEPTH] = valid;
        steady_read++;
        if (valid === 1'b1) begin
            steady_sum += code;
            steady_valid++;
        end

        if ($isunknown(code) || $isunknown(valid)) begin
            if (j >= 2)
                miss($sformatf("edge %0d: code %b valid %b", j, code, valid));
            return;
        end
        if (rst_n !== 1'b1) begin
            if (code != 0 || valid || start !== 1'b0)
                miss($sformatf("edge %0d: code %0d valid %b start %b during reset", j, code, valid, start));
            return;
        end
        if (j < 2)
            return;
        for (int k = 0; k < 4; k++)
            if (bank_edges[k] != j)
                miss($sformatf("edge %0d: bank %0d has %0d samples", j, k, bank_edges[k]));

        low = 0;
        high = 0;
        fewest = 0;
        most = 0;
        jumped = 0;
        latest = (j - 1) % DEPTH;
        previous = (j - 2) % DEPTH;
        for (int k = 0; k < 4; k++) begin
            low  += moves_low[k][latest] - moves_high[k][previous];
            high += moves_high[k][latest] - moves_low[k][previous];
            fewest = laps_low[k][latest] - laps_high[k][previous] > fewest ? laps_low[k][latest] - laps_high[k][previous] : fewest;
            most   = laps_high[k][latest] - laps_low[k][previous] > most ? laps_high[k][latest] - laps_low[k][previous] : most;
            jumped |= jumps_at[k][latest] != jumps_at[k][previous];
        end
        filled = j >= release_edge + FIRST_VALID;

        if (!filled || jumped) begin
            if (valid)
                miss($sformatf("edge %0d: valid high %0s", j, jumped ? "across a ring jump" : "before the banks filled"));
            return;
        end

        case_samples++;
        if (code < (low < FULL_SCALE ? low : FULL_SCALE) || code > (high < FULL_SCALE ? high : FULL_SCALE))
            miss($sformatf("edge %0d: code %0d valid %b, count %0d to %0d over %0d laps", j, code, valid, low, high, most));
        if (most <= MAX_LAPS && !valid)
            miss($sformatf("edge %0d: valid low, count %0d over %0d laps", j, low, most));
        if (fewest > MAX_LAPS && valid)
            miss($sformatf("edge %0d: valid high, code %0d, count %0d over %0d laps", j, code, low, fewest));

        if (j == watch_edge)
            $display("  across the gap: count %0d over %0d laps, code %0d, valid %b", low, fewest, code, valid);
        foreach (steady_edges[i]) begin
            if (j == steady_edges[i]) begin
                if (!valid || code > steady_code + 2.0 || code < steady_code - 2.0)
                    miss($sformatf("edge %0d: sample %0d after the gap reads %0d valid %b against %0.2f",
                                   j, i + 2, code, valid, steady_code));
            end
        end
    endtask

    // Test-mode divider check
    // test_clk must stay low in normal mode, rise at the sixth lap after test rises (two laps of
    // synchronizer and four of the cleared divider), and then toggle every four laps.
    int test_rise_laps;
    int test_fall_laps;
    int test_clk_laps = -1;
    int test_clk_rises;
    bit first_pending;

    always @(posedge test) begin
        test_rise_laps = laps;
        first_pending = 1;
    end

    always @(negedge test) test_fall_laps = laps;

    always @(posedge test_clk) begin
        int elapsed;
        test_clk_rises++;
        if (first_pending) begin
            elapsed = laps - test_rise_laps;
            if (elapsed < 5 || elapsed > 6)
                miss($sformatf("first test_clk rise %0d laps after test rose", elapsed));
            first_pending = 0;
        end else if (laps - test_clk_laps != 8) begin
            miss($sformatf("test_clk period of %0d laps", laps - test_clk_laps));
        end
        test_clk_laps = laps;
    end

    always @(negedge test_clk) begin
        if (test === 1'b1 && laps - test_clk_laps != 4)
            miss($sformatf("test_clk high for %0d laps", laps - test_clk_laps));
    end

    // Read a picosecond after the lap edge, once the divider has taken it
    always @(laps) begin
        #0.001;
        if (test === 1'b0 && laps - test_fall_laps >= 3 && test_clk !== 1'b0)
            miss("test_clk not low three laps after test fell");
    end

    // Stimulus
    task automatic cycles(input int count);
        repeat (count) begin
            clk = 1'b0;
            #(LOW_TIME);
            clk = 1'b1;
            #(PERIOD - LOW_TIME);
        end
    endtask

    // A gap of span ns between two rising clk edges, clk held high or low
    task automatic gap(input real span, input bit held_low);
        int mean_count;
        real total;
        total = 0.0;
        mean_count = 0;
        for (int i = 1; i <= DEPTH; i++) begin
            if (recent_valid[(clk_edges - i) % DEPTH]) begin
                total += recent_codes[(clk_edges - i) % DEPTH];
                mean_count++;
            end
        end
        if (mean_count < 4)
            miss("fewer than four valid codes before the gap");
        steady_code = mean_count > 0 ? total / mean_count : -10.0;

        watch_edge = clk_edges + 1;
        steady_edges = '{clk_edges + 3, clk_edges + 4};
        if (held_low) begin
            clk = 1'b0;
            #(span - (PERIOD - LOW_TIME));
            clk = 1'b1;
            #(PERIOD - LOW_TIME);
        end else begin
            #(span - PERIOD);
        end
    endtask

    task automatic begin_case(input string name, input real delay);
        case_name = name;
        case_misses = 0;
        case_samples = 0;
        case_count++;
        unit_delay = delay;
    endtask

    task automatic end_case();
        if (case_samples == 0)
            miss("no sample was checked");
        $display("case %0s: %0d samples checked, %0d misses", case_name, case_samples, case_misses);
    endtask

    // Fresh start at one unit delay: reset for two periods, then run
    task automatic restart(input real delay);
        unit_delay = delay;
        rst_n = 1'b0;
        cycles(2);
        #(PERIOD / 3.0);
        rst_n = 1'b1;
    endtask

    // Mean code against 160 / unit_delay, the quarter units in one period
    task automatic steady(input string name, input real delay, input int samples);
        real nominal;
        begin_case(name, delay);
        restart(delay);
        cycles(FIRST_VALID + 2);
        steady_sum = 0.0;
        steady_valid = 0;
        steady_read = 0;
        cycles(samples);
        nominal = PERIOD * 4.0 / delay;
        if (steady_valid != steady_read)
            miss($sformatf("%0d of %0d codes valid", steady_valid, steady_read));
        else if (steady_sum / steady_valid > nominal + 1.0 || steady_sum / steady_valid < nominal - 1.0)
            miss($sformatf("mean code %0.2f against %0.2f", steady_sum / steady_valid, nominal));
        $display("  unit delay %0.3f ns: mean code %0.2f, nominal %0.2f", delay,
                 steady_sum / (steady_valid > 0 ? steady_valid : 1), nominal);
        end_case();
    endtask

    task automatic gap_case(input string name, input real delay, input real span, input bit held_low);
        begin_case(name, delay);
        restart(delay);
        cycles(FIRST_VALID + 6);
        $display("  unit delay %0.3f ns, clk %0s for a %0.0f ns span", delay, held_low ? "low" : "high", span);
        gap(span, held_low);
        cycles(6);
        end_case();
    endtask

    task automatic test_case(input string name, input real delay);
        int rises;
        begin_case(name, delay);
        restart(delay);
        cycles(FIRST_VALID + 4);
        for (int round = 0; round < 2; round++) begin
            rises = test_clk_rises;
            fork
                cycles(12);
                #(17.3 + 5.1 * round) test = 1'b1;
            join
            cycles(2 + int'(40.0 * LAP * delay / PERIOD));
            if (test_clk_rises - rises < 4)
                miss($sformatf("only %0d test_clk rises in test mode", test_clk_rises - rises));
            fork
                cycles(12);
                #(23.9 - 5.1 * round) test = 1'b0;
            join
        end
        end_case();
    endtask

    // Resets while running, each released at a different point of the clk period
    task automatic reset_case(input string name, input real delay, input int count);
        begin_case(name, delay);
        restart(delay);
        cycles(FIRST_VALID + 4);
        for (int i = 0; i < count; i++) begin
            fork
                cycles(3);
                begin
                    #(11.0 + i * LAP * delay / count);
                    rst_n = 1'b0;
                    #(5.0 + 7.3 * i);
                    rst_n = 1'b1;
                end
            join
            cycles(FIRST_VALID + 6);
        end
        end_case();
    endtask

    // Ring speeds from the slow corner at 0.75 V (0.4 ns) to the top at 0.85 V (0.032 ns). The gap
    // grid takes every other speed to keep the ring's events, which set the run time, in bounds.
    localparam int SPEEDS = 12;
    localparam int GAP_SPEEDS = 6;
    localparam int SPANS = 4;
    real speed     [SPEEDS];
    real gap_speed [GAP_SPEEDS];
    real span      [SPANS];

    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        test = 1'b0;
        speed = '{0.401, 0.317, 0.251, 0.199, 0.157, 0.113, 0.089, 0.078, 0.063, 0.047, 0.039, 0.032};
        gap_speed = '{0.401, 0.251, 0.157, 0.089, 0.063, 0.032};
        span = '{120.0, 360.0, 1000.0, 5000.0};
        unit_delay = speed[0];

        foreach (speed[i])
            steady($sformatf("steady_%0.3f", speed[i]), speed[i], 24);

        foreach (speed[i])
            gap_case($sformatf("pulse_removed_%0.3f", speed[i]), speed[i], 80.0, 0);

        foreach (gap_speed[i])
            foreach (span[s])
                gap_case($sformatf("gap_%0.3f_%0.0f", gap_speed[i], span[s]), gap_speed[i], span[s], (i + s) % 2);

        // Gaps that wrap the lap counter: 1034 laps at 0.078 ns and 2068 at 0.039 ns in 5 us, 1027 laps
        // at 0.157 ns in 10 us
        gap_case("wrap_0.078_5000", 0.078, 5000.0, 0);
        gap_case("wrap_0.039_5000", 0.039, 5000.0, 1);
        gap_case("wrap_0.157_10000", 0.157, 10000.0, 0);

        test_case("test_slow", speed[0]);
        test_case("test_mid", 0.113);
        test_case("test_fast", speed[SPEEDS - 1]);

        reset_case("resets_slow", speed[0], 5);
        reset_case("resets_mid", 0.113, 5);
        reset_case("resets_fast", speed[SPEEDS - 1], 5);

        $display("cases = %0d", case_count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
