// ============================================================================
// amrx_model_tb.sv    runner: PA stimulus, model, Miller decoder
// ============================================================================

`timescale 1ns / 1ps

module amrx_model_tb;

    // ------------------------------------------------------------------------
    // Fixed timing, as in the transistor benches
    // ------------------------------------------------------------------------

    localparam real STEP_NS       = 1.0;
    localparam real BIT_NS        = 500.0;
    localparam real HALF_BIT_NS   = 250.0;
    localparam real LEAD_NS       = 3000.0;
    localparam real EDGE_NS       = 20.0;
    localparam int  PREAMBLE_BITS = 4;
    localparam real LATENCY_NS    = 100.0;
    localparam real RIPPLE_A      = 2e-3;
    localparam real RIPPLE_HZ     = 80e6;
    localparam real PA_OHM        = 1000.0;
    localparam int  RECORD_LINES  = 20000;
    localparam int  SAMPLE_LINES  = 1 << 21;
    localparam real QUIET_LEAD_US = 100.0;
    localparam real TWO_PI        = 6.28318530717959;

    amrx_model model ();

    // ------------------------------------------------------------------------
    // Pattern source and decoder
    // ------------------------------------------------------------------------

    logic encoder_clk = 1'b0;
    logic preamble    = 1'b1;
    logic level;
    logic bit_value;
    logic first_half;
    logic rst_n       = 1'b1;

    miller_encoder encoder (
        .clk        (encoder_clk),
        .rst_n      (rst_n),
        .preamble   (preamble),
        .level      (level),
        .bit_value  (bit_value),
        .first_half (first_half)
    );

    logic        check_clk    = 1'b0;
    logic        rx_sample    = 1'b0;
    logic        window_start = 1'b0;
    logic [31:0] bit_errors;
    logic [31:0] bits_checked;
    logic [31:0] window_bits;
    logic [31:0] window_first_good;

    miller_check #(.COUNT_WIDTH(32)) decoder (
        .clk               (check_clk),
        .rst_n             (rst_n),
        .rx                (rx_sample),
        .window_start      (window_start),
        .bit_errors        (bit_errors),
        .bits_checked      (bits_checked),
        .window_bits       (window_bits),
        .window_first_good (window_first_good)
    );

    initial begin
        #(STEP_NS / 4.0) rst_n = 1'b0;
        #(STEP_NS / 4.0) rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Options
    // ------------------------------------------------------------------------

    string  params_name;
    string  record_name;
    integer bits;
    real    step_mv;
    real    ipa_ma;
    integer noise;
    integer seed;
    real    step_ma;
    integer step_a;
    integer step_b;
    real    sine_hz;
    real    sine_mv;
    bit     sine_mode;
    bit     has_step;
    real    quiet_us;
    real    sample_ns;
    bit     quiet_mode;

    task read_options();
        bit has_hz;
        bit has_mv;
        if (!$value$plusargs("params=%s", params_name)) $fatal(1, "amrx_model: +params= missing");
        if (!$value$plusargs("ipa_ma=%f", ipa_ma)) ipa_ma = 25.0;
        if (!$value$plusargs("noise=%d", noise)) noise = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("record=%s", record_name)) record_name = "";

        has_hz = $value$plusargs("sine_hz=%f", sine_hz);
        has_mv = $value$plusargs("sine_mv=%f", sine_mv);
        if (has_hz != has_mv) $fatal(1, "amrx_model: +sine_hz= and +sine_mv= go together");
        sine_mode = has_hz;
        if (sine_mode && !(sine_hz > 0.0 && sine_mv > 0.0))
            $fatal(1, "amrx_model: sine of %g Hz, %g mV", sine_hz, sine_mv);

        // A quiet run holds the PA at its DC level and writes the slicer's
        // input every sample_ns after a lead in which the servo settles.
        // Sections below about 10 kHz are still building up then, and carry
        // a negligible share of the power.
        quiet_mode = $value$plusargs("quiet_us=%f", quiet_us);
        if (quiet_mode) begin
            if (sine_mode) $fatal(1, "amrx_model: a quiet run takes no sine");
            if (!(quiet_us > 0.0)) $fatal(1, "amrx_model: +quiet_us=%g", quiet_us);
            if (!$value$plusargs("sample_ns=%f", sample_ns) || !(sample_ns >= STEP_NS))
                $fatal(1, "amrx_model: a quiet run needs +sample_ns= of at least one step");
            if (record_name == "") $fatal(1, "amrx_model: a quiet run needs +record=");
            if (quiet_us * 1000.0 / sample_ns > SAMPLE_LINES)
                $fatal(1, "amrx_model: more than %0d samples", SAMPLE_LINES);
        end

        has_step = $value$plusargs("step_ma=%f", step_ma);
        if (!$value$plusargs("step_a=%d", step_a)) step_a = -1;
        if (!$value$plusargs("step_b=%d", step_b)) step_b = -1;
        if (has_step && step_a < 0) $fatal(1, "amrx_model: +step_ma= needs +step_a=");
        if (!has_step && (step_a >= 0 || step_b >= 0)) $fatal(1, "amrx_model: +step_a= needs +step_ma=");
        if (step_b >= 0 && step_b <= step_a) $fatal(1, "amrx_model: step_b must follow step_a");

        if (sine_mode || quiet_mode) begin
            if (has_step) $fatal(1, "amrx_model: a sine or quiet run takes no step");
            if (!$value$plusargs("bits=%d", bits)) bits = 0;
            if (!$value$plusargs("step_mv=%f", step_mv)) step_mv = 0.0;
        end else begin
            if (!$value$plusargs("bits=%d", bits)) $fatal(1, "amrx_model: +bits= missing");
            if (!$value$plusargs("step_mv=%f", step_mv)) $fatal(1, "amrx_model: +step_mv= missing");
            if (bits <= 0) $fatal(1, "amrx_model: +bits=%0d", bits);
            if (step_a >= bits || step_b >= bits) $fatal(1, "amrx_model: steps beyond the last bit");
        end
    endtask

    // ------------------------------------------------------------------------
    // PA current
    // ------------------------------------------------------------------------

    // Each edge of the PA current is a 20 ns ramp advanced a step at a time,
    // and the 80 MHz ripple is read from a table, because a $sin call costs
    // more than the rest of a step. The PA's figures sit in one array for the
    // reason given in amrx_model.sv.
    localparam int RIPPLE_STEPS = 25;
    localparam int EDGE_STEPS   = $rtoi(EDGE_NS / STEP_NS + 0.5);

    localparam int LEVEL        = 0;
    localparam int LEVEL_RATE   = 1;
    localparam int PATTERN      = 2;
    localparam int PATTERN_RATE = 3;
    localparam int PATTERN_STEP = 4;
    localparam int SHARE        = 5;
    localparam int CURRENT      = 6;

    real    pa [7];
    real    ripple [RIPPLE_STEPS];
    integer ripple_phase = 0;
    integer level_left   = 0;
    integer pattern_left = 0;

    task setup_pa();
        real periods;
        periods = RIPPLE_STEPS * STEP_NS * 1e-9 * RIPPLE_HZ;
        if (periods != $floor(periods + 0.5))
            $fatal(1, "amrx_model: ripple table does not fit the step");
        for (int i = 0; i < RIPPLE_STEPS; i++)
            ripple[i] = sine_mode || quiet_mode ? 0.0 : RIPPLE_A * $sin(TWO_PI * RIPPLE_HZ * i * STEP_NS * 1e-9);

        // shared with the PA's own output resistance, as in the benches
        pa[SHARE] = PA_OHM / (PA_OHM + model.ammeter.resistance);
        // pattern step scaled to this ammeter, as the benches do
        pa[PATTERN_STEP] = step_mv * 1e-3 / model.ammeter.resistance;
        pa[LEVEL]   = ipa_ma * 1e-3;
        pa[PATTERN] = 0.0;
    endtask

    // a sine run adds its sine across the ammeter
    function real sine_current(input integer step);
        return sine_mv * 1e-3 * $sin(TWO_PI * sine_hz * step * STEP_NS * 1e-9) / model.ammeter.resistance;
    endfunction

    // ------------------------------------------------------------------------
    // Gain at the sine's frequency, least squares over whole periods
    // ------------------------------------------------------------------------

    real sums [3][4];

    task accumulate(input real t_ns, input real v);
        real basis [3];
        basis[0] = $sin(TWO_PI * sine_hz * t_ns * 1e-9);
        basis[1] = $cos(TWO_PI * sine_hz * t_ns * 1e-9);
        basis[2] = 1.0;
        for (int i = 0; i < 3; i++) begin
            for (int j = 0; j < 3; j++) sums[i][j] += basis[i] * basis[j];
            sums[i][3] += basis[i] * v;
        end
    endtask

    function real determinant(input int column);
        real a [3][3];
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++) a[i][j] = j == column ? sums[i][3] : sums[i][j];
        return a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1])
             - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
             + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]);
    endfunction

    function real gain_db();
        real full;
        real in_phase;
        real quadrature;
        full = determinant(-1);
        in_phase = determinant(0) / full;
        quadrature = determinant(1) / full;
        return 20.0 * $log10($sqrt(in_phase * in_phase + quadrature * quadrature) / (sine_mv * 1e-3));
    endfunction

    // ------------------------------------------------------------------------
    // Events on the step grid
    // ------------------------------------------------------------------------

    // The encoder and decoder inputs settle a step before their clock rises,
    // because a continuous assignment inside them may otherwise lag the edge.
    integer slot;
    integer slot_step;
    integer sample;
    integer sample_step;
    integer step_a_step;
    integer step_b_step;
    integer next_event;
    logic   pattern_level = 1'b0;
    integer windows;
    real    first_good_us [2];

    function integer to_steps(input real ns);
        return $rtoi(ns / STEP_NS + 0.5);
    endfunction

    function integer earliest(input integer a, input integer b);
        return b > 0 && b < a ? b : a;
    endfunction

    task events(input integer step);
        if (step == slot_step + 1) begin
            encoder_clk = 1'b0;
            if (level !== pattern_level) begin
                pattern_level = level;
                pa[PATTERN_RATE] = (level ? pa[PATTERN_STEP] : -pa[PATTERN_STEP]) / EDGE_STEPS;
                pattern_left = EDGE_STEPS;
            end
            slot = slot + 1;
            preamble = slot < 0;
            slot_step = slot < 2 * bits ? to_steps(LEAD_NS + slot * HALF_BIT_NS) : -2;
        end
        if (step == slot_step)
            encoder_clk = 1'b1;

        if (step == step_a_step + 1 || step == step_b_step + 1) begin
            pa[LEVEL_RATE] = (step == step_a_step + 1 ? step_ma : -step_ma) * 1e-3 / EDGE_STEPS;
            level_left = EDGE_STEPS;
        end

        if (step == sample_step + 2) begin
            check_clk = 1'b0;
            sample = sample + 1;
            sample_step = sample < 2 * bits
                        ? to_steps(LEAD_NS + sample * HALF_BIT_NS + HALF_BIT_NS / 2.0 + LATENCY_NS) : -3;
        end
        if (step == sample_step + 1)
            check_clk = 1'b1;
        if (step == sample_step) begin
            rx_sample = model.rx;
            window_start = sample % 2 == 0 && (sample / 2 == step_a || sample / 2 == step_b);
            // close the window that the next step ends
            if (window_start && windows > 0)
                first_good_us[windows - 1] = window_first_good * BIT_NS / 1000.0;
            if (window_start)
                windows++;
        end

        next_event = 1 << 30;
        next_event = earliest(next_event, slot_step);
        next_event = earliest(next_event, slot_step + 1);
        next_event = earliest(next_event, sample_step);
        next_event = earliest(next_event, sample_step + 1);
        next_event = earliest(next_event, sample_step + 2);
        if (step <= step_a_step) next_event = earliest(next_event, step_a_step + 1);
        if (step <= step_b_step) next_event = earliest(next_event, step_b_step + 1);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    integer record_file;
    integer decimation;
    integer steps;
    integer measure_from;
    real    worst_us;
    integer sample_steps;
    integer samples;

    initial begin
        read_options();
        model.configure(params_name, STEP_NS * 1e-9, noise != 0, seed);

        if (sine_mode) begin
            measure_from = to_steps(($ceil(40e-6 * sine_hz) + 3.0) / sine_hz * 1e9);
            steps = measure_from + to_steps(($ceil(10e-6 * sine_hz) > 2.0 ? $ceil(10e-6 * sine_hz) : 2.0)
                                            / sine_hz * 1e9);
            for (int i = 0; i < 3; i++)
                for (int j = 0; j < 4; j++) sums[i][j] = 0.0;
        end else if (quiet_mode) begin
            measure_from = to_steps(QUIET_LEAD_US * 1000.0);
            sample_steps = to_steps(sample_ns);
            steps = measure_from + to_steps(quiet_us * 1000.0);
        end else begin
            steps = to_steps(LEAD_NS + bits * BIT_NS);
        end

        record_file = 0;
        if (record_name != "") begin
            record_file = $fopen(record_name, "w");
            if (record_file == 0) $fatal(1, "amrx_model: cannot write %s", record_name);
        end
        decimation = (steps + RECORD_LINES - 1) / RECORD_LINES;

        setup_pa();
        model.start((pa[LEVEL] + pa[PATTERN] + ripple[0]) * pa[SHARE]);

        slot = -2 * PREAMBLE_BITS;
        slot_step = sine_mode || quiet_mode ? -2 : to_steps(LEAD_NS + slot * HALF_BIT_NS);
        sample = 0;
        sample_step = sine_mode || quiet_mode ? -3 : to_steps(LEAD_NS + HALF_BIT_NS / 2.0 + LATENCY_NS);
        samples = 0;
        step_a_step = has_step ? to_steps(LEAD_NS + step_a * BIT_NS) : -2;
        step_b_step = has_step && step_b >= 0 ? to_steps(LEAD_NS + step_b * BIT_NS) : -2;
        windows = 0;
        events(0);

        for (int step = 1; step <= steps + 2; step++) begin
            #(STEP_NS);
            if (step >= next_event) events(step);

            ripple_phase = ripple_phase == RIPPLE_STEPS - 1 ? 0 : ripple_phase + 1;
            if (pattern_left > 0) begin
                pa[PATTERN] = pa[PATTERN] + pa[PATTERN_RATE];
                pattern_left = pattern_left - 1;
                if (pattern_left == 0) pa[PATTERN] = pattern_level ? pa[PATTERN_STEP] : 0.0;
            end
            if (level_left > 0) begin
                pa[LEVEL] = pa[LEVEL] + pa[LEVEL_RATE];
                level_left = level_left - 1;
            end

            pa[CURRENT] = (pa[LEVEL] + pa[PATTERN] + ripple[ripple_phase]) * pa[SHARE];
            if (sine_mode) pa[CURRENT] += sine_current(step);
            model.advance(pa[CURRENT]);

            if (sine_mode && step > measure_from)
                accumulate(step * STEP_NS, model.v_bq());
            if (quiet_mode) begin
                if (step > measure_from && step <= steps && (step - measure_from) % sample_steps == 0) begin
                    $fwrite(record_file, "%.9e\n", model.v_bq());
                    samples++;
                end
            end else if (record_file != 0 && step % decimation == 0 && step <= steps)
                $fwrite(record_file, "%.4e %.6e %0d\n", step * STEP_NS * 1e-9, model.v_bq(), model.rx);
        end
        #(STEP_NS);
        if (record_file != 0) $fclose(record_file);

        if (sine_mode) begin
            $display("gain_db = %0.4f", gain_db());
        end else if (quiet_mode) begin
            $display("samples = %0d", samples);
            $display("sample_ns = %0.3f", sample_steps * STEP_NS);
        end else begin
            if (sample != 2 * bits) $fatal(1, "amrx_model: %0d of %0d samples taken", sample, 2 * bits);
            if (windows > 0)
                first_good_us[windows - 1] = window_first_good * BIT_NS / 1000.0;
            $display("bit_errors = %0d", bit_errors);
            $display("bits_checked = %0d", bits_checked);
            if (windows > 0) begin
                worst_us = first_good_us[0];
                for (int w = 0; w < windows; w++) begin
                    $display("first_bit_%s_us = %0.3f", w == 0 ? "a" : "b", first_good_us[w]);
                    if (first_good_us[w] > worst_us)
                        worst_us = first_good_us[w];
                end
                $display("first_bit_us = %0.3f", worst_us);
            end
        end
        $finish(0);
    end

endmodule
