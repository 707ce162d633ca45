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

    // Sampled loop: each reference period's charge is an impulse into the filter, and the divided
    // edge samples the phase. L(z) = T sum g(kT) z^-k, with g the impulse response of G(s):
    // g(t) = K (t + (tz - tp)(1 - exp(-t / tp))), K = icp kvco / (n (c1 + c2)), tz = R C1, tp = R Cs.
    // On the unit circle z = exp(j theta) the three terms have closed forms.
    function automatic real sampled_gain_part(input bit imaginary, input real w, input real t_ref, input real icp,
                                              input real kvco_hz_per_v, input real n, input real r,
                                              input real c1, input real c2);
        real gain, tz, tp, theta, a, half_sin, denominator, spread;
        gain  = icp * kvco_hz_per_v / (n * (c1 + c2));
        tz    = r * c1;
        tp    = r * c1 * c2 / (c1 + c2);
        theta = w * t_ref;
        a     = $exp(-t_ref / tp);
        half_sin    = $sin(theta / 2.0);
        denominator = (1.0 - a * $cos(theta)) ** 2 + (a * $sin(theta)) ** 2;
        spread      = tz - tp;

        // T z/(z-1)^2 is real; z/(z-1) - z/(z-a) carries the filter's zero and pole
        if (imaginary)
            return gain * t_ref * spread * (-0.5 * $cos(theta / 2.0) / half_sin + a * $sin(theta) / denominator);
        return gain * t_ref * (-t_ref / (4.0 * half_sin * half_sin)
                               + spread * (0.5 - (1.0 - a * $cos(theta)) / denominator));
    endfunction

    function automatic real sampled_gain_magnitude(input real w, input real t_ref, input real icp,
                                                   input real kvco_hz_per_v, input real n, input real r,
                                                   input real c1, input real c2);
        real re, im;
        re = sampled_gain_part(1'b0, w, t_ref, icp, kvco_hz_per_v, n, r, c1, c2);
        im = sampled_gain_part(1'b1, w, t_ref, icp, kvco_hz_per_v, n, r, c1, c2);
        return $sqrt(re * re + im * im);
    endfunction

    // Unity-gain frequency of the sampled loop below half the reference, or 0 if there is none.
    // Scanning up from a decade below the continuous crossover finds the first fall through one.
    function automatic real sampled_crossover_hz(input real t_ref, input real icp, input real kvco_hz_per_v,
                                                 input real n, input real r, input real c1, input real c2);
        real nyquist, low, high, middle;
        nyquist = PI / t_ref;
        low     = 0.1 * 2.0 * PI * crossover_hz(icp, kvco_hz_per_v, n, r, c1, c2);
        if (low >= nyquist || sampled_gain_magnitude(low, t_ref, icp, kvco_hz_per_v, n, r, c1, c2) < 1.0)
            return 0.0;
        high = low;
        while (high < nyquist && sampled_gain_magnitude(high, t_ref, icp, kvco_hz_per_v, n, r, c1, c2) >= 1.0) begin
            low  = high;
            high = high * 1.05;
        end
        if (high >= nyquist) begin
            high = nyquist * (1.0 - 1.0e-9);
            if (sampled_gain_magnitude(high, t_ref, icp, kvco_hz_per_v, n, r, c1, c2) >= 1.0) return 0.0;
        end
        repeat (100) begin
            middle = 0.5 * (low + high);
            if (sampled_gain_magnitude(middle, t_ref, icp, kvco_hz_per_v, n, r, c1, c2) > 1.0) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high) / (2.0 * PI);
    endfunction

    // Phase margin of the sampled loop; -180 when the gain does not fall below one before half the reference
    function automatic real sampled_phase_margin_deg(input real t_ref, input real icp, input real kvco_hz_per_v,
                                                     input real n, input real r, input real c1, input real c2);
        real crossover, re, im, phase;
        crossover = sampled_crossover_hz(t_ref, icp, kvco_hz_per_v, n, r, c1, c2);
        if (crossover <= 0.0) return -180.0;
        re = sampled_gain_part(1'b0, 2.0 * PI * crossover, t_ref, icp, kvco_hz_per_v, n, r, c1, c2);
        im = sampled_gain_part(1'b1, 2.0 * PI * crossover, t_ref, icp, kvco_hz_per_v, n, r, c1, c2);
        phase = $atan2(im, re) * 180.0 / PI;
        if (phase > 0.0) phase = phase - 360.0;
        return 180.0 + phase;
    endfunction

    // Continuous margin less the lag of a half-period delay at the continuous crossover
    function automatic real half_period_margin_deg(input real t_ref, input real icp, input real kvco_hz_per_v,
                                                   input real n, input real r, input real c1, input real c2);
        return phase_margin_deg(icp, kvco_hz_per_v, n, r, c1, c2)
               - PI * crossover_hz(icp, kvco_hz_per_v, n, r, c1, c2) * t_ref * 180.0 / PI;
    endfunction

endpackage
