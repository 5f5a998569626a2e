// ==============================================================================
// wb_sequencer_tb.sv: smoke test of the wake-up sequencer
// ==============================================================================

`timescale 1ns / 1ps

module wb_sequencer_tb;

    localparam real PERIOD  = 1000.0;
    localparam int  HORIZON = 40;

    logic CLK    = 1'b0;
    logic EN;
    logic GAIN;
    logic CHOP;
    logic BIASOK;
    logic clock_running = 1'b0;

    wire PULL, PULL_N, CONNECT, CONNECT_N, G100, G100_N, CHOPQ, CHOPQ_N, READY;

    int passed = 0;
    int failed = 0;

    wb_sequencer dut (
        .CLK       (CLK),
        .EN        (EN),
        .GAIN      (GAIN),
        .CHOP      (CHOP),
        .BIASOK    (BIASOK),
        .PULL      (PULL),
        .PULL_N    (PULL_N),
        .CONNECT   (CONNECT),
        .CONNECT_N (CONNECT_N),
        .G100      (G100),
        .G100_N    (G100_N),
        .CHOPQ     (CHOPQ),
        .CHOPQ_N   (CHOPQ_N),
        .READY     (READY)
    );

    always #(PERIOD / 2) if (clock_running) CLK = ~CLK; else CLK = 1'b0;

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0.3f us: %s", $realtime / 1000.0, name);
        end
    endtask

    task automatic check_held(input string name);
        check(PULL === 1'b1 && CONNECT === 1'b0 && READY === 1'b0,
              $sformatf("%s: held (PULL %b CONNECT %b READY %b)", name, PULL, CONNECT, READY));
    endtask

    task automatic check_pairs(input string name);
        check(PULL_N === ~PULL && CONNECT_N === ~CONNECT && G100_N === ~G100 && CHOPQ_N === ~CHOPQ
              && (^{PULL, CONNECT, G100, CHOPQ, READY}) !== 1'bx,
              $sformatf("%s: complements and known levels", name));
    endtask

    // Overlap monitor, sampled mid-cycle once the inverters have settled
    int overlaps = 0;
    always @(negedge CLK) if (PULL === 1'b1 && CONNECT === 1'b1) overlaps++;

    // The polarity must never move while EN is high
    int chop_moves = 0;
    always @(CHOPQ or CHOPQ_N) if (EN === 1'b1) chop_moves++;

    // ------------------------------------------------------------------------------
    // Chopper polarity
    // ------------------------------------------------------------------------------

    logic chop_taken;

    task automatic check_chop(input logic level, input string name);
        check(CHOPQ === level && CHOPQ_N === ~level,
              $sformatf("%s: CHOPQ %b CHOPQ_N %b, expected %b", name, CHOPQ, CHOPQ_N, level));
    endtask

    // With EN low the latch is transparent, clock or no clock
    task automatic check_chop_follows(input string name);
        for (int step = 0; step < 4; step++) begin
            CHOP = ~CHOP;
            #10;
            check_chop(CHOP, $sformatf("%s: CHOPQ follows CHOP %0d", name, step));
        end
    endtask

    // Count the edges from the reference edge, sampling each cycle at its middle,
    // and compare the edge of each output step with the expected count.
    // With toggle_chop set, CHOP is inverted after every third sample, so the
    // count is checked while the latch input moves.
    task automatic expect_sequence(input int pull_at, input int connect_at, input int ready_at,
                                   input bit g100, input string name, input bit toggle_chop = 1'b0);
        int pull_edge    = -1;
        int connect_edge = -1;
        int ready_edge   = -1;
        check_held({name, " at the reference edge"});
        for (int edge_index = 1; edge_index <= HORIZON; edge_index++) begin
            @(posedge CLK);
            #(PERIOD / 4);
            if (pull_edge < 0 && PULL === 1'b0)       pull_edge    = edge_index;
            if (connect_edge < 0 && CONNECT === 1'b1) connect_edge = edge_index;
            if (ready_edge < 0 && READY === 1'b1)     ready_edge   = edge_index;
            check_pairs($sformatf("%s edge %0d", name, edge_index));
            check_chop(chop_taken, $sformatf("%s edge %0d: CHOPQ held", name, edge_index));
            if (toggle_chop && edge_index % 3 == 0)
                CHOP = ~CHOP;
        end
        check(G100 === g100, $sformatf("%s: G100 %b, expected %b", name, G100, g100));
        check(pull_edge == pull_at,
              $sformatf("%s: PULL falls at %0d, expected %0d", name, pull_edge, pull_at));
        check(connect_edge == connect_at,
              $sformatf("%s: CONNECT rises at %0d, expected %0d", name, connect_edge, connect_at));
        check(ready_edge == ready_at,
              $sformatf("%s: READY rises at %0d, expected %0d", name, ready_edge, ready_at));
        check(connect_edge == pull_edge + 1,
              $sformatf("%s: PULL falls one cycle before CONNECT rises", name));
    endtask

    // Raise EN mid-cycle; the synchroniser releases on the second edge
    task automatic wake(input bit gain, input bit chop);
        GAIN = gain;
        CHOP = chop;
        @(negedge CLK);
        check_chop(chop, "CHOPQ before EN");
        EN         = 1'b1;
        chop_taken = chop;
        @(posedge CLK);
        #(PERIOD / 4);
        check(dut.released === 1'b0, "reset held after the first edge");
        check_held("first edge after EN");
        @(posedge CLK);
        #(PERIOD / 4);
        check(dut.released === 1'b1, "reset released on the second edge");
    endtask

    task automatic sleep(input string name);
        @(negedge CLK);
        #(PERIOD / 8);
        EN = 1'b0;
        #10;
        check_held({name, ": asynchronous reset by EN"});
        check_pairs({name, ": reset by EN"});
        check_chop(CHOP, {name, ": CHOPQ takes CHOP once EN falls"});
        @(posedge CLK);
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    initial begin
        // Reset without a clock
        // EN and BIASOK leave X one step after time zero, so that the reset
        // edge is not lost to the time-zero race of the always blocks.
        #1;
        EN     = 1'b0;
        BIASOK = 1'b0;
        GAIN   = 1'b0;
        CHOP   = 1'b0;
        #100;
        check_held("power-up with EN low");
        check_pairs("power-up with EN low");
        check_chop_follows("power-up without a clock");
        BIASOK     = 1'b1;
        CHOP       = 1'b1;
        #10;
        EN         = 1'b1;
        chop_taken = 1'b1;
        #PERIOD;
        CHOP = 1'b0;
        #(9 * PERIOD);
        check_held("EN high without a clock");
        check(dut.released === 1'b0, "no release without a clock");
        check_chop(1'b1, "EN high without a clock: CHOPQ held");
        EN = 1'b0;
        #10;
        check_chop(1'b0, "EN low without a clock: CHOPQ takes CHOP");
        #PERIOD;

        // Gated clock stays quiet in reset
        clock_running = 1'b1;
        repeat (5) @(posedge CLK);
        #1;
        check(dut.count_clock === 1'b0, "gated clock off in reset");

        // Gain 10 from reset, CHOP moving through the count
        wake(1'b0, 1'b1);
        expect_sequence(4, 5, 6, 1'b0, "gain 10", 1'b1);
        sleep("gain 10");
        check_chop_follows("gain 10 asleep");

        // Gain 100 from reset, CHOP moving through the count
        wake(1'b1, 1'b0);
        expect_sequence(21, 22, 27, 1'b1, "gain 100", 1'b1);

        // GAIN change once READY, restart counted from the third edge after the change
        @(negedge CLK);
        GAIN = 1'b0;
        repeat (2) @(posedge CLK);
        #(PERIOD / 4);
        check(READY === 1'b1 && G100 === 1'b1, "outputs kept for two edges after a GAIN change");
        @(posedge CLK);
        #(PERIOD / 4);
        check(G100 === 1'b0, "G100 switches with the restart");
        expect_sequence(4, 5, 6, 1'b0, "GAIN change 100 to 10");

        // GAIN change while held and while connected
        @(negedge CLK);
        GAIN = 1'b1;
        repeat (3) @(posedge CLK);
        #(PERIOD / 4);
        check_held("restart to gain 100");
        repeat (8) @(posedge CLK);
        #(PERIOD / 4);
        check_held("gain 100 count at 8");
        @(negedge CLK);
        GAIN = 1'b0;
        repeat (3) @(posedge CLK);
        #(PERIOD / 4);
        expect_sequence(4, 5, 6, 1'b0, "GAIN change while held");
        @(negedge CLK);
        GAIN = 1'b1;
        repeat (3) @(posedge CLK);
        #(PERIOD / 4);
        repeat (24) @(posedge CLK);
        #(PERIOD / 4);
        check(PULL === 1'b0 && CONNECT === 1'b1 && READY === 1'b0, "gain 100 count at 24 connected");
        @(negedge CLK);
        GAIN = 1'b0;
        repeat (3) @(posedge CLK);
        #(PERIOD / 4);
        expect_sequence(4, 5, 6, 1'b0, "GAIN change while connected");
        @(negedge CLK);
        GAIN = 1'b1;
        repeat (3) @(posedge CLK);
        #(PERIOD / 4);
        expect_sequence(21, 22, 27, 1'b1, "GAIN change 10 to 100");

        // Reset by EN while connected
        sleep("gain 100");
        repeat (3) @(posedge CLK);
        #1;
        check(dut.count_clock === 1'b0, "gated clock off after EN falls");
        check_held("EN low with the clock running");
        check_chop_follows("EN low with the clock running");

        // Each range at the other polarity
        wake(1'b1, 1'b1);
        expect_sequence(21, 22, 27, 1'b1, "gain 100 at CHOP 1", 1'b1);
        sleep("gain 100 at CHOP 1");

        // Reset by BIASOK leaves the polarity alone
        wake(1'b0, 1'b0);
        expect_sequence(4, 5, 6, 1'b0, "gain 10 before BIASOK falls");
        @(negedge CLK);
        BIASOK = 1'b0;
        CHOP   = 1'b1;
        #10;
        check_held("asynchronous reset by BIASOK");
        check_chop(1'b0, "CHOPQ held with BIASOK low");
        repeat (4) @(posedge CLK);
        #(PERIOD / 4);
        check_held("BIASOK low with EN high");
        @(negedge CLK);
        BIASOK = 1'b1;
        repeat (2) @(posedge CLK);
        #(PERIOD / 4);
        expect_sequence(4, 5, 6, 1'b0, "gain 10 after BIASOK returns", 1'b1);

        // Clock stopped while connected
        clock_running = 1'b0;
        #(20 * PERIOD);
        check(READY === 1'b1 && CONNECT === 1'b1, "outputs kept with the clock stopped");

        check(overlaps == 0, $sformatf("PULL and CONNECT high together in %0d cycles", overlaps));
        check(chop_moves == 0, $sformatf("CHOPQ or CHOPQ_N moved %0d times with EN high", chop_moves));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "wb_sequencer_tb failed");
        $finish;
    end

endmodule
