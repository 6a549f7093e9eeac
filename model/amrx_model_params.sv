// ============================================================================
// amrx_model_params.sv   parameter file reader of the amrx model
// ============================================================================

`timescale 1ns / 1ps

module amrx_model_params;

    localparam int SECTIONS = 14;
    localparam int FIXED    = 33;
    localparam int COUNT    = FIXED + 2 * SECTIONS;

    // vcm_v is the one optional name, see load(); noise_hz_N and noise_v_N
    // for N = 1 to SECTIONS follow the fixed names
    string names [COUNT];
    string fixed [FIXED] = '{
        "temp_c",           "amm_r27_ohm",       "amm_tc1_per_k",
        "sense_gain",       "sense_pole_hz",     "sense_vout0_v",     "sense_vos_v",
        "sense_vout_min_v", "sense_vout_max_v",  "sense_tap_ohm",
        "bq_gain",          "bq_f0_hz",          "bq_q",              "bq_vos_v",
        "bq_clip_v",
        "servo_gm_s",       "servo_c_f",         "servo_gout_s",      "servo_vos_v",
        "servo_boost_v",    "servo_boost_gm_s",  "servo_boost_imax_a",
        "servo_itap_min_a", "servo_itap_max_a",
        "slicer_up_v",      "slicer_down_v",     "slicer_delay_s",
        "noise_step_s",     "noise_section_q",   "noise_lowpass_hz",  "noise_lowpass_q",
        "noise_pole_hz",    "vcm_v"
    };
    real values [COUNT];
    bit  given  [COUNT];

    // filled by load(), which runs from the runner's initial block
    task name_all();
        for (int i = 0; i < FIXED; i++) names[i] = fixed[i];
        for (int i = 0; i < SECTIONS; i++) begin
            names[FIXED + 2 * i]     = $sformatf("noise_hz_%0d", i + 1);
            names[FIXED + 2 * i + 1] = $sformatf("noise_v_%0d", i + 1);
        end
    endtask

    function int index_of(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function real get(input string name);
        int i;
        i = index_of(name);
        if (i < 0) $fatal(1, "amrx_model: no parameter %s", name);
        return values[i];
    endfunction

    // text up to a '#'
    function string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    // A value must be one number and nothing else; %f alone would take the
    // leading digits of "1.5x" or "2e-3.1".
    task parse_real(input string text, output real value, output bit good);
        string rest;
        int fields;
        fields = $sscanf(text, "%f%s", value, rest);
        good = fields == 1 && value == value && value < 1e300 && value > -1e300;
    endtask

    task load(input string path);
        int file;
        int line_number;
        int fields;
        int i;
        string line;
        string name;
        string text;
        string extra;
        real value;
        bit good;

        name_all();
        for (i = 0; i < COUNT; i++) given[i] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "amrx_model: cannot read %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            fields = $sscanf(strip_comment(line), "%s %s %s", name, text, extra);
            if (fields <= 0) continue;
            if (fields != 2)
                $fatal(1, "amrx_model: %s:%0d: expected 'name value'", path, line_number);
            i = index_of(name);
            if (i < 0)
                $fatal(1, "amrx_model: %s:%0d: unknown name %s", path, line_number, name);
            if (given[i])
                $fatal(1, "amrx_model: %s:%0d: %s given twice", path, line_number, name);
            parse_real(text, value, good);
            if (!good)
                $fatal(1, "amrx_model: %s:%0d: %s has no number: %s", path, line_number, name, text);
            values[i] = value;
            given[i] = 1'b1;
        end
        $fclose(file);

        for (i = 0; i < COUNT; i++)
            if (!given[i] && names[i] != "vcm_v")
                $fatal(1, "amrx_model: %s: %s missing", path, names[i]);

        // The biquad's input reference (the bias block's vcm) sets how far the
        // settled servo sits from its limits. Without it the reference is taken
        // midway between the sense amplifier's output limits, and a note says so.
        i = index_of("vcm_v");
        if (!given[i]) begin
            values[i] = (get("sense_vout_min_v") + get("sense_vout_max_v")) / 2.0;
            $fdisplay(32'h8000_0002, "amrx_model: %s: vcm_v not given, taken as %0.4f V", path, values[i]);
        end
    endtask

endmodule
