// Band select search testbench

`timescale 1ns / 1ps

module band_select_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb = 1'b0;
    logic [4:0] ratio = '0;
    logic       range = 1'b0;
    logic [3:0] band;
    logic       hold, align, done, error;

    band_select dut (.*);

    always #25 clk_ref = ~clk_ref;

    // table-driven VCO and divider stand-in
    real    scale = 1.0;
    real    start_ns = 0.0;
    logic   stuck = 1'b0;
    integer failures = 0;

    function automatic real vco_mhz(input logic [3:0] code, input logic high_range);
        real base;
        base = high_range ? 780.0 : 560.0;
        return scale * base * (16.0 + code) / 16.0;
    endfunction

    always begin
        real half_ns;
        if (stuck || align || $realtime < start_ns) begin
            fb = 1'b0;
            #1;
        end else begin
            half_ns = 0.5e3 * (32 + ratio) / vco_mhz(band, range);
            #(half_ns) fb = 1'b1;
            #(half_ns) fb = 1'b0;
        end
    end

    // release order: align falls after a rising edge, hold on the next falling edge
    realtime align_fell = 0;
    integer  releases = 0;

    always @(negedge align) align_fell = $realtime;

    always @(negedge hold) begin
        releases++;
        if ($realtime - align_fell < 20.0 || $realtime - align_fell > 30.0 || clk_ref) begin
            failures++;
            $display("FAIL release order: hold fell %0.1f ns after align", $realtime - align_fell);
        end
    end

    // run one search from reset
    // expected -1 means the search must end in error with hold still high
    task automatic search(input string name, input real table_scale, input logic high_range,
                          input integer n, input real late_ns, input integer expected);
        scale    = table_scale;
        range    = high_range;
        ratio    = 5'(n - 32);
        stuck    = 1'b0;
        rst_n    = 1'b0;
        #100;
        start_ns = $realtime + late_ns;
        rst_n    = 1'b1;
        fork
            wait (done || error);
            #200000;
        join_any
        disable fork;
        if (expected < 0) begin
            if (done || !error || !hold) begin
                failures++;
                $display("FAIL %s: done=%b error=%b hold=%b, expected an error", name, done, error, hold);
            end else begin
                $display("pass %s: error at %0t", name, $time);
            end
        end else if (!done || error || band != 4'(expected) || hold) begin
            failures++;
            $display("FAIL %s: done=%b error=%b hold=%b band=%0d, expected %0d", name, done, error, hold, band, expected);
        end else begin
            $display("pass %s: band %0d at %0t", name, band, $time);
        end
    endtask

    initial begin
        $display("band_select search tests");

        search("typical low N=40",  1.00, 1'b0, 40,   0.0,  7);
        search("typical high N=46", 1.00, 1'b1, 46,   0.0,  3);
        search("typical high N=63", 1.00, 1'b1, 63,   0.0, 10);
        search("slow low N=46",     0.88, 1'b0, 46,   0.0, 14);
        search("slow high N=58",    0.88, 1'b1, 58,   0.0, 11);
        search("fast low N=32",     1.12, 1'b0, 32,   0.0,  0);
        search("fast high N=60",    1.12, 1'b1, 60,   0.0,  6);
        search("late start N=38",   1.00, 1'b0, 38, 13500.0, 6);
        search("top code N=47",     0.85, 1'b0, 47,   0.0, 15);
        search("code 0 fast N=32",  1.21, 1'b0, 32,   0.0,  0);
        search("too fast N=32",     1.30, 1'b0, 32,   0.0, -1);

        // fb stuck low never releases the loop
        rst_n = 1'b0;
        stuck = 1'b1;
        ratio = 5'd16;
        range = 1'b1;
        #100;
        rst_n = 1'b1;
        #200000;
        if (done || !hold || !error) begin
            failures++;
            $display("FAIL fb stuck low: done=%b hold=%b error=%b", done, hold, error);
        end else begin
            $display("pass fb stuck low: hold stays high, error raised");
        end

        if (releases != 10) begin
            failures++;
            $display("FAIL %0d releases seen, expected 10", releases);
        end

        $display("%0d passed, %0d failed", 13 - failures, failures);
        $finish;
    end

endmodule
