// ============================================================================
// amrx_model_noise.sv   chain noise at the slicer input, shaped and seeded
// ============================================================================

`timescale 1ns / 1ps

module amrx_model_noise;

    localparam int  SECTIONS = 14;
    localparam int  TAIL     = 2;
    localparam real PI       = 3.14159265358979;

    // tail coefficients and generator state, named by index (see
    // amrx_model.sv)
    localparam int B0 = 0;
    localparam int B1 = 1;
    localparam int B2 = 2;
    localparam int A1 = 3;
    localparam int A2 = 4;

    localparam int LAST  = 0;
    localparam int NEXT  = 1;
    localparam int SLOPE = 2;
    localparam int SUM   = 3;
    localparam int DRAW  = 4;
    localparam int OUT   = 5;

    // Bandpass section i: y = gain (x - x2) - a1 y1 - a2 y2, its b1 zero and
    // its draw's deviation folded into gain; transposed direct form II
    real    gain [SECTIONS];
    real    a1 [SECTIONS];
    real    a2 [SECTIONS];
    real    first [SECTIONS];
    real    second [SECTIONS];
    real    tail [TAIL][5];
    real    tail_state [TAIL][2];
    real    x [6];
    integer ratio;
    integer phase;
    integer seed;

    // ------------------------------------------------------------------------
    // Sections, bilinear with the frequency prewarped, as tools/fit.py
    // ------------------------------------------------------------------------

    function real warped(input real hz, input real step_s);
        if (!(hz > 0.0 && hz < 0.5 / step_s))
            $fatal(1, "amrx_model: noise section at %g Hz, step %g s", hz, step_s);
        return 2.0 / step_s * $tan(PI * hz * step_s);
    endfunction

    real c [5];

    // analog n0 + n1 s + n2 s^2 over d0 + d1 s + d2 s^2, into c
    task bilinear(input real n0, input real n1, input real n2, input real d0, input real d1, input real d2,
                  input real step_s);
        real k;
        real a0;
        k = 2.0 / step_s;
        a0 = d0 + d1 * k + d2 * k * k;
        c[B0] = (n0 + n1 * k + n2 * k * k) / a0;
        c[B1] = (2.0 * n0 - 2.0 * n2 * k * k) / a0;
        c[B2] = (n0 - n1 * k + n2 * k * k) / a0;
        c[A1] = (2.0 * d0 - 2.0 * d2 * k * k) / a0;
        c[A2] = (d0 - d1 * k + d2 * k * k) / a0;
    endtask

    real coarse_s;
    real q;

    task setup(input real step_s, input real noise_step_s, input real section_q, input real lowpass_hz,
               input real lowpass_q, input real pole_hz, input integer noise_seed);
        real w;
        ratio = $rtoi(noise_step_s / step_s + 0.5);
        if (ratio < 1 || ratio * step_s - noise_step_s > 1e-3 * step_s
            || noise_step_s - ratio * step_s > 1e-3 * step_s)
            $fatal(1, "amrx_model: noise_step_s %g is no multiple of the step", noise_step_s);
        if (!(section_q > 0.0 && lowpass_q > 0.0)) $fatal(1, "amrx_model: noise Q %g, %g", section_q, lowpass_q);
        coarse_s = noise_step_s;
        q = section_q;

        w = warped(lowpass_hz, noise_step_s);
        bilinear(1.0, 0.0, 0.0, 1.0, 1.0 / (lowpass_q * w), 1.0 / (w * w), noise_step_s);
        for (int j = 0; j < 5; j++) tail[0][j] = c[j];
        w = warped(pole_hz, noise_step_s);
        bilinear(1.0, 0.0, 0.0, 1.0, 1.0 / w, 0.0, noise_step_s);
        for (int j = 0; j < 5; j++) tail[1][j] = c[j];
        for (int i = 0; i < TAIL; i++) begin
            tail_state[i][0] = 0.0;
            tail_state[i][1] = 0.0;
        end

        seed = noise_seed;
        phase = 0;
        x[LAST] = 0.0;
        x[NEXT] = 0.0;
        x[SLOPE] = 0.0;
        x[OUT] = 0.0;
    endtask

    // bandpass section i, after setup; $dist_normal draws in millionths
    task set_section(input int i, input real hz, input real v);
        real w;
        if (v < 0.0) $fatal(1, "amrx_model: noise_v_%0d %g", i + 1, v);
        w = warped(hz, coarse_s);
        bilinear(0.0, 1.0 / (q * w), 0.0, 1.0, 1.0 / (q * w), 1.0 / (w * w), coarse_s);
        gain[i] = c[B0] * v * 1e-6;
        a1[i] = c[A1];
        a2[i] = c[A2];
        first[i] = 0.0;
        second[i] = 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------

    // one coarse sample: a draw into every section, the sum through the tail
    task draw();
        x[SUM] = 0.0;
        for (int i = 0; i < SECTIONS; i++) begin
            x[DRAW] = $dist_normal(seed, 0, 1000000);
            x[OUT] = gain[i] * x[DRAW] + first[i];
            first[i] = second[i] - a1[i] * x[OUT];
            second[i] = -gain[i] * x[DRAW] - a2[i] * x[OUT];
            x[SUM] += x[OUT];
        end
        for (int i = 0; i < TAIL; i++) begin
            x[OUT] = tail[i][B0] * x[SUM] + tail_state[i][0];
            tail_state[i][0] = tail[i][B1] * x[SUM] - tail[i][A1] * x[OUT] + tail_state[i][1];
            tail_state[i][1] = tail[i][B2] * x[SUM] - tail[i][A2] * x[OUT];
            x[SUM] = x[OUT];
        end
    endtask

    // linear interpolation between coarse samples onto the model's step
    task step(output real v);
        if (phase == 0) begin
            x[LAST] = x[NEXT];
            draw();
            x[NEXT] = x[SUM];
            x[SLOPE] = (x[NEXT] - x[LAST]) / ratio;
        end
        v = x[LAST] + x[SLOPE] * phase;
        phase = phase == ratio - 1 ? 0 : phase + 1;
    endtask

endmodule
