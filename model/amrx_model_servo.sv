// ============================================================================
// amrx_model_servo.sv   servo integrator with slew boost and output clamp
// ============================================================================

`timescale 1ns / 1ps

module amrx_model_servo;

    // coefficients c and state x, named by index (see amrx_model.sv)
    localparam int GM         = 0;
    localparam int VOS        = 1;
    localparam int BOOST_V    = 2;
    localparam int BOOST_GM   = 3;
    localparam int BOOST_IMAX = 4;
    localparam int ITAP_MIN   = 5;
    localparam int ITAP_MAX   = 6;
    localparam int RATE       = 7;

    localparam int V          = 0;
    localparam int BOOST      = 1;
    localparam int TAP        = 2;

    real c [8];
    real x [3];

    // d(i_tap)/dt = gout * i_int / C, one forward step at a time; the servo's
    // time constant is some 3000 steps
    task setup(input real gm, input real c_f, input real gout, input real vos,
               input real boost_v, input real boost_gm, input real boost_imax,
               input real itap_min, input real itap_max, input real step_s);
        if (!(c_f > 0.0)) $fatal(1, "amrx_model: servo_c_f %g", c_f);
        if (gm == 0.0) $fatal(1, "amrx_model: servo_gm_s is zero");
        if (!(itap_max > itap_min)) $fatal(1, "amrx_model: servo tap limits %g, %g", itap_min, itap_max);
        if (boost_v < 0.0 || boost_gm < 0.0 || boost_imax < 0.0)
            $fatal(1, "amrx_model: servo boost %g V, %g S, %g A", boost_v, boost_gm, boost_imax);
        c[GM]         = gm;
        c[VOS]        = vos;
        c[BOOST_V]    = boost_v;
        c[BOOST_GM]   = boost_gm;
        c[BOOST_IMAX] = boost_imax;
        c[ITAP_MIN]   = itap_min;
        c[ITAP_MAX]   = itap_max;
        c[RATE]       = gout * step_s / c_f;
    endtask

    // The integrator current is zero only at v = 0, so the settled servo
    // holds V_bq at -servo_vos_v.
    function real settled_v_bq();
        return -c[VOS];
    endfunction

    // The integrator's own clamp holds the tap current at its limit, so there
    // is no windup to recover from.
    task start(input real tap_current, output real tap);
        x[TAP] = tap_current < c[ITAP_MIN] ? c[ITAP_MIN] : tap_current > c[ITAP_MAX] ? c[ITAP_MAX] : tap_current;
        tap = x[TAP];
    endtask

    // linear integrator plus the boost beyond its dead zone, into the clamp
    task step(input real v_bq, output real tap);
        x[V] = v_bq + c[VOS];
        x[BOOST] = 0.0;
        if (x[V] > c[BOOST_V]) x[BOOST] = c[BOOST_GM] * (x[V] - c[BOOST_V]);
        else if (x[V] < -c[BOOST_V]) x[BOOST] = c[BOOST_GM] * (x[V] + c[BOOST_V]);
        if (x[BOOST] > c[BOOST_IMAX]) x[BOOST] = c[BOOST_IMAX];
        else if (x[BOOST] < -c[BOOST_IMAX]) x[BOOST] = -c[BOOST_IMAX];

        x[TAP] = x[TAP] + c[RATE] * (c[GM] * x[V] + x[BOOST]);
        if (x[TAP] < c[ITAP_MIN]) x[TAP] = c[ITAP_MIN];
        else if (x[TAP] > c[ITAP_MAX]) x[TAP] = c[ITAP_MAX];
        tap = x[TAP];
    endtask

endmodule
