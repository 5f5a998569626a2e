// ==============================================================================
// wb_mdoa_model.sv: two-pole op-amp with slew, real-number model
// ==============================================================================

`timescale 1ns / 1ps

// out = A(s) [(P1 - N1) + (P2 - N2) + sign offset], with A(s) = wu / (s (1 +
// s/wp2)), the integrator limited to the slew rates and the output range. The
// sign is -1 while CHOPQ is high, as the choppers invert the input stage's
// own error.
module wb_mdoa_model #(
    parameter string NAME         = "xa",
    parameter real   GBW_MHZ      = 4.32,
    parameter real   P2_MHZ       = 7.38,
    parameter real   SLEW_UP      = 2.32,    // V/us
    parameter real   SLEW_DOWN    = 2.06,    // V/us
    parameter real   START_V      = 0.153,
    parameter real   LAG_US       = 0.53,
    parameter real   OFFSET_V     = 0.0
) (
    input  logic STEP,
    input  real  STEP_NS,
    input  logic ENABLED,
    input  logic CHOPQ,
    input  real  P1,
    input  real  N1,
    input  real  P2,
    input  real  N2,
    input  real  REST,
    output real  OUT
);

    real gbw_mhz    = GBW_MHZ;
    real p2_mhz     = P2_MHZ;
    real slew_up    = SLEW_UP;
    real slew_down  = SLEW_DOWN;
    real start_v    = START_V;
    real lag_us     = LAG_US;
    real out_low_v  = 0.0;      // the rails
    real out_high_v = 1.8;
    real offset_v   = OFFSET_V;

    initial begin
        void'($value$plusargs({"wb_", NAME, "_gbw_mhz=%f"}, gbw_mhz));
        void'($value$plusargs({"wb_", NAME, "_p2_mhz=%f"}, p2_mhz));
        void'($value$plusargs({"wb_", NAME, "_slew_up=%f"}, slew_up));
        void'($value$plusargs({"wb_", NAME, "_slew_down=%f"}, slew_down));
        void'($value$plusargs({"wb_", NAME, "_start_v=%f"}, start_v));
        void'($value$plusargs({"wb_", NAME, "_lag_us=%f"}, lag_us));
        void'($value$plusargs({"wb_", NAME, "_offset_v=%f"}, offset_v));
        void'($value$plusargs("wb_avdd=%f", out_high_v));
    end

    localparam real PI = 3.14159265358979;

    real integrator;
    real output_v;
    real awake_at;
    real offset_term;

    assign OUT = output_v;

    // An unknown polarity gives no number, so it cannot pass unseen
    assign offset_term = (CHOPQ === 1'b0) ? offset_v : (CHOPQ === 1'b1) ? -offset_v : 0.0 / 0.0;

    initial begin
        integrator = 0.0;
        output_v   = 0.0;
        awake_at   = 0.0;
    end

    // Power-down and start: the output rests where its load holds it, then the
    // output stage turns on ahead of the first stage and pulls it to start_v,
    // and the loop takes over lag_us after the bias has settled.
    always @(ENABLED) begin
        if (ENABLED) begin
            integrator = start_v;
            output_v   = start_v;
            awake_at   = $realtime + lag_us * 1000.0;
        end
    end

    // Every block of the channel steps on the same edge from the values of the
    // step before, so the states are written with nonblocking assignments.
    always @(posedge STEP) begin : update
        real wu, wp2, vin, rate, next;

        if (!ENABLED) begin
            integrator <= REST;
            output_v   <= REST;
        end else if ($realtime >= awake_at) begin
            wu  = 2.0 * PI * gbw_mhz * 1e6;
            wp2 = 2.0 * PI * p2_mhz * 1e6;
            vin = (P1 - N1) + (P2 - N2) + offset_term;

            // integrator in V/us, slew limited
            rate = wu * vin * 1e-6;
            if (rate >  slew_up)   rate =  slew_up;
            if (rate < -slew_down) rate = -slew_down;
            next = integrator + rate * STEP_NS * 1e-3;
            if (next > out_high_v) next = out_high_v;
            if (next < out_low_v)  next = out_low_v;
            integrator <= next;

            // second pole, exact for an input held over one step
            output_v <= next + (output_v - next) * $exp(-wp2 * STEP_NS * 1e-9);
        end
    end

endmodule
