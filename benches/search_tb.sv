// Band search on a measured VCO table

`timescale 1ns / 1ps

module search_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb = 1'b0;
    logic [4:0] ratio = '0;
    logic       range = 1'b0;
    logic [3:0] band;
    logic       hold, align, done, error;

    band_select dut (.*);

    always #25 clk_ref = ~clk_ref;

    // VCO frequency at the hold voltage, MHz, by range and code; 0 where not measured
    real    table_mhz [0:1][0:15];
    logic   missing = 1'b0;
    integer cases = 0;

    initial begin
        integer file, status, r, c;
        real    value;
        string  path;
        for (r = 0; r < 2; r++)
            for (c = 0; c < 16; c++)
                table_mhz[r][c] = 0.0;
        if (!$value$plusargs("table=%s", path)) begin
            $display("ERROR no +table");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%d %d %f\n", r, c, value);
            if (status == 3) table_mhz[r][c] = value;
            else if (status != -1) begin
                $display("ERROR unreadable table line in %s", path);
                $finish;
            end
        end
        $fclose(file);
    end

    // divided VCO: held low by align, stopped where the code is not measured
    // A code is asked for only once a count window opens on it, so the wait after reset costs no run.
    always begin
        real half_ns;
        if (align || hold === 1'bx || table_mhz[range][band] <= 0.0) begin
            if (dut.window && table_mhz[range][band] <= 0.0 && !missing) begin
                missing = 1'b1;
                $display("need %0d %0d", range, band);
            end
            fb = 1'b0;
            #1;
        end else begin
            half_ns = 0.5e3 * (32 + ratio) / table_mhz[range][band];
            #(half_ns) fb = 1'b1;
            #(half_ns) fb = 1'b0;
        end
    end

    // search each requested ratio from reset
    initial begin
        integer high, n, first, last;
        if (!$value$plusargs("range=%d", high)) high = -1;
        if (!$value$plusargs("n=%d", n)) n = 0;
        #1;
        for (integer r = 0; r < 2; r++) begin
            first = r ? 45 : 32;
            last  = r ? 63 : 47;
            for (integer k = first; k <= last; k++) begin
                if ((high < 0 || high == r) && (n == 0 || n == k)) begin
                    range   = r[0];
                    ratio   = 5'(k - 32);
                    missing = 1'b0;
                    rst_n   = 1'b0;
                    #100;
                    rst_n = 1'b1;
                    fork
                        wait (done || error || missing);
                        #250000;
                    join_any
                    disable fork;
                    if (missing) $finish;
                    cases++;
                    $display("result %0d %0d %0d %0d %0d", r, k, done, error, band);
                end
            end
        end
        $display("searches = %0d", cases);
        $finish;
    end

endmodule
