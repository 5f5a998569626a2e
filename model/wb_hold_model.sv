// ==============================================================================
// wb_hold_model.sv: series gate, pull gate and pin load, real-number model
// ==============================================================================

`timescale 1ns / 1ps

// The pin is C_load with R_load to MID. CONNECT ties it to IN through the
// series gate and the source's own resistance, PULL to VCM through the pull
// gate, and with both open it drifts to MID.
module wb_hold_model (
    input  logic STEP,
    input  real  STEP_NS,
    input  logic PULL,
    input  logic CONNECT,
    input  real  IN,
    input  real  SOURCE_OHM,
    input  real  VCM,
    input  real  MID,
    output real  OUT,
    output real  CURRENT
);

    real series_ohm  = 50.5;     // tt figures of the model bench
    real pull_ohm    = 806.0;
    real load_ohm    = 100e3;
    real load_pf     = 5.0;

    initial begin
        void'($value$plusargs("wb_series_ohm=%f", series_ohm));
        void'($value$plusargs("wb_pull_ohm=%f", pull_ohm));
        void'($value$plusargs("wb_load_ohm=%f", load_ohm));
        void'($value$plusargs("wb_load_pf=%f", load_pf));
    end

    real out_v = 0.9;

    assign OUT     = out_v;
    assign CURRENT = CONNECT ? (IN - out_v) / (SOURCE_OHM + series_ohm) : 0.0;

    // Thevenin source of the gates and the load, seen by the pin capacitance
    always @(posedge STEP) begin : update
        real g, target, tau_ns;

        g      = 1.0 / load_ohm;
        target = MID / load_ohm;
        if (CONNECT) begin
            g      = g + 1.0 / (SOURCE_OHM + series_ohm);
            target = target + IN / (SOURCE_OHM + series_ohm);
        end
        if (PULL) begin
            g      = g + 1.0 / pull_ohm;
            target = target + VCM / pull_ohm;
        end
        target = target / g;
        tau_ns = load_pf * 1e-3 / g;
        out_v <= target + (out_v - target) * $exp(-STEP_NS / tau_ns);
    end

endmodule
