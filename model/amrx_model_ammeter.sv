// ============================================================================
// amrx_model_ammeter.sv   rsil ammeter with its temperature coefficient
// ============================================================================

`timescale 1ns / 1ps

module amrx_model_ammeter;

    real resistance;

    task setup(input real r27_ohm, input real tc1_per_k, input real temp_c);
        resistance = r27_ohm * (1.0 + tc1_per_k * (temp_c - 27.0));
        if (!(resistance > 0.0)) $fatal(1, "amrx_model: ammeter resistance %g ohm", resistance);
    endtask

    function real drop(input real current);
        return resistance * current;
    endfunction

endmodule
