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
    logic BIASOK;
    logic clock_running = 1'b0;

    wire PULL, PULL_N, CONNECT, CONNECT_N, G100, G100_N, READY;

    int passed = 0;
    int failed = 0;

    wb_sequencer dut (
        .CLK       (CLK),
        .EN        (EN),
        .GAIN      (GAIN),
        .BIASOK    (BIASOK),
        .PULL      (PULL),
        .PULL_N    (PULL_N),
        .CONNECT   (CONNECT),
        .CONNECT_N (CONNECT_N),
        .G100      (G100),
        .G100_N    (G100_N),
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
        check(PULL_N === ~PULL && CONNECT_N === ~CONNECT && G100_N === ~G100
              && (^{PULL, CONNECT, G100, READY}) !== 1'bx,
              $sformatf("%s: complements and known levels", name));
    endtask

    // Overlap monitor, sampled mid-cycle once the inverters have settled
    int overlaps = 0;
    always @(negedge CLK) if (PULL === 1'b1 && CONNECT === 1'b1) overlaps++;

    // Count the edges from the reference edge, sampling each cycle at its middle,
    // and compare the edge of each output step with the expected count.
    task automatic expect_sequence(input int pull_at, input int connect_at, input int ready_at,
                                   input bit g100, input string name);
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
    task automatic wake(input bit gain);
        GAIN = gain;
        @(negedge CLK);
        EN = 1'b1;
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
        #100;
        check_held("power-up with EN low");
        check_pairs("power-up with EN low");
        BIASOK = 1'b1;
        EN     = 1'b1;
        #(10 * PERIOD);
        check_held("EN high without a clock");
        check(dut.released === 1'b0, "no release without a clock");
        EN = 1'b0;
        #PERIOD;

        // Gated clock stays quiet in reset
        clock_running = 1'b1;
        repeat (5) @(posedge CLK);
        #1;
        check(dut.count_clock === 1'b0, "gated clock off in reset");

        // Gain 10 from reset
        wake(1'b0);
        expect_sequence(4, 5, 6, 1'b0, "gain 10");
        sleep("gain 10");

        // Gain 100 from reset
        wake(1'b1);
        expect_sequence(21, 22, 27, 1'b1, "gain 100");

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

        // Reset by BIASOK
        wake(1'b0);
        expect_sequence(4, 5, 6, 1'b0, "gain 10 before BIASOK falls");
        @(negedge CLK);
        BIASOK = 1'b0;
        #10;
        check_held("asynchronous reset by BIASOK");
        repeat (4) @(posedge CLK);
        #(PERIOD / 4);
        check_held("BIASOK low with EN high");
        @(negedge CLK);
        BIASOK = 1'b1;
        repeat (2) @(posedge CLK);
        #(PERIOD / 4);
        expect_sequence(4, 5, 6, 1'b0, "gain 10 after BIASOK returns");

        // Clock stopped while connected
        clock_running = 1'b0;
        #(20 * PERIOD);
        check(READY === 1'b1 && CONNECT === 1'b1, "outputs kept with the clock stopped");

        check(overlaps == 0, $sformatf("PULL and CONNECT high together in %0d cycles", overlaps));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "wb_sequencer_tb failed");
        $finish;
    end

endmodule
