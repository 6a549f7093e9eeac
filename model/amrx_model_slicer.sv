// ============================================================================
// amrx_model_slicer.sv   hysteresis slicer: trip points and delay
// ============================================================================

`timescale 1ns / 1ps

module amrx_model_slicer;

    // coefficients c and state x, named by index (see amrx_model.sv)
    localparam int UP       = 0;
    localparam int DOWN     = 1;
    localparam int DELAY_NS = 2;
    localparam int STEP_NS  = 3;

    localparam int V_LAST   = 0;
    localparam int EARLY_NS = 1;
    localparam int WAIT_NS  = 2;

    real  c [4];
    real  x [3];
    logic decision;
    logic rx = 1'b0;

    task setup(input real up, input real down, input real delay_s, input real step_s);
        if (up < down) $fatal(1, "amrx_model: slicer_up_v %g below slicer_down_v %g", up, down);
        if (delay_s < 0.0) $fatal(1, "amrx_model: slicer_delay_s %g", delay_s);
        c[UP]       = up;
        c[DOWN]     = down;
        c[DELAY_NS] = delay_s * 1e9;
        c[STEP_NS]  = step_s * 1e9;
    endtask

    // either level holds between the trip points, and the preamble sets it
    // before bit 0 as in the transistor benches
    task start(input real v_bq);
        decision = v_bq > (c[UP] + c[DOWN]) / 2.0;
        rx = decision;
        x[V_LAST] = v_bq;
    endtask

    // The crossing is placed inside the step by linear interpolation, and rx
    // follows it after the delay as a transport delay.
    task step(input real v_bq);
        if (decision ? v_bq < c[DOWN] : v_bq > c[UP]) begin
            x[EARLY_NS] = decision ? v_bq - c[DOWN] : v_bq - c[UP];
            if (x[EARLY_NS] * (x[V_LAST] - v_bq + x[EARLY_NS]) < 0.0)
                x[EARLY_NS] = c[STEP_NS] * x[EARLY_NS] / (v_bq - x[V_LAST]);
            else
                x[EARLY_NS] = 0.0;
            x[WAIT_NS] = c[DELAY_NS] - x[EARLY_NS];
            if (x[WAIT_NS] < 0.0) x[WAIT_NS] = 0.0;
            decision = ~decision;
            rx <= #(x[WAIT_NS]) decision;
        end
        x[V_LAST] = v_bq;
    endtask

endmodule
