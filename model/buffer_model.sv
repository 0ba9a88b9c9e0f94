`timescale 1ns / 1ps

// Ring supply buffer as its closed-loop response from vsense to vring, a discrete state-space system
// read from +buffer=FILE, with an optional input-referred noise sequence from +buffer_noise=FILE.
module buffer_model (
    input  real vsense,
    output real vring
);

    // File: order and step in ns, then A by rows, B, C, D, the output offset in V, and the steady state
    // for a 1 V input, so that a run starts settled at its first input level.
    localparam int MAX_ORDER = 6;
    int  order;
    real step;
    real a [MAX_ORDER][MAX_ORDER];
    real b [MAX_ORDER];
    real c [MAX_ORDER];
    real d;
    real offset;
    real state [MAX_ORDER];
    real next [MAX_ORDER];
    real steady [MAX_ORDER];
    int  noise_file;
    real noise;

    function automatic real read_value(input int file, input string what);
        real value;
        if ($fscanf(file, "%f", value) != 1) begin
            $display("buffer_model: the buffer file ends before %s", what);
            $fatal(1);
        end
        return value;
    endfunction

    initial begin
        string path;
        int    file;

        if (!$value$plusargs("buffer=%s", path)) begin
            $display("buffer_model: no +buffer=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("buffer_model: cannot open %s", path);
            $fatal(1);
        end
        order = int'(read_value(file, "the order"));
        if (order < 0 || order > MAX_ORDER) begin
            $display("buffer_model: order %0d is out of range", order);
            $fatal(1);
        end
        step = read_value(file, "the step");
        for (int i = 0; i < order; i++)
            for (int j = 0; j < order; j++)
                a[i][j] = read_value(file, "A");
        for (int i = 0; i < order; i++)
            b[i] = read_value(file, "B");
        for (int i = 0; i < order; i++)
            c[i] = read_value(file, "C");
        d = read_value(file, "D");
        offset = read_value(file, "the offset");
        for (int i = 0; i < order; i++)
            steady[i] = read_value(file, "the steady state");
        $fclose(file);

        noise_file = 0;
        if ($value$plusargs("buffer_noise=%s", path)) begin
            noise_file = $fopen(path, "r");
            if (noise_file == 0) begin
                $display("buffer_model: cannot open %s", path);
                $fatal(1);
            end
        end
    end

    // vring = C x + D u + offset, x' = A x + B u, with u the input and its noise
    initial begin
        real input_now;
        // the input's first sample is taken at time zero
        #0.01;
        for (int i = 0; i < order; i++)
            state[i] = steady[i] * vsense;
        forever begin
            noise = 0.0;
            if (noise_file != 0 && $fscanf(noise_file, "%f", noise) != 1) begin
                $display("buffer_model: the noise sequence ran out at %0t", $realtime);
                $fatal(1);
            end
            input_now = vsense + noise;
            vring = d * input_now + offset;
            for (int i = 0; i < order; i++)
                vring += c[i] * state[i];
            for (int i = 0; i < order; i++) begin
                next[i] = b[i] * input_now;
                for (int j = 0; j < order; j++)
                    next[i] += a[i][j] * state[j];
            end
            for (int i = 0; i < order; i++)
                state[i] = next[i];
            #(step);
        end
    end

endmodule
