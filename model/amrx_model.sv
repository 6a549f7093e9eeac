// ============================================================================
// amrx_model.sv       real-number model of the amrx receiver chain
// ============================================================================

`timescale 1ns / 1ps

// Every block keeps its coefficients and state in real arrays named by index.
// Icarus reads an array element several times faster than a real variable,
// and the model makes ten million steps for a 10,000-bit record.

module amrx_model;

    amrx_model_params  params  ();
    amrx_model_ammeter ammeter ();
    amrx_model_sense   sense   ();
    amrx_model_biquad  biquad  ();
    amrx_model_servo   servo   ();
    amrx_model_slicer  slicer  ();

    amrx_model_noise   noise   ();

    // chain nodes
    localparam int DROP        = 0;
    localparam int SENSE_OUT   = 1;
    localparam int V_BQ        = 2;
    localparam int TAP_CURRENT = 3;
    localparam int NOISE       = 4;
    localparam int SLICER_IN   = 5;

    real node [6];
    wire rx = slicer.rx;

    // V_bq as the slicer sees it, with the chain's noise
    function real v_bq();
        return node[SLICER_IN];
    endfunction

    bit noise_on;

    task configure(input string path, input real step_s, input bit noise_wanted, input integer noise_seed);
        params.load(path);

        ammeter.setup(params.get("amm_r27_ohm"), params.get("amm_tc1_per_k"), params.get("temp_c"));
        sense.setup(params.get("sense_gain"), params.get("sense_pole_hz"), params.get("sense_vout0_v"),
                    params.get("sense_vos_v"), params.get("sense_vout_min_v"), params.get("sense_vout_max_v"),
                    params.get("sense_tap_ohm"), step_s);
        biquad.setup(params.get("bq_gain"), params.get("bq_f0_hz"), params.get("bq_q"), params.get("bq_vos_v"),
                     params.get("bq_clip_v"), params.get("vcm_v"), step_s);
        servo.setup(params.get("servo_gm_s"), params.get("servo_c_f"), params.get("servo_gout_s"),
                    params.get("servo_vos_v"), params.get("servo_boost_v"), params.get("servo_boost_gm_s"),
                    params.get("servo_boost_imax_a"), params.get("servo_itap_min_a"),
                    params.get("servo_itap_max_a"), step_s);
        slicer.setup(params.get("slicer_up_v"), params.get("slicer_down_v"), params.get("slicer_delay_s"), step_s);
        noise.setup(step_s, params.get("noise_step_s"), params.get("noise_section_q"),
                    params.get("noise_lowpass_hz"), params.get("noise_lowpass_q"), params.get("noise_pole_hz"),
                    noise_seed);
        for (int i = 0; i < noise.SECTIONS; i++)
            noise.set_section(i, params.get($sformatf("noise_hz_%0d", i + 1)),
                              params.get($sformatf("noise_v_%0d", i + 1)));

        noise_on    = noise_wanted;
        node[NOISE] = 0.0;
    endtask

    // DC point with the servo settled: V_bq at the servo's null fixes sense_out
    // and so the tap current. A point that needs more than the clamp or the
    // sense output's range starts at the limit, and a note says so.
    task start(input real ammeter_current);
        real wanted;
        wanted = servo.settled_v_bq();
        node[DROP] = ammeter.drop(ammeter_current);
        servo.start(sense.tap_for(node[DROP], biquad.input_for(wanted)), node[TAP_CURRENT]);
        sense.start(node[DROP], node[TAP_CURRENT], node[SENSE_OUT]);
        biquad.start(node[SENSE_OUT], node[V_BQ]);
        node[SLICER_IN] = node[V_BQ];
        slicer.start(node[V_BQ]);
        if (node[V_BQ] - wanted > 1e-6 || wanted - node[V_BQ] > 1e-6)
            $fdisplay(32'h8000_0002, "amrx_model: no settled DC point, V_bq starts at %0.4f V, tap current %0.3g A",
                      node[V_BQ], node[TAP_CURRENT]);
    endtask

    // One step in signal order; the servo closes its loop one step late. The
    // noise is the whole chain's at V_bq, servo loop included, so it reaches
    // the slicer alone and the servo integrates the quiet V_bq.
    task advance(input real ammeter_current);
        if (noise_on) noise.step(node[NOISE]);
        // ammeter.drop() written out, one call less a step
        node[DROP] = ammeter.resistance * ammeter_current;
        sense.step(node[DROP], node[TAP_CURRENT], node[SENSE_OUT]);
        biquad.step(node[SENSE_OUT], node[V_BQ]);
        node[SLICER_IN] = node[V_BQ] + node[NOISE];
        slicer.step(node[SLICER_IN]);
        servo.step(node[V_BQ], node[TAP_CURRENT]);
    endtask

endmodule
