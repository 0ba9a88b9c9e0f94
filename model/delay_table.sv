`timescale 1ns / 1ps

// Unit delay against ring supply, interpolated in a table read from +delay_table=FILE.
module delay_table (
    input  real vring,
    output real unit_delay
);

    // Rows of "vring in V, unit delay in ns", rising in vring
    localparam int MAX_ROWS = 4096;
    real supply [MAX_ROWS];
    real delay [MAX_ROWS];
    int  rows;

    initial begin
        string path;
        int    file;
        real   level;
        real   value;

        rows = 0;
        if (!$value$plusargs("delay_table=%s", path)) begin
            $display("delay_table: no +delay_table=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("delay_table: cannot open %s", path);
            $fatal(1);
        end
        while ($fscanf(file, "%f %f", level, value) == 2 && rows < MAX_ROWS) begin
            if (rows > 0 && level <= supply[rows - 1]) begin
                $display("delay_table: %s does not rise in vring at row %0d", path, rows + 1);
                $fatal(1);
            end
            supply[rows] = level;
            delay[rows] = value;
            rows++;
        end
        $fclose(file);
        if (rows < 2) begin
            $display("delay_table: %s holds fewer than two rows", path);
            $fatal(1);
        end
    end

    // Outside the table the delay is held at its end value, and the bench checks the range it needs
    function automatic real lookup(input real level);
        int low;
        int high;
        int middle;
        if (level <= supply[0])
            return delay[0];
        if (level >= supply[rows - 1])
            return delay[rows - 1];
        low = 0;
        high = rows - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (supply[middle] <= level)
                low = middle;
            else
                high = middle;
        end
        return delay[low] + (delay[high] - delay[low]) * (level - supply[low]) / (supply[high] - supply[low]);
    endfunction

    always @(vring)
        if (rows >= 2)
            unit_delay = lookup(vring);

endmodule
