// ==============================================================================
// wb_channel_model.sv: mutually compensated channel, real-number model
// ==============================================================================

`timescale 1ns / 1ps

// XA: YA = A [(INP - INN) + (VCM - YB)], XB: YB = A [(INN - INP) + (FB - YB)],
// FB = VCM + beta (YA - VCM), so that YA - VCM = 2 (INP - INN) / beta. XA
// drives YA through its output resistance, so the pin's current pulls YA
// down until the loop restores it.
module wb_channel_model (
    input  logic EN,
    input  logic PULL,
    input  logic CONNECT,
    input  logic G100,
    input  logic CHOPQ,
    input  real  INP,
    input  real  INN,
    input  real  VCM,
    output real  OUT,
    output real  YA,
    output logic BIASOK,
    output real  IAVDD_UA
);

    localparam real MID = 0.9;

    // Defaults are the tt figures of the model bench's block runs
    // (signoff sim signoff/wetbridge.toml model --corner tt); the bench
    // passes the figures of the corner under test as plusargs.
    real step_ns   = 2.0;
    real out_ohm   = 843.7;
    real off_na    = 28.97;
    real waking_ua = 368.6;
    real active_ua = 373.6;

    initial begin
        void'($value$plusargs("wb_step_ns=%f", step_ns));
        void'($value$plusargs("wb_xa_out_ohm=%f", out_ohm));
        void'($value$plusargs("wb_off_na=%f", off_na));
        void'($value$plusargs("wb_waking_ua=%f", waking_ua));
        void'($value$plusargs("wb_active_ua=%f", active_ua));
    end

    // ------------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------------

    // The analog states move while EN is high and for REST_NS after it falls,
    // while the pull gate returns the pin to VCM; then they rest, so long gaps
    // between bursts cost no steps.
    localparam real REST_NS = 5000.0;

    logic step = 1'b0;
    real  rest_until = 0.0;

    always @(negedge EN) rest_until = $realtime + REST_NS;

    always begin
        wait (EN);
        while (EN || $realtime < rest_until) begin
            #(step_ns / 2.0) step = 1'b1;
            #(step_ns / 2.0) step = 1'b0;
        end
    end

    // ------------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------------

    logic biased;
    real  ya_source;
    real  pin_current;
    real  yb;
    real  fb;

    wb_bias_model bias (
        .EN     (EN),
        .BIASOK (BIASOK),
        .BIASED (biased)
    );

    // tt figures of the model bench
    wb_mdoa_model #(
        .NAME      ("xa"),
        .GBW_MHZ   (4.32),
        .P2_MHZ    (7.38),
        .SLEW_UP   (2.32),
        .SLEW_DOWN (2.06),
        .START_V   (0.153),
        .LAG_US    (0.53),
        .OFFSET_V  (17.5e-9)
    ) xa (
        .STEP    (step),
        .STEP_NS (step_ns),
        .ENABLED (biased),
        .CHOPQ   (CHOPQ),
        .P1      (INP),
        .N1      (INN),
        .P2      (VCM),
        .N2      (yb),
        .REST    (VCM),
        .OUT     (ya_source)
    );

    wb_mdoa_model #(
        .NAME      ("xb"),
        .GBW_MHZ   (4.44),
        .P2_MHZ    (9.69),
        .SLEW_UP   (2.34),
        .SLEW_DOWN (2.19),
        .START_V   (0.182),
        .LAG_US    (0.50)
    ) xb (
        .STEP    (step),
        .STEP_NS (step_ns),
        .ENABLED (biased),
        .CHOPQ   (CHOPQ),
        .P1      (INN),
        .N1      (INP),
        .P2      (fb),
        .N2      (yb),
        .REST    (VCM),
        .OUT     (yb)
    );

    wb_feedback_model feedback (
        .G100 (G100),
        .TOP  (YA),
        .VCM  (VCM),
        .FB   (fb)
    );

    wb_hold_model hold (
        .STEP       (step),
        .STEP_NS    (step_ns),
        .PULL       (PULL),
        .CONNECT    (CONNECT),
        .IN         (ya_source),
        .SOURCE_OHM (out_ohm),
        .VCM        (VCM),
        .MID        (MID),
        .OUT        (OUT),
        .CURRENT    (pin_current)
    );

    assign YA = ya_source - out_ohm * pin_current;

    // ------------------------------------------------------------------------------
    // AVDD current in each state
    // ------------------------------------------------------------------------------

    assign IAVDD_UA = !EN ? off_na * 1e-3 : (CONNECT ? active_ua : waking_ua);

endmodule
