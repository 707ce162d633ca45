// Loop analysis functions of the real-number model

`timescale 1ns / 1fs

package pll_model_pkg;

    localparam real PI = 3.14159265358979323846;

    // |G(jw)| with G(s) = (icp / 2 pi) Z(s) (2 pi kvco / s) / n
    function automatic real open_loop_gain(input real w, input real icp, input real kvco_hz_per_v, input real n,
                                           input real r, input real c1, input real c2);
        real cs, zero, pole;
        cs   = c1 * c2 / (c1 + c2);
        zero = w * r * c1;
        pole = w * r * cs;
        return icp * kvco_hz_per_v / (n * (c1 + c2) * w * w) * $sqrt((1.0 + zero * zero) / (1.0 + pole * pole));
    endfunction

    // unity-gain frequency by bisection on a log scale
    // The gain falls by between one and three decades a decade, so there is exactly one crossing.
    function automatic real crossover_hz(input real icp, input real kvco_hz_per_v, input real n,
                                         input real r, input real c1, input real c2);
        real low, high, middle;
        low  = 1.0;
        high = 1.0e13;
        repeat (100) begin
            middle = $sqrt(low * high);
            if (open_loop_gain(middle, icp, kvco_hz_per_v, n, r, c1, c2) > 1.0) low = middle;
            else high = middle;
        end
        return $sqrt(low * high) / (2.0 * PI);
    endfunction

    function automatic real phase_margin_deg(input real icp, input real kvco_hz_per_v, input real n,
                                             input real r, input real c1, input real c2);
        real w, cs;
        w  = 2.0 * PI * crossover_hz(icp, kvco_hz_per_v, n, r, c1, c2);
        cs = c1 * c2 / (c1 + c2);
        return ($atan(w * r * c1) - $atan(w * r * cs)) * 180.0 / PI;
    endfunction

endpackage
