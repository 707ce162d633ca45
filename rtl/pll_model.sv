// Loop real-number model

`timescale 1ns / 1fs

module pll_model (
    input  logic       ref_clk,
    input  logic [3:0] band,
    input  logic       range,
    input  logic       hold,
    input  logic       align,
    input  logic [4:0] ratio,
    output logic       fb,
    output real        vctrl
);

    localparam int  SCALARS     = 12;
    localparam int  MAX_POINTS  = 8;
    localparam int  MAX_WORDS   = 6;
    localparam int  QUEUE_DEPTH = 4;
    localparam bit  UP          = 1'b0;
    localparam bit  DN          = 1'b1;
    localparam real NS          = 1.0e-9;
    localparam real GAUSS_NODE  = 0.77459666924148338;  // sqrt(3/5)
    localparam real MAX_STEP    = 1.0e-6;
    localparam real QUIET_V     = 1.0e-9;
    localparam real RAMP_STEP_V = 0.1;

    // parameters from the +model file, step scale from +step_scale
    real icp_up, icp_dn, reset_pulse, pulse_skew, r, c1, c2, hold_v, r_hold, v_start, kvco_over_f;
    real first_charge;
    real step_scale;

    // VCO tuning, by range and code, sorted by vctrl: ln f and its slope up to the next point
    int  points   [0:1][0:15];
    real tune_v   [0:1][0:15][0:MAX_POINTS - 1];
    real tune_ln  [0:1][0:15][0:MAX_POINTS - 1];
    real tune_k   [0:1][0:15][0:MAX_POINTS - 1];

    // inputs as last seen
    logic       ref_seen, hold_seen, align_seen, high_seen;
    logic [3:0] code_seen;
    logic [4:0] ratio_seen;

    // filter state, and its modes over the current interval:
    // v(s) = level + slope s + fast e^(lambda_fast s) + slow e^(lambda_slow s)
    real now_s, v1, v2;
    real lambda_fast, lambda_slow;
    real level1, fast1, slow1, level2, fast2, slow2, slope;

    // PFD flip-flops, and the edges on their way to them through the input skew
    logic flop [0:1];
    logic reset_pending;
    logic first_pending;
    real  reset_at;
    real  skew_delay [0:1];
    real  edge_time [0:1][0:QUEUE_DEPTH - 1];
    int   edge_count [0:1];

    // divider: VCO cycles since the last rising fb edge or the release
    real cycles;

    // end of the wait for the next internal event
    event step_due;

    task automatic fail(input string message);
        $fatal(1, "ERROR pll_model: %s", message);
    endtask

    function automatic bit is_digit(input logic [7:0] character);
        return character >= "0" && character <= "9";
    endfunction

    // space, tab, line ends and other control characters
    function automatic bit is_space(input logic [7:0] character);
        return character <= " ";
    endfunction

    // index just past the run of digits that starts at k
    function automatic int digits_end(input string text, input int k);
        while (k < text.len() && is_digit(text[k])) k++;
        return k;
    endfunction

    // a decimal number such as 40e-6, -0.5 or 1.5E+3, with nothing after it
    function automatic bit is_number(input string text);
        int k, start, mantissa;
        k = 0;
        if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
        start    = k;
        k        = digits_end(text, k);
        mantissa = k - start;
        if (k < text.len() && text[k] == ".") begin
            start    = k + 1;
            k        = digits_end(text, start);
            mantissa = mantissa + k - start;
        end
        if (mantissa == 0) return 1'b0;
        if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
            k++;
            if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
            start = k;
            k     = digits_end(text, k);
            if (k == start) return 1'b0;
        end
        return k == text.len();
    endfunction

    // Icarus 13 crashes on atoreal() of an element of a string array, so the word is passed by value.
    function automatic real number_value(input string text);
        return text.atoreal();
    endfunction

    // value of a range or code written as one or two digits, else -1
    function automatic int index_value(input string text);
        if (text.len() == 0 || text.len() > 2 || !is_digit(text[0])) return -1;
        if (text.len() == 2 && !is_digit(text[1])) return -1;
        return text.atoi();
    endfunction

    // read the parameter file
    // Every line is split into words and each number is checked here rather than by $sscanf,
    // because the simulators' $sscanf disagree on both. Verilator returns -1 instead of the count
    // when the line ends before the last conversion, and its %f takes words such as 1e, - or 1.2.3.
    task automatic read_parameters();
        string path, line;
        string names [0:SCALARS - 1];
        string words [0:MAX_WORDS - 1];
        real   values [0:SCALARS - 1];
        bit    seen [0:SCALARS - 1];
        int    file, number, word_count, start, found, high, code, count, k, j;
        real   volts, hertz, swap;

        names[0] = "icp_up";  names[1] = "icp_dn";  names[2] = "reset_pulse"; names[3] = "pulse_skew";
        names[4] = "r";       names[5] = "c1";      names[6] = "c2";          names[7] = "hold_v";
        names[8] = "r_hold";  names[9] = "v_start"; names[10] = "kvco_over_f"; names[11] = "first_charge";
        for (k = 0; k < SCALARS; k++) seen[k] = 1'b0;
        for (high = 0; high < 2; high++)
            for (code = 0; code < 16; code++)
                points[high][code] = 0;

        if (!$value$plusargs("model=%s", path)) fail("no +model=PATH");
        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot open %s", path));

        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;

            // drop the comment
            for (k = 0; k < line.len(); k++)
                if (line[k] == "#") break;
            if (k == 0) line = "";
            else line = line.substr(0, k - 1);

            // split the rest into words, skip blank lines
            word_count = 0;
            start      = -1;
            for (k = 0; k <= line.len(); k++)
                if (k < line.len() && !is_space(line[k])) begin
                    if (start < 0) start = k;
                end else if (start >= 0) begin
                    if (word_count < MAX_WORDS) words[word_count] = line.substr(start, k - 1);
                    word_count++;
                    start = -1;
                end
            if (word_count == 0) continue;

            // VCO table point
            if (words[0] == "vco") begin
                high  = -1;
                code  = -1;
                volts = 0.0;
                hertz = 0.0;
                if (word_count == 5 && is_number(words[3]) && is_number(words[4])) begin
                    high  = index_value(words[1]);
                    code  = index_value(words[2]);
                    volts = number_value(words[3]);
                    hertz = number_value(words[4]);
                end
                if (high < 0 || high > 1 || code < 0 || code > 15 || hertz <= 0.0)
                    fail($sformatf("%s:%0d: expected 'vco RANGE CODE VCTRL FREQ'", path, number));
                if (points[high][code] == MAX_POINTS)
                    fail($sformatf("%s:%0d: more than %0d points for one code", path, number, MAX_POINTS));
                tune_v[high][code][points[high][code]]  = volts;
                tune_ln[high][code][points[high][code]] = $ln(hertz);
                points[high][code]++;
                continue;
            end

            // scalar parameter
            found = -1;
            for (k = 0; k < SCALARS; k++)
                if (words[0] == names[k]) found = k;
            if (found < 0) fail($sformatf("%s:%0d: unknown parameter '%s'", path, number, words[0]));
            if (word_count != 2 || !is_number(words[1]))
                fail($sformatf("%s:%0d: expected '%s VALUE'", path, number, words[0]));
            if (seen[found]) fail($sformatf("%s:%0d: %s given twice", path, number, words[0]));
            values[found] = number_value(words[1]);
            seen[found]   = 1'b1;
        end
        $fclose(file);

        for (k = 0; k < SCALARS; k++)
            if (!seen[k]) fail($sformatf("%s: no %s", path, names[k]));
        icp_up      = values[0];
        icp_dn      = values[1];
        reset_pulse = values[2];
        pulse_skew  = values[3];
        r           = values[4];
        c1          = values[5];
        c2          = values[6];
        hold_v      = values[7];
        r_hold      = values[8];
        v_start     = values[9];
        kvco_over_f = values[10];
        first_charge = values[11];
        if (icp_up < 0.0 || icp_dn < 0.0 || reset_pulse <= 0.0 || r <= 0.0 || c1 <= 0.0 || c2 <= 0.0
            || r_hold <= 0.0 || kvco_over_f <= 0.0)
            fail($sformatf("%s: currents, reset_pulse, r, c1, c2, r_hold and kvco_over_f must be positive", path));

        // sort each code's points and take the log slope of every segment
        for (high = 0; high < 2; high++)
            for (code = 0; code < 16; code++) begin
                count = points[high][code];
                for (k = 1; k < count; k++)
                    for (j = k; j > 0 && tune_v[high][code][j] < tune_v[high][code][j - 1]; j--) begin
                        swap = tune_v[high][code][j];
                        tune_v[high][code][j] = tune_v[high][code][j - 1];
                        tune_v[high][code][j - 1] = swap;
                        swap = tune_ln[high][code][j];
                        tune_ln[high][code][j] = tune_ln[high][code][j - 1];
                        tune_ln[high][code][j - 1] = swap;
                    end
                if (count == 1) tune_k[high][code][0] = kvco_over_f;
                for (k = 0; k + 1 < count; k++) begin
                    if (tune_v[high][code][k + 1] <= tune_v[high][code][k]
                        || tune_ln[high][code][k + 1] <= tune_ln[high][code][k])
                        fail($sformatf("%s: range %0d code %0d does not rise with vctrl", path, high, code));
                    tune_k[high][code][k] = (tune_ln[high][code][k + 1] - tune_ln[high][code][k])
                                          / (tune_v[high][code][k + 1] - tune_v[high][code][k]);
                end
            end
    endtask

    // VCO frequency at the code last seen, log-linear between points and beyond the ends
    function automatic real frequency(input real v);
        int k;
        k = 0;
        while (k + 2 < points[high_seen][code_seen] && v > tune_v[high_seen][code_seen][k + 1]) k++;
        return $exp(tune_ln[high_seen][code_seen][k]
                    + tune_k[high_seen][code_seen][k] * (v - tune_v[high_seen][code_seen][k]));
    endfunction

    function automatic real vctrl_after(input real s);
        return level2 + slope * s + fast2 * $exp(lambda_fast * s) + slow2 * $exp(lambda_slow * s);
    endfunction

    // simulation time in seconds
    // The time is divided rather than multiplied by NS, because Verilator 5.046 truncates $realtime
    // to whole nanoseconds when it is a factor of a product.
    function automatic real time_s();
        return $realtime / 1.0e9;
    endfunction

    // vctrl between events, for the testbench
    function automatic real vctrl_now();
        return vctrl_after(time_s() - now_s);
    endfunction

    // VCO cycles over the next s seconds, three-point Gauss-Legendre
    function automatic real cycles_in(input real s);
        real half;
        half = 0.5 * s;
        return half * (5.0 / 9.0 * (frequency(vctrl_after(half * (1.0 - GAUSS_NODE)))
                                    + frequency(vctrl_after(half * (1.0 + GAUSS_NODE))))
                       + 8.0 / 9.0 * frequency(vctrl_after(half)));
    endfunction

    // instant within the next s seconds where `remaining` more cycles have run, by Newton
    function automatic real crossing(input real s, input real cycles_over_s, input real remaining);
        real t, step;
        if (remaining <= 0.0) return 0.0;
        t = s * remaining / cycles_over_s;
        for (int k = 0; k < 20; k++) begin
            step = (cycles_in(t) - remaining) / frequency(vctrl_after(t));
            t    = t - step;
            if (t < 0.0) t = 0.0;
            if (t > s) t = s;
            if (step < 1.0e-19 && step > -1.0e-19) break;
        end
        return t;
    endfunction

    // modes of the exact filter solution for the present current and hold
    task automatic set_modes();
        real current, total, charge, held_difference, difference, target, d1, d2;
        real a11, a12, a21, a22, trace, determinant;
        current = (flop[UP] ? icp_up : 0.0) - (flop[DN] ? icp_dn : 0.0);
        total   = c1 + c2;

        // free: the charge ramps with the current, the difference across R relaxes with R Cs
        if (!hold_seen) begin
            charge          = c1 * v1 + c2 * v2;
            held_difference = current * r * c1 / total;
            difference      = v2 - v1;
            lambda_fast     = -total / (r * c1 * c2);
            lambda_slow     = 0.0;
            slope  = current / total;
            level1 = (charge - c2 * held_difference) / total;
            level2 = (charge + c1 * held_difference) / total;
            fast1  = -c2 * (difference - held_difference) / total;
            fast2  = c1 * (difference - held_difference) / total;
            slow1  = 0.0;
            slow2  = 0.0;
        end

        // held: both nodes relax to hold_v + i r_hold on the two eigenvalues
        else begin
            a11 = -1.0 / (r * c1);
            a12 = 1.0 / (r * c1);
            a21 = 1.0 / (r * c2);
            a22 = -(1.0 / r + 1.0 / r_hold) / c2;
            trace       = a11 + a22;
            determinant = a11 * a22 - a12 * a21;
            lambda_fast = 0.5 * (trace - $sqrt(trace * trace - 4.0 * determinant));
            lambda_slow = determinant / lambda_fast;
            target = hold_v + current * r_hold;
            d1     = v1 - target;
            d2     = v2 - target;
            slope  = 0.0;
            level1 = target;
            level2 = target;
            fast1  = ((a11 - lambda_slow) * d1 + a12 * d2) / (lambda_fast - lambda_slow);
            fast2  = (a21 * d1 + (a22 - lambda_slow) * d2) / (lambda_fast - lambda_slow);
            slow1  = d1 - fast1;
            slow2  = d2 - fast2;
        end
        vctrl = v2;
    endtask

    // longest step that the quadrature integrates well: a time constant of every excited mode
    // A mode below QUIET_V moves the phase by far less than a femtosecond a step, so it is ignored.
    function automatic real step_limit();
        real limit;
        limit = MAX_STEP;
        if ((fast2 > QUIET_V || fast2 < -QUIET_V) && -1.0 / lambda_fast < limit) limit = -1.0 / lambda_fast;
        if ((slow2 > QUIET_V || slow2 < -QUIET_V) && -1.0 / lambda_slow < limit) limit = -1.0 / lambda_slow;
        if (slope != 0.0 && RAMP_STEP_V / (slope < 0.0 ? -slope : slope) < limit)
            limit = RAMP_STEP_V / (slope < 0.0 ? -slope : slope);
        return step_scale * limit;
    endfunction

    // advance the filter and the VCO phase to time t
    task automatic advance(input real t, input real vco_cycles);
        real s, decay_fast, decay_slow;
        s          = t - now_s;
        decay_fast = $exp(lambda_fast * s);
        decay_slow = $exp(lambda_slow * s);
        v1 = level1 + slope * s + fast1 * decay_fast + slow1 * decay_slow;
        v2 = level2 + slope * s + fast2 * decay_fast + slow2 * decay_slow;
        if (!align_seen) cycles = cycles + vco_cycles;
        now_s = t;
    endtask

    // PFD
    task automatic pfd_clear();
        flop[UP]      = 1'b0;
        flop[DN]      = 1'b0;
        reset_pending = 1'b0;
    endtask

    // An edge reaches its flip-flop after that side's share of pulse_skew, so the pulses start apart
    // but end together, as with a skew in the PFD's input paths.
    task automatic pfd_input(input bit side);
        if (edge_count[side] == QUEUE_DEPTH) fail("PFD edges pile up behind pulse_skew");
        edge_time[side][edge_count[side]] = now_s + skew_delay[side];
        edge_count[side]++;
    endtask

    // set the flip-flops whose edges have arrived, and start the reset once both are set
    task automatic pfd_update();
        for (int side = 0; side < 2; side++)
            while (edge_count[side] > 0 && edge_time[side][0] <= now_s) begin
                if (!hold_seen) flop[side] = 1'b1;
                for (int k = 1; k < edge_count[side]; k++) edge_time[side][k - 1] = edge_time[side][k];
                edge_count[side]--;
            end
        if (flop[UP] && flop[DN] && !reset_pending) begin
            reset_pending = 1'b1;
            reset_at      = now_s + reset_pulse;
        end
    endtask

    // The code is checked after every wake but not at the start, because a two-state simulator can show
    // the model any code at time 0 before the testbench has set its inputs.
    task automatic check_code();
        if (!align_seen && points[high_seen][code_seen] == 0)
            fail($sformatf("no VCO point for range %0d code %0d", high_seen, code_seen));
    endtask

    // event loop
    initial begin
        real  horizon, gain, target, wait_ns;
        logic divider_due, reached;

        fb    = 1'b0;
        vctrl = 0.0;
        read_parameters();
        if (!$value$plusargs("step_scale=%f", step_scale)) step_scale = 1.0;
        if (step_scale <= 0.0) fail("+step_scale must be positive");
        skew_delay[UP] = (pulse_skew < 0.0) ? -pulse_skew : 0.0;
        skew_delay[DN] = (pulse_skew > 0.0) ? pulse_skew : 0.0;

        // start once every input is driven
        // The XOR reduction finds X and Z because Icarus 13 gives a wrong $isunknown on a concatenation.
        // A two-state simulator such as Verilator has no unknown input, so there the wait ends at once.
        /* verilator lint_off WAITCONST */
        wait ((^{ref_clk, band, range, hold, align, ratio}) !== 1'bx);
        /* verilator lint_on WAITCONST */
        now_s          = time_s();
        v1             = v_start;
        v2             = v_start;
        cycles         = 0.0;
        edge_count[UP] = 0;
        edge_count[DN] = 0;
        pfd_clear();
        first_pending = 1'b1;
        ref_seen   = ref_clk;
        hold_seen  = hold;
        align_seen = align;
        high_seen  = range;
        code_seen  = band;
        ratio_seen = ratio;
        set_modes();

        forever begin
            // next internal event: a step end, a PFD input or reset, or a divider edge
            horizon = now_s + step_limit();
            for (int side = 0; side < 2; side++)
                if (edge_count[side] > 0 && edge_time[side][0] < horizon) horizon = edge_time[side][0];
            if (reset_pending && reset_at < horizon) horizon = reset_at;
            divider_due = 1'b0;
            gain        = 0.0;
            if (!align_seen) begin
                target = fb ? (32 + ratio_seen) / 2 : 32 + ratio_seen;
                gain   = cycles_in(horizon - now_s);
                if (cycles + gain >= target) begin
                    horizon     = now_s + crossing(horizon - now_s, gain, target - cycles);
                    divider_due = 1'b1;
                end
            end

            // wait for it or for an input to change
            // The delay runs in a process of its own, because in Verilator 5.046 a fork...join_any whose
            // delay ends together with its sibling's @(ref_clk) loses that ref_clk edge for the rest of
            // the design.
            wait_ns = horizon / NS - $realtime;
            if (wait_ns > 0.5e-6) begin
                fork
                    begin
                        /* verilator lint_off ZERODLY */
                        #(wait_ns);  // over 0.5 fs, never #0
                        /* verilator lint_on ZERODLY */
                        -> step_due;
                    end
                join_none
                @(ref_clk or band or range or hold or align or ratio or step_due);
                disable fork;
            end
            if ((^{ref_clk, band, range, hold, align, ratio}) === 1'bx) fail("an input went unknown");

            // advance to the event, or to the input change before it
            // Delays are rounded to the 1 fs precision, so an event counts as reached within 1 fs
            // and the state moves to its exact time.
            reached = (time_s() >= horizon - 1.0e-15);
            if (reached) begin
                advance(horizon, divider_due ? 0.0 : gain);
                if (divider_due) cycles = target;
            end else if (time_s() > now_s) begin
                advance(time_s(), align_seen ? 0.0 : cycles_in(time_s() - now_s));
            end

            // divider edge
            if (reached && divider_due) begin
                if (!fb) begin
                    fb     = 1'b1;
                    cycles = 0.0;
                    pfd_input(DN);
                end else fb = 1'b0;
            end

            // PFD reset, the first after a start or a hold with the pump's extra charge
            if (reset_pending && reset_at <= now_s) begin
                pfd_clear();
                if (first_pending) v2 = v2 + first_charge / c2;
                first_pending = 1'b0;
            end

            // inputs
            if (hold !== hold_seen) begin
                hold_seen = hold;
                if (hold) begin
                    pfd_clear();
                    first_pending = 1'b1;
                end
            end
            if (align !== align_seen) begin
                align_seen = align;
                cycles     = 0.0;
                fb         = 1'b0;
            end
            high_seen  = range;
            code_seen  = band;
            ratio_seen = ratio;
            check_code();
            if (ref_clk && !ref_seen) pfd_input(UP);
            ref_seen = ref_clk;

            pfd_update();
            set_modes();
        end
    end

endmodule
