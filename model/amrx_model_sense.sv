// ============================================================================
// amrx_model_sense.sv   sense amplifier: gain, one pole, offset, limits
// ============================================================================

`timescale 1ns / 1ps

module amrx_model_sense;

    // coefficients c and state x, named by index (see amrx_model.sv)
    localparam int GAIN        = 0;
    localparam int OFFSET      = 1;
    localparam int TAP_OHM     = 2;
    localparam int DECAY       = 3;
    localparam int WEIGHT_LAST = 4;
    localparam int WEIGHT_NOW  = 5;
    localparam int VOUT_MIN    = 6;
    localparam int VOUT_MAX    = 7;

    localparam int TARGET_LAST = 0;
    localparam int TARGET      = 1;
    localparam int OUT         = 2;

    real c [8];
    real x [3];

    // The closed-loop pole is discretised exactly for an input that is linear
    // across each step (first-order hold), so the 80 MHz ripple keeps its
    // amplitude and phase.
    task setup(input real gain, input real pole_hz, input real vout0, input real vos,
               input real vout_min, input real vout_max, input real tap_ohm, input real step_s);
        real a;
        if (!(pole_hz > 0.0)) $fatal(1, "amrx_model: sense_pole_hz %g", pole_hz);
        if (!(vout_max > vout_min)) $fatal(1, "amrx_model: sense output limits %g, %g", vout_min, vout_max);
        if (tap_ohm == 0.0) $fatal(1, "amrx_model: sense_tap_ohm is zero");

        a = 2.0 * 3.14159265358979 * pole_hz * step_s;
        c[GAIN]        = gain;
        c[OFFSET]      = vout0 + gain * vos;
        c[TAP_OHM]     = tap_ohm;
        c[DECAY]       = $exp(-a);
        c[WEIGHT_NOW]  = 1.0 - (1.0 - c[DECAY]) / a;
        c[WEIGHT_LAST] = 1.0 - c[DECAY] - c[WEIGHT_NOW];
        c[VOUT_MIN]    = vout_min;
        c[VOUT_MAX]    = vout_max;
    endtask

    // output without the pole and limits
    function real target(input real drop, input real tap_current);
        return c[OFFSET] + c[GAIN] * drop + c[TAP_OHM] * tap_current;
    endfunction

    // tap current that puts the settled output at sense_out
    function real tap_for(input real drop, input real sense_out);
        return (sense_out - target(drop, 0.0)) / c[TAP_OHM];
    endfunction

    function real limit(input real v);
        return v < c[VOUT_MIN] ? c[VOUT_MIN] : v > c[VOUT_MAX] ? c[VOUT_MAX] : v;
    endfunction

    task start(input real drop, input real tap_current, output real sense_out);
        x[TARGET_LAST] = target(drop, tap_current);
        x[OUT] = limit(x[TARGET_LAST]);
        sense_out = x[OUT];
    endtask

    task step(input real drop, input real tap_current, output real sense_out);
        x[TARGET] = c[OFFSET] + c[GAIN] * drop + c[TAP_OHM] * tap_current;
        x[OUT] = c[DECAY] * x[OUT] + c[WEIGHT_LAST] * x[TARGET_LAST] + c[WEIGHT_NOW] * x[TARGET];
        if (x[OUT] < c[VOUT_MIN]) x[OUT] = c[VOUT_MIN];
        else if (x[OUT] > c[VOUT_MAX]) x[OUT] = c[VOUT_MAX];
        x[TARGET_LAST] = x[TARGET];
        sense_out = x[OUT];
    endtask

endmodule
