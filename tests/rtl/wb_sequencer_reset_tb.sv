// ==============================================================================
// wb_sequencer_reset_tb.sv: unknown outputs after reset, RTL and gates
// ==============================================================================

`timescale 1ns / 1ps

// wb_sequencer_gates is the synthesised netlist with its module renamed, so
// that both views run side by side on the same inputs.
module wb_sequencer_reset_tb;

    localparam real PERIOD  = 1000.0;
    localparam int  CYCLES  = 8;
    localparam int  OUTPUTS = 9;

    logic CLK;
    logic EN;
    logic GAIN;
    logic CHOP;
    logic BIASOK;

    wire [OUTPUTS-1:0] rtl_outputs;
    wire [OUTPUTS-1:0] gate_outputs;

    wb_sequencer rtl (
        .CLK       (CLK),
        .EN        (EN),
        .GAIN      (GAIN),
        .CHOP      (CHOP),
        .BIASOK    (BIASOK),
        .PULL      (rtl_outputs[8]),
        .PULL_N    (rtl_outputs[7]),
        .CONNECT   (rtl_outputs[6]),
        .CONNECT_N (rtl_outputs[5]),
        .G100      (rtl_outputs[4]),
        .G100_N    (rtl_outputs[3]),
        .CHOPQ     (rtl_outputs[2]),
        .CHOPQ_N   (rtl_outputs[1]),
        .READY     (rtl_outputs[0])
    );

    wb_sequencer_gates gates (
        .CLK       (CLK),
        .EN        (EN),
        .GAIN      (GAIN),
        .CHOP      (CHOP),
        .BIASOK    (BIASOK),
        .PULL      (gate_outputs[8]),
        .PULL_N    (gate_outputs[7]),
        .CONNECT   (gate_outputs[6]),
        .CONNECT_N (gate_outputs[5]),
        .G100      (gate_outputs[4]),
        .G100_N    (gate_outputs[3]),
        .CHOPQ     (gate_outputs[2]),
        .CHOPQ_N   (gate_outputs[1]),
        .READY     (gate_outputs[0])
    );

    // ------------------------------------------------------------------------------
    // Unknown counting
    // ------------------------------------------------------------------------------

    // An output counts once in a phase if any of its samples is X or Z
    logic [OUTPUTS-1:0] rtl_unknown;
    logic [OUTPUTS-1:0] gate_unknown;
    int                 rtl_total  = 0;
    int                 gate_total = 0;
    int                 samples    = 0;

    function automatic string output_name(input int index);
        case (index)
            8: return "PULL";
            7: return "PULL_N";
            6: return "CONNECT";
            5: return "CONNECT_N";
            4: return "G100";
            3: return "G100_N";
            2: return "CHOPQ";
            1: return "CHOPQ_N";
            default: return "READY";
        endcase
    endfunction

    task automatic begin_phase();
        rtl_unknown  = '0;
        gate_unknown = '0;
    endtask

    task automatic sample();
        samples++;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (rtl_outputs[index] !== 1'b0 && rtl_outputs[index] !== 1'b1)
                rtl_unknown[index] = 1'b1;
            if (gate_outputs[index] !== 1'b0 && gate_outputs[index] !== 1'b1)
                gate_unknown[index] = 1'b1;
        end
    endtask

    task automatic end_phase(input string name);
        for (int index = OUTPUTS - 1; index >= 0; index--) begin
            if (rtl_unknown[index])
                $display("UNKNOWN %0.3f us: rtl %s, %s", $realtime / 1000.0, output_name(index), name);
            if (gate_unknown[index])
                $display("UNKNOWN %0.3f us: gates %s, %s", $realtime / 1000.0, output_name(index), name);
        end
        rtl_total  += $countones(rtl_unknown);
        gate_total += $countones(gate_unknown);
    endtask

    // Clock toggling with a sample a quarter cycle after each edge. With
    // move_chop set, CHOP takes the other level every second cycle; that is
    // done only while EN is known to be low, where the latch is transparent.
    task automatic toggle_clock(input int cycles, input bit move_chop = 1'b0);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            CLK = 1'b1;
            #(PERIOD / 4) sample();
            #(PERIOD / 4) CLK = 1'b0;
            if (move_chop && cycle % 2 == 1)
                CHOP = ~CHOP;
            #(PERIOD / 4) sample();
            #(PERIOD / 4);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------------

    initial begin
        CLK    = 1'bx;
        GAIN   = 1'bx;
        CHOP   = 1'bx;
        EN     = 1'bx;
        BIASOK = 1'bx;

        // EN and BIASOK leave X one step after time zero, so that the reset
        // edge is not lost to the time-zero race of the always blocks.
        #1;
        EN     = 1'b0;
        BIASOK = 1'b0;
        CHOP   = 1'b0;

        // Clock and GAIN unknown, CHOP at each level
        begin_phase();
        #100 sample();
        #(5 * PERIOD) sample();
        CHOP = 1'b1;
        #100 sample();
        #(5 * PERIOD) sample();
        end_phase("EN and BIASOK low, CLK and GAIN unknown, CHOP at each level");

        // Clock toggling, GAIN unknown
        begin_phase();
        toggle_clock(CYCLES, 1'b1);
        end_phase("EN and BIASOK low, clock toggling, GAIN unknown, CHOP moving");

        // One reset input unknown, the other low
        begin_phase();
        BIASOK = 1'bx;
        toggle_clock(CYCLES, 1'b1);
        end_phase("EN low, BIASOK unknown, clock toggling, GAIN unknown, CHOP moving");

        // The latch holds with its gate unknown, so CHOP stays still here
        begin_phase();
        EN     = 1'bx;
        BIASOK = 1'b0;
        toggle_clock(CYCLES);
        end_phase($sformatf("BIASOK low, EN unknown, clock toggling, GAIN unknown, CHOP at %b", CHOP));

        // Clock unknown again after toggling
        begin_phase();
        EN  = 1'b0;
        CLK = 1'bx;
        #(2 * PERIOD) sample();
        CHOP = ~CHOP;
        #(2 * PERIOD) sample();
        end_phase("EN and BIASOK low, CLK unknown after toggling, CHOP at each level");

        $display("unknown outputs over %0d samples: rtl %0d, gates %0d", samples, rtl_total, gate_total);
        $display("reset_unknowns = %0d", rtl_total + gate_total);
        $finish;
    end

endmodule
