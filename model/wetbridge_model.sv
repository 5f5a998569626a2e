// ==============================================================================
// wetbridge_model.sv: channel model with the sequencer's RTL
// ==============================================================================

`timescale 1ns / 1ps

module wetbridge_model (
    input  logic CLK,
    input  logic EN,
    input  logic GAIN,
    input  logic CHOP,
    input  real  VD,
    input  real  VCM,
    output real  OUT,
    output logic READY,
    output real  IAVDD_UA
);

    // bridge common mode, half the excitation of 1.8 V
    localparam real BRIDGE_CM = 0.9;

    logic biasok;
    logic pull, pull_n;
    logic connect, connect_n;
    logic g100, g100_n;
    logic chopq, chopq_n;
    real  ya;
    real  inp;
    real  inn;

    assign inp = BRIDGE_CM + VD / 2.0;
    assign inn = BRIDGE_CM - VD / 2.0;

    wb_channel_model channel (
        .EN       (EN),
        .PULL     (pull),
        .CONNECT  (connect),
        .G100     (g100),
        .CHOPQ    (chopq),
        .INP      (inp),
        .INN      (inn),
        .VCM      (VCM),
        .OUT      (OUT),
        .YA       (ya),
        .BIASOK   (biasok),
        .IAVDD_UA (IAVDD_UA)
    );

    wb_sequencer sequencer (
        .CLK       (CLK),
        .EN        (EN),
        .GAIN      (GAIN),
        .CHOP      (CHOP),
        .BIASOK    (biasok),
        .PULL      (pull),
        .PULL_N    (pull_n),
        .CONNECT   (connect),
        .CONNECT_N (connect_n),
        .G100      (g100),
        .G100_N    (g100_n),
        .CHOPQ     (chopq),
        .CHOPQ_N   (chopq_n),
        .READY     (READY)
    );

endmodule
