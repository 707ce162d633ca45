// Band select around the loop model

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS    = 50.0;
    localparam real REF_HZ       = 20.0e6;
    localparam real RESULT_NS    = 150000.0;
    localparam int  SHOWN_UNKNOWNS = 10;

    // The model's frequency may differ from its table point by this many counts of a 64-period
    // window (0.16 %). Cases that quantisation could decide either way are refused.
    localparam real COUNT_MARGIN = 0.1;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic [4:0] ratio = 5'd16;
    logic       range = 1'b0;
    logic [3:0] band;
    logic       hold, align, done, error;
    logic       model_fb, fb;
    real        vctrl;

    // Stuck and late VCOs are made here, by gating the model's fb on its way into band_select.
    // The reset test also leaves fb undriven and ratio and range unknown while rst_n is low.
    logic       fb_running = 1'b1;
    logic       fb_floating = 1'b0;
    logic       setting_unknown = 1'b0;
    logic [4:0] ratio_in;
    logic       range_in;

    assign fb       = fb_floating ? 1'bz : (model_fb & fb_running);
    assign ratio_in = setting_unknown ? 5'bx : ratio;
    assign range_in = setting_unknown ? 1'bx : range;

    // The model stops on an unknown input, so it is given the last known value of each output of
    // band_select. The reset test counts the unknowns themselves.
    logic [3:0] model_band;
    logic       model_hold, model_align;

    always @(band) if (!$isunknown(band)) model_band = band;
    always @(hold) if (!$isunknown(hold)) model_hold = hold;
    always @(align) if (!$isunknown(align)) model_align = align;

    pll_model model (
        .ref_clk(clk_ref), .band(model_band), .range(range), .hold(model_hold), .align(model_align),
        .ratio(ratio), .fb(model_fb), .vctrl(vctrl)
    );

    band_select dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .ratio(ratio_in), .range(range_in),
        .band(band), .hold(hold), .align(align), .done(done), .error(error)
    );

    always #(PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    // test bookkeeping
    integer tests = 0;
    integer failed = 0;
    string  problem = "";

    function automatic void note(input string text);
        if (problem == "") problem = text;
    endfunction

    task automatic conclude(input string name, input string result);
        tests++;
        if (problem == "") begin
            $display("pass %s: %s", name, result);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, problem);
        end
        problem = "";
    endtask

    // read the VCO table at the hold voltage from the model's parameter file
    real  hold_hz [0:1][0:15];
    logic hold_point [0:1][0:15];

    task automatic read_table();
        integer file, high, code, fields;
        real    volts, hertz, hold_volts;
        string  path, line, name;
        logic   have_hold;
        for (int r = 0; r < 2; r++)
            for (int c = 0; c < 16; c++)
                hold_point[r][c] = 1'b0;
        if (!$value$plusargs("model=%s", path)) begin
            $display("ERROR no +model parameter file");
            $finish;
        end

        // find the hold voltage, then the table points on it
        have_hold = 1'b0;
        for (int pass = 0; pass < 2; pass++) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("ERROR cannot open %s", path);
                $finish;
            end
            while ($fgets(line, file)) begin
                fields = $sscanf(line, "%s %d %d %f %f", name, high, code, volts, hertz);
                if (pass == 0 && name == "hold_v" && $sscanf(line, "%s %f", name, hold_volts) == 2) begin
                    have_hold = 1'b1;
                end else if (pass == 1 && name == "vco" && fields == 5 && high >= 0 && high < 2
                             && code >= 0 && code < 16 && volts > hold_volts - 1e-6
                             && volts < hold_volts + 1e-6) begin
                    hold_hz[high][code]    = hertz;
                    hold_point[high][code] = 1'b1;
                end
            end
            $fclose(file);
            if (!have_hold) begin
                $display("ERROR no hold_v in %s", path);
                $finish;
            end
        end
    endtask

    // counts of a window of fb edges: floor or ceiling of the ideal, saturating at 255
    function automatic int lowest_count(input real ideal);
        real count;
        count = $floor(ideal - COUNT_MARGIN);
        return (count > 255.0) ? 255 : int'(count);
    endfunction

    function automatic int highest_count(input real ideal);
        real count;
        count = $ceil(ideal + COUNT_MARGIN);
        return (count > 255.0) ? 255 : int'(count);
    endfunction

    function automatic int nearest_distance(input real ideal);
        int low, high;
        low  = lowest_count(2.0 * ideal);
        high = highest_count(2.0 * ideal);
        if (low <= 128 && high >= 128) return 0;
        return (high < 128) ? 128 - high : low - 128;
    endfunction

    function automatic int farthest_distance(input real ideal);
        int low, high;
        low  = lowest_count(2.0 * ideal);
        high = highest_count(2.0 * ideal);
        return (128 - low > high - 128) ? 128 - low : high - 128;
    endfunction

    string doubt = "";

    // Expected result from the table alone: the code whose 128-period count is nearest 128, the
    // lower one on a tie, or -1 (error) when that code's 64-period count lies outside 60 to 68.
    // ideal[] is the 64-period count, so the 128-period one is twice it.
    function automatic int expected_code(input logic high, input int n);
        real target, ideal [0:15], distance [0:15], confirm;
        int  best, low, top;
        doubt  = "";
        target = n * REF_HZ;
        for (int c = 0; c < 16; c++) begin
            if (!hold_point[high][c]) begin
                doubt = $sformatf("the table has no point of range %0d, code %0d at the hold voltage", high, c);
                return -2;
            end
            if (c > 0 && hold_hz[high][c] <= hold_hz[high][c - 1]) begin
                doubt = $sformatf("range %0d of the table does not rise at code %0d", high, c);
                return -2;
            end
            ideal[c]    = 64.0 * hold_hz[high][c] / target;
            distance[c] = (2.0 * ideal[c] > 255.0) ? 127.0 : ((2.0 * ideal[c] > 128.0) ? 2.0 * ideal[c] - 128.0
                                                                                      : 128.0 - 2.0 * ideal[c]);
        end

        best = 0;
        for (int c = 1; c < 16; c++)
            if (distance[c] < distance[best]) best = c;

        // refuse a choice that the quantisation of either count could turn
        for (int c = 0; c < 16; c++) begin
            if (c < best && farthest_distance(ideal[best]) >= nearest_distance(ideal[c]))
                doubt = $sformatf("codes %0d and %0d lie too near each other around N = %0d", c, best, n);
            if (c > best && nearest_distance(ideal[c]) < farthest_distance(ideal[best]))
                doubt = $sformatf("codes %0d and %0d lie too near each other around N = %0d", best, c, n);
        end

        confirm = ideal[best];
        low     = lowest_count(confirm);
        top     = highest_count(confirm);
        if (doubt != "") return -2;
        if (low >= 60 && top <= 68) return best;
        if (top < 60 || low > 68) return -1;
        doubt = $sformatf("the confirming count of code %0d, %0.2f, lies at the edge of 60 to 68", best, confirm);
        return -2;
    endfunction

    // release order: align high for two periods, then hold falls on the next falling edge
    realtime align_rose = 0.0;
    realtime align_fell = 0.0;
    realtime done_at = 0.0;
    realtime started = 0.0;
    integer  releases = 0;
    integer  done_rises = 0;

    always @(posedge align) align_rose = $realtime;
    always @(negedge align) align_fell = $realtime;

    always @(posedge done) begin
        done_rises++;
        done_at = $realtime;
    end

    always @(posedge rst_n) started = $realtime;

    always @(negedge hold) begin
        if (rst_n === 1'b1) begin
            releases++;
            if (align_fell - align_rose < 99.0 || align_fell - align_rose > 101.0)
                note($sformatf("align was high for %0.1f ns", align_fell - align_rose));
            if ($realtime - align_fell < 20.0 || $realtime - align_fell > 30.0 || clk_ref)
                note($sformatf("hold fell %0.1f ns after align", $realtime - align_fell));
        end
    end

    // unknown outputs, sampled just after every reference edge and every change of rst_n
    logic   checking = 1'b0;
    integer checked = 0;
    integer unknowns = 0;

    task automatic count_unknowns();
        logic [7:0] outputs;
        outputs = {band, hold, align, done, error};
        checked++;
        for (int k = 0; k < 8; k++) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknowns++;
                if (unknowns <= SHOWN_UNKNOWNS)
                    $display("  unknown output bit %0d of {band, hold, align, done, error} at %0.1f ns: %b",
                             k, $realtime, outputs);
            end
        end
    endtask

    always @(clk_ref or rst_n) begin
        #1;
        if (checking) count_unknowns();
    end

    // start a search from reset with the given setting
    task automatic power_up(input logic high, input int n);
        range      = high;
        ratio      = 5'(n - 32);
        fb_running = 1'b1;
        rst_n      = 1'b0;
        #(3.0 * PERIOD_NS + 7.0);
        releases   = 0;
        done_rises = 0;
        rst_n      = 1'b1;
    endtask

    task automatic wait_result();
        fork
            wait (done || error);
            #(RESULT_NS);
        join_any
        disable fork;
    endtask

    // check the outcome, and that a released loop stays released
    task automatic check_result(input int expected, output string result);
        logic [3:0] kept;
        result = "";
        if (expected < 0) begin
            if (!error) note($sformatf("no error after %0.0f us, band %0d, done %b", RESULT_NS / 1000.0, band, done));
            if (done_rises != 0) note("done rose");
            if (releases != 0 || !hold) note("hold fell");
            result = $sformatf("error %0.1f us after the start, hold high", ($realtime - started) / 1000.0);
        end else begin
            if (error) note($sformatf("error raised, expected code %0d", expected));
            else if (!done) note($sformatf("no result after %0.0f us", RESULT_NS / 1000.0));
            else if (band !== 4'(expected)) note($sformatf("code %0d, expected %0d", band, expected));
            if (hold) note("hold still high");
            if (releases != 1) note($sformatf("%0d releases of hold", releases));
            kept = band;
            #2000;
            if (band !== kept || !done || hold || error) note("the result changed after done");
            result = $sformatf("code %0d, done %0.1f us after the start", band, (done_at - started) / 1000.0);
        end
    endtask

    function automatic int expectation(input logic high, input int n);
        int expected;
        expected = expected_code(high, n);
        if (doubt != "") note({"the case can't be judged: ", doubt});
        return expected;
    endfunction

    // directed tests
    task automatic search(input string name, input logic high, input int n);
        int    expected;
        string result;
        expected = expectation(high, n);
        if (problem == "") begin
            power_up(high, n);
            wait_result();
            check_result(expected, result);
        end
        conclude(name, result);
    endtask

    task automatic late_start(input string name, input logic high, input int n, input real late_ns);
        int    expected;
        string result;
        expected = expectation(high, n);
        if (problem == "") begin
            power_up(high, n);
            fb_running = 1'b0;
            #(late_ns);
            fb_running = 1'b1;
            wait_result();
            check_result(expected, result);
        end
        conclude(name, result);
    endtask

    task automatic stuck_low(input string name, input logic high, input int n);
        string result;
        power_up(high, n);
        fb_running = 1'b0;
        wait_result();
        check_result(-1, result);
        fb_running = 1'b1;
        conclude(name, result);
    endtask

    // change the setting at a time after release, or after done when at_ns is negative
    task automatic change(input string name, input logic high, input int n, input logic new_high,
                          input int new_n, input real at_ns);
        int    first, expected;
        string result;
        first    = expectation(high, n);
        expected = expectation(new_high, new_n);
        if (problem == "") begin
            power_up(high, n);
            if (at_ns < 0.0) begin
                wait_result();
                check_result(first, result);
                if (problem != "") problem = {"first search: ", problem};
                #(-at_ns);
            end else begin
                #(at_ns);
                if (done || error) note("the search ended before the change");
            end
            releases   = 0;
            done_rises = 0;
            range      = new_high;
            ratio      = 5'(new_n - 32);
            started    = $realtime;
            #(2.0 * PERIOD_NS);
            if (hold !== 1'b1 || done !== 1'b0 || band !== 4'd0)
                note($sformatf("no restart two periods after the change: hold %b, done %b, band %0d", hold, done, band));
            wait_result();
            check_result(expected, result);
        end
        conclude(name, result);
    endtask

    task automatic reset_during_search(input string name, input logic high, input int n, input real at_ns);
        int    expected;
        string result;
        expected = expectation(high, n);
        if (problem == "") begin
            power_up(high, n);
            #(at_ns);
            rst_n = 1'b0;
            #1;
            if ({band, hold, align, done, error} !== 8'b0000_1_0_0_0)
                note($sformatf("outputs at reset: band %0d, hold %b, align %b, done %b, error %b",
                               band, hold, align, done, error));
            #(4.0 * PERIOD_NS);
            releases   = 0;
            done_rises = 0;
            rst_n      = 1'b1;
            wait_result();
            check_result(expected, result);
        end
        conclude(name, result);
    endtask

    // Reset test: every output must be known just after every reference edge, from the assertion of
    // rst_n on, through the resets at power-up, in lock, in a search and after an error.
    task automatic reset_test(input logic high, input int n);
        int    expected;
        string result;
        expected = expectation(high, n);
        range    = high;
        ratio    = 5'(n - 32);
        #1;
        rst_n    = 1'b0;
        checking = 1'b1;

        // hold reset with every input driven, then with fb undriven and the setting unknown
        repeat (4) @(posedge clk_ref);
        fb_floating     = 1'b1;
        setting_unknown = 1'b1;
        repeat (6) @(posedge clk_ref);

        // change the setting while in reset, on and between edges
        setting_unknown = 1'b0;
        for (int k = 0; k < 6; k++) begin
            @(posedge clk_ref);
            ratio = 5'(k * 7);
            #13;
            range = k[0];
        end
        range = high;
        ratio = 5'(n - 32);
        @(negedge clk_ref);
        #9;
        fb_floating = 1'b0;
        releases    = 0;
        done_rises  = 0;
        rst_n       = 1'b1;
        wait_result();
        check_result(expected, result);
        conclude("reset at power-up, fb undriven, setting unknown and changing", result);

        // reset the locked loop with fb running, and change the setting during it
        #(7.0 * PERIOD_NS + 3.0);
        rst_n = 1'b0;
        repeat (3) @(negedge clk_ref);
        setting_unknown = 1'b1;
        repeat (3) @(negedge clk_ref);
        setting_unknown = 1'b0;
        ratio = 5'(n - 31);
        #21;
        ratio = 5'(n - 32);
        releases   = 0;
        done_rises = 0;
        rst_n      = 1'b1;
        wait_result();
        check_result(expected, result);
        conclude("reset in lock, fb running, setting unknown and changing", result);

        // reset in the first trial count with fb left undriven
        #7;
        rst_n = 1'b0;
        #(3.0 * PERIOD_NS);
        releases   = 0;
        done_rises = 0;
        rst_n      = 1'b1;
        #(268.0 * PERIOD_NS + 11.0);
        rst_n       = 1'b0;
        fb_floating = 1'b1;
        #(5.0 * PERIOD_NS + 4.0);
        fb_floating = 1'b0;
        releases   = 0;
        done_rises = 0;
        rst_n      = 1'b1;
        wait_result();
        check_result(expected, result);
        conclude("reset in a trial count, fb undriven", result);

        // reset with the VCO stopped, and again after the error
        #7;
        rst_n      = 1'b0;
        fb_running = 1'b0;
        #(3.0 * PERIOD_NS);
        releases   = 0;
        done_rises = 0;
        rst_n      = 1'b1;
        wait_result();
        check_result(-1, result);
        conclude("reset with fb stuck low", result);
        #(2.0 * PERIOD_NS + 7.0);
        rst_n = 1'b0;
        #(3.0 * PERIOD_NS);
        fb_running = 1'b1;
        rst_n      = 1'b1;
        #(3.0 * PERIOD_NS);

        checking = 1'b0;
        $display("reset checks = %0d", checked);
        $display("unknown_outputs = %0d", unknowns);
    endtask

    // run one suite, named by +suite, on the table named by +model
    initial begin
        string suite;
        read_table();
        if (!$value$plusargs("suite=%s", suite)) begin
            $display("ERROR no +suite");
            $finish;
        end
        $display("suite %s", suite);
        if (suite != "reset") rst_n = 1'b0;

        // Icarus can't take a string as a case expression, hence the chain.
        if (suite == "reset") begin
            reset_test(1'b0, 44);
        end else if (suite == "typical") begin
            search("typical low N=40", 1'b0, 40);
            search("typical high N=46", 1'b1, 46);
            search("typical high N=63", 1'b1, 63);
            late_start("late start N=38", 1'b0, 38, 13500.0);
            stuck_low("fb stuck low", 1'b1, 48);
            change("ratio change in the search N=40 to 34", 1'b0, 40, 1'b0, 34, 17020.0);
            change("range change in the search N=46", 1'b0, 46, 1'b1, 46, 30010.0);
            change("ratio change after done N=49 to 58", 1'b1, 49, 1'b1, 58, -5000.0);
            change("range change after done N=47", 1'b1, 47, 1'b0, 47, -3000.0);
            reset_during_search("reset in the search N=53", 1'b1, 53, 21013.0);
        end else if (suite == "slow") begin
            search("slow low N=46", 1'b0, 46);
            search("slow high N=58", 1'b1, 58);
        end else if (suite == "fast") begin
            search("fast low N=32", 1'b0, 32);
            search("fast high N=60", 1'b1, 60);
        end else if (suite == "top_code") begin
            search("top code N=47", 1'b0, 47);
        end else if (suite == "code_zero") begin
            search("code 0 fast N=32", 1'b0, 32);
        end else if (suite == "too_fast") begin
            search("too fast N=32", 1'b0, 32);
        end else if (suite == "saturation") begin
            search("trial count saturated N=32", 1'b0, 32);
            search("compare count saturated N=48", 1'b1, 48);
        end else begin
            $display("ERROR unknown suite %s", suite);
            $finish;
        end

        $display("%0d tests, %0d failed", tests, failed);
        $finish;
    end

endmodule
