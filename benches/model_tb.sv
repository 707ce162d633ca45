// Loop model testbench

`timescale 1ns / 1fs

module model_tb;

    localparam real HALF_PERIOD_NS = 25.0;
    localparam real ALIGN_FALL_NS  = 3.0;
    localparam real RESET_NS       = 200.0;
    localparam real REFERENCE_PERIOD_S = 2.0 * HALF_PERIOD_NS * 1.0e-9;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       searching;
    logic [3:0] fixed_band;
    logic       fixed_align;
    logic [4:0] ratio;
    logic       range;
    logic [3:0] band, search_band;
    logic       hold, search_hold;
    logic       align, search_align;
    logic       done, error;
    logic       fb;

    // The figures use the model's vctrl_now(), which also covers the time between its events.
    /* verilator lint_off UNUSEDSIGNAL */
    real        vctrl;
    /* verilator lint_on UNUSEDSIGNAL */

    assign band  = searching ? search_band : fixed_band;
    assign hold  = searching ? search_hold : 1'b0;
    assign align = searching ? search_align : fixed_align;

    pll_model dut (.*);

    band_select search (
        .clk_ref(ref_clk), .rst_n, .fb, .ratio, .range,
        .band(search_band), .hold(search_hold), .align(search_align), .done, .error
    );

    string  mode, edges_path;
    integer edges_file = 0;
    integer n, high, code;
    real    run_ns, kvco, icp;

    // range and run time of the loop and search modes
    task automatic read_range();
        if (!$value$plusargs("range=%d", high) || high < 0 || high > 1)
            $fatal(1, "ERROR model_tb: +range must be 0 or 1");
        if (!$value$plusargs("run_ns=%f", run_ns) || run_ns <= 0.0) $fatal(1, "ERROR model_tb: no +run_ns");
        range = high[0];
    endtask

    // edge record for the loop runs, time divided as in the model's time_s()
    always @(posedge ref_clk) if (edges_file != 0) $fwrite(edges_file, "ref %.15e\n", $realtime / 1.0e9);
    always @(posedge fb) if (edges_file != 0) $fwrite(edges_file, "fb %.15e\n", $realtime / 1.0e9);

    // The reset starts high and falls after a #0, so that band_select sees a falling edge on its reset
    // nets once they have settled, in a two-state simulator too.
    initial #0 rst_n = 1'b0;

    // Every mode ends at the one $finish below, because in Verilator a process runs on after $finish
    // until it waits.
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "ERROR model_tb: no +mode");
        if (!$value$plusargs("n=%d", n) || n < 32 || n > 63) $fatal(1, "ERROR model_tb: +n must be 32 to 63");
        ratio = 5'(n - 32);

        // phase margin from the file's pump and filter
        if (mode == "margin") begin
            if (!$value$plusargs("kvco=%f", kvco)) $fatal(1, "ERROR model_tb: no +kvco");
            searching   = 1'b0;
            range       = 1'b0;
            fixed_band  = '0;
            fixed_align = 1'b1;
            #1;
            icp = 0.5 * (dut.icp_up + dut.icp_dn);
            $display("phase_margin_deg = %.6f", pll_model_pkg::sampled_phase_margin_deg(
                REFERENCE_PERIOD_S, icp, kvco, n, dut.r, dut.c1, dut.c2));
            $display("crossover_hz = %.6e", pll_model_pkg::sampled_crossover_hz(
                REFERENCE_PERIOD_S, icp, kvco, n, dut.r, dut.c1, dut.c2));
            $display("half_period_margin_deg = %.6f", pll_model_pkg::half_period_margin_deg(
                REFERENCE_PERIOD_S, icp, kvco, n, dut.r, dut.c1, dut.c2));
            $display("continuous_margin_deg = %.6f", pll_model_pkg::phase_margin_deg(
                icp, kvco, n, dut.r, dut.c1, dut.c2));
            $display("continuous_crossover_hz = %.6e", pll_model_pkg::crossover_hz(
                icp, kvco, n, dut.r, dut.c1, dut.c2));
        end

        // closed loop on a fixed code, reference started on the first divided edge
        else if (mode == "loop") begin
            read_range();
            if (!$value$plusargs("band=%d", code) || code < 0 || code > 15)
                $fatal(1, "ERROR model_tb: +band must be 0 to 15");
            if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "ERROR model_tb: no +edges");
            edges_file = $fopen(edges_path, "w");
            if (edges_file == 0) $fatal(1, "ERROR model_tb: cannot write %s", edges_path);
            searching   = 1'b0;
            fixed_band  = 4'(code);
            fixed_align = 1'b1;
            fork
                begin
                    #(ALIGN_FALL_NS) fixed_align = 1'b0;
                    @(posedge fb);
                    forever begin
                        ref_clk = 1'b1;
                        #(HALF_PERIOD_NS) ref_clk = 1'b0;
                        #(HALF_PERIOD_NS);
                    end
                end
            join_none
            #(run_ns);
            $fclose(edges_file);
            edges_file = 0;
            $display("vctrl_end = %.6f", dut.vctrl_now());
        end

        // band search around the model, then the loop it releases
        else if (mode == "search") begin
            read_range();
            searching = 1'b1;
            fork
                forever #(HALF_PERIOD_NS) ref_clk = ~ref_clk;
                #(RESET_NS) rst_n = 1'b1;
            join_none
            #(run_ns);
            $display("result %0d %0d %0d %0d %0d %.6f", high, n, done, error, search_band, dut.vctrl_now());
        end

        else $fatal(1, "ERROR model_tb: unknown mode %s", mode);
        $finish;
    end

endmodule
