// ============================================================================
// amrx_model_biquad.sv   biquad lowpass: gain, f0, Q, offset, clip
// ============================================================================

`timescale 1ns / 1ps

module amrx_model_biquad;

    // y is V_bq less its offset, w the first integrator scaled like y:
    //   dy/dt = w0 * w
    //   dw/dt = w0 * (gain * u - y - w / q),   u = sense_out - vcm
    localparam int Y = 0;
    localparam int W = 1;

    // coefficients c and state x, named by index (see amrx_model.sv)
    localparam int PHI_YY      = 0;
    localparam int PHI_YW      = 1;
    localparam int PHI_WY      = 2;
    localparam int PHI_WW      = 3;
    localparam int LAST_Y      = 4;
    localparam int LAST_W      = 5;
    localparam int NOW_Y       = 6;
    localparam int NOW_W       = 7;
    localparam int GAIN        = 8;
    localparam int VCM         = 9;
    localparam int VOS         = 10;
    localparam int CLIP        = 11;

    localparam int INPUT_LAST  = 2;
    localparam int INPUT       = 3;
    localparam int Y_NEXT      = 4;

    real c [12];
    real x [5];

    // ------------------------------------------------------------------------
    // Discretisation
    // ------------------------------------------------------------------------

    real m [4][4];
    real e [4][4];
    real term [4][4];
    real product [4][4];

    task multiply(input bit square);
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) begin
                product[i][j] = 0.0;
                for (int k = 0; k < 4; k++)
                    product[i][j] += square ? e[i][k] * e[k][j] : term[i][k] * m[k][j];
            end
    endtask

    // e = exp(m) by scaling and squaring
    task expm();
        real norm;
        real row;
        int squarings;
        norm = 0.0;
        for (int i = 0; i < 4; i++) begin
            row = 0.0;
            for (int j = 0; j < 4; j++) row += m[i][j] < 0.0 ? -m[i][j] : m[i][j];
            if (row > norm) norm = row;
        end
        squarings = 0;
        while (norm > 0.25) begin
            norm /= 2.0;
            squarings++;
        end
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) begin
                m[i][j] /= 2.0 ** squarings;
                e[i][j] = i == j ? 1.0 : 0.0;
                term[i][j] = e[i][j];
            end
        for (int n = 1; n <= 20; n++) begin
            multiply(1'b0);
            for (int i = 0; i < 4; i++)
                for (int j = 0; j < 4; j++) begin
                    term[i][j] = product[i][j] / n;
                    e[i][j] += term[i][j];
                end
        end
        repeat (squarings) begin
            multiply(1'b1);
            for (int i = 0; i < 4; i++)
                for (int j = 0; j < 4; j++) e[i][j] = product[i][j];
        end
    endtask

    // Exact first-order-hold discretisation: exp of [[A, B, 0], [0, 0, 1], [0, 0, 0]]
    // over one step gives phi and the weights of the input at both ends of the
    // step, so the 80 MHz ripple is filtered as the continuous signal it is.
    task setup(input real gain, input real f0_hz, input real q, input real vos,
               input real clip, input real vcm, input real step_s);
        real wt;
        if (!(f0_hz > 0.0)) $fatal(1, "amrx_model: bq_f0_hz %g", f0_hz);
        if (!(q > 0.0)) $fatal(1, "amrx_model: bq_q %g", q);
        if (!(clip > 0.0)) $fatal(1, "amrx_model: bq_clip_v %g", clip);
        if (gain == 0.0) $fatal(1, "amrx_model: bq_gain is zero");

        wt = 2.0 * 3.14159265358979 * f0_hz * step_s;
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) m[i][j] = 0.0;
        m[Y][W] = wt;
        m[W][Y] = -wt;
        m[W][W] = -wt / q;
        m[W][2] = wt * gain;
        m[2][3] = 1.0;
        expm();

        c[PHI_YY] = e[Y][Y];
        c[PHI_YW] = e[Y][W];
        c[PHI_WY] = e[W][Y];
        c[PHI_WW] = e[W][W];
        c[NOW_Y]  = e[Y][3];
        c[NOW_W]  = e[W][3];
        c[LAST_Y] = e[Y][2] - e[Y][3];
        c[LAST_W] = e[W][2] - e[W][3];
        c[GAIN]   = gain;
        c[VCM]    = vcm;
        c[VOS]    = vos;
        c[CLIP]   = clip;
    endtask

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------

    function real settled(input real sense_out);
        real v;
        v = c[GAIN] * (sense_out - c[VCM]) + c[VOS];
        return v > c[CLIP] ? c[CLIP] : v < -c[CLIP] ? -c[CLIP] : v;
    endfunction

    // sense_out that settles V_bq at v_bq
    function real input_for(input real v_bq);
        return c[VCM] + (v_bq - c[VOS]) / c[GAIN];
    endfunction

    task start(input real sense_out, output real v_bq);
        v_bq = settled(sense_out);
        x[INPUT_LAST] = sense_out - c[VCM];
        x[Y] = v_bq - c[VOS];
        x[W] = 0.0;
    endtask

    // Both integrators stop at the clip level, so the output leaves the clip
    // as soon as the input allows.
    task step(input real sense_out, output real v_bq);
        x[INPUT]  = sense_out - c[VCM];
        x[Y_NEXT] = c[PHI_YY] * x[Y] + c[PHI_YW] * x[W] + c[LAST_Y] * x[INPUT_LAST] + c[NOW_Y] * x[INPUT];
        x[W]      = c[PHI_WY] * x[Y] + c[PHI_WW] * x[W] + c[LAST_W] * x[INPUT_LAST] + c[NOW_W] * x[INPUT];
        x[Y]      = x[Y_NEXT];
        if (x[Y] > c[CLIP] - c[VOS]) x[Y] = c[CLIP] - c[VOS];
        else if (x[Y] < -c[CLIP] - c[VOS]) x[Y] = -c[CLIP] - c[VOS];
        if (x[W] > c[CLIP]) x[W] = c[CLIP];
        else if (x[W] < -c[CLIP]) x[W] = -c[CLIP];
        x[INPUT_LAST] = x[INPUT];
        v_bq = x[Y] + c[VOS];
    endtask

endmodule
