// ==============================================================================
// wb_bias_model.sv: reference start-up and BIASOK, real-number model
// ==============================================================================

`timescale 1ns / 1ps

module wb_bias_model (
    input  logic EN,
    output logic BIASOK,
    output logic BIASED
);

    // EN to BIASOK, and EN to NBIAS at 90 % of final (tt figures of the
    // model bench)
    real biasok_us = 0.17;
    real biased_us = 1.73;

    initial begin
        void'($value$plusargs("wb_biasok_us=%f", biasok_us));
        void'($value$plusargs("wb_biased_us=%f", biased_us));
    end

    // Both outputs drop at once with EN, because the reference's power-down
    // pulls discharge its gates in a few nanoseconds.
    initial begin
        BIASOK = 1'b0;
        BIASED = 1'b0;
    end

    always @(EN) begin
        BIASOK = 1'b0;
        BIASED = 1'b0;
    end

    // A wake-up counts only if EN has stayed high since its own rising edge.
    int wake_count = 0;

    task automatic raise_biasok(input int wake);
        #(biasok_us * 1000.0);
        if (EN && wake == wake_count) BIASOK = 1'b1;
    endtask

    task automatic raise_biased(input int wake);
        #(biased_us * 1000.0);
        if (EN && wake == wake_count) BIASED = 1'b1;
    endtask

    always @(posedge EN) begin
        wake_count++;
        fork
            raise_biasok(wake_count);
            raise_biased(wake_count);
        join_none
    end

endmodule
