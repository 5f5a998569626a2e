// ==============================================================================
// wb_feedback_model.sv: feedback string and range taps, real-number model
// ==============================================================================

`timescale 1ns / 1ps

// FB = VCM + beta (TOP - VCM), with beta = 2 / (G (1 + e)), so the loop's DC
// gain carries the gain error e measured at the corner. The pole of the tap
// with the input of XB lies above three times the loop bandwidth and is left
// out.
module wb_feedback_model (
    input  logic G100,
    input  real  TOP,
    input  real  VCM,
    output real  FB
);

    real error_g10  = -0.0002;    // fractions, tt figures of the model bench
    real error_g100 = -0.0053;

    initial begin
        void'($value$plusargs("wb_error_g10=%f", error_g10));
        void'($value$plusargs("wb_error_g100=%f", error_g100));
    end

    real beta;

    assign beta = G100 ? 2.0 / (100.0 * (1.0 + error_g100)) : 2.0 / (10.0 * (1.0 + error_g10));
    assign FB   = VCM + beta * (TOP - VCM);

endmodule
