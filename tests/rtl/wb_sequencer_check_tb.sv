// ==============================================================================
// wb_sequencer_check_tb.sv: self-checking bench of the sequencer around the model
// ==============================================================================

`timescale 1ns / 1ps

module wb_sequencer_check_tb;

    localparam real PERIOD      = 1000.0;
    localparam real SAMPLE      = 10.0;
    localparam real BAND        = 1.0e-3;
    localparam real FINAL_WAIT  = 25000.0;
    localparam real SLEEP_TIME  = 20000.0;
    localparam real HORIZON     = 3.0e6;
    localparam int  READY_WAIT  = 80;
    localparam int  RESTART_MAX = 3;
    localparam real FULL_SCALE  = 5.0e-3;

    logic CLK = 1'b0;
    logic EN;
    logic GAIN;
    logic CHOP;
    real  VD  = 0.0;
    real  VCM = 0.9;
    real  OUT;
    real  IAVDD_UA;
    wire  READY;

    wetbridge_model dut (
        .CLK      (CLK),
        .EN       (EN),
        .GAIN     (GAIN),
        .CHOP     (CHOP),
        .VD       (VD),
        .VCM      (VCM),
        .OUT      (OUT),
        .READY    (READY),
        .IAVDD_UA (IAVDD_UA)
    );

    wire PULL      = dut.sequencer.PULL;
    wire PULL_N    = dut.sequencer.PULL_N;
    wire CONNECT   = dut.sequencer.CONNECT;
    wire CONNECT_N = dut.sequencer.CONNECT_N;
    wire G100      = dut.sequencer.G100;
    wire G100_N    = dut.sequencer.G100_N;
    wire CHOPQ     = dut.sequencer.CHOPQ;
    wire CHOPQ_N   = dut.sequencer.CHOPQ_N;

    // Rising edges at 500 ns and every microsecond after
    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------------------
    // Check counting
    // ------------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    function automatic void check(input bit condition, input string name);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.3f us: %s", $realtime / 1000.0, name);
        end
    endfunction

    function automatic void report();
        $display("checks run %0d", checks);
        $display("failures = %0d", failures);
    endfunction

    initial begin
        #HORIZON;
        check(1'b0, "time horizon reached before the last step");
        report();
        $finish;
    end

    // ------------------------------------------------------------------------------
    // Settling of OUT
    // ------------------------------------------------------------------------------

    real sample_time[$];
    real sample_value[$];
    real ya_value[$];
    bit  recording = 1'b0;

    // Samples fall half a nanosecond off the model's steps, to avoid a race
    initial begin
        #0.5;
        forever begin
            #SAMPLE;
            if (recording) begin
                sample_time.push_back($realtime);
                sample_value.push_back(OUT);
                ya_value.push_back(dut.ya);
            end
        end
    end

    task automatic start_recording();
        sample_time.delete();
        sample_value.delete();
        ya_value.delete();
        recording = 1'b1;
    endtask

    // Time of the first recorded sample from which every later one before
    // end_time stays within BAND of the step from base to the final value, on OUT
    // or on YA. A NaN sample counts as outside. Returns -1 with no samples or
    // when the last one is outside.
    function automatic real settled_time(input real base, input real final_value,
                                         input bit of_ya, input real end_time);
        real band;
        int  first_inside;
        int  count;
        if (sample_time.size() == 0 || sample_time.size() != sample_value.size()
            || sample_time.size() != ya_value.size())
            return -1.0;
        band         = BAND * ((final_value > base) ? final_value - base : base - final_value);
        first_inside = 0;
        count        = 0;
        for (int index = 0; index < sample_value.size(); index++) begin
            real error;
            if (end_time >= 0.0 && sample_time[index] >= end_time)
                break;
            count++;
            error = (of_ya ? ya_value[index] : sample_value[index]) - final_value;
            if (error != error || error > band || -error > band)
                first_inside = index + 1;
        end
        if (first_inside >= count)
            return -1.0;
        return sample_time[first_inside];
    endfunction

    // Known answers of the settling measurement: a unit exponential of 1 us
    // settles to 0.1 % at 6.908 us, either sign, a late excursion or NaN
    // moves that to the sample after it, and an unsettled or empty record
    // gives no time.
    function automatic void fill_record(input real amplitude, input real excursion, input real last);
        sample_time.delete();
        sample_value.delete();
        ya_value.delete();
        for (int index = 0; index <= 2000; index++) begin
            sample_time.push_back(index * SAMPLE);
            sample_value.push_back(0.9 + amplitude * (1.0 - $exp(-index * SAMPLE / 1000.0))
                                   + ((index == 1990) ? excursion : 0.0));
            ya_value.push_back(0.9 - amplitude * (1.0 - $exp(-index * SAMPLE / 500.0)));
        end
        sample_value[2000] = last;
    endfunction

    task automatic check_measurement();
        real settled;
        real final_value;
        final_value = 0.9 + 0.05 * (1.0 - $exp(-20.0));
        fill_record(0.05, 0.0, final_value);
        settled = settled_time(0.9, final_value, 1'b0, -1.0);
        check(settled >= 6900.0 && settled <= 6920.0,
              $sformatf("settling measurement, rising step: %0.1f ns, expected 6910", settled));
        final_value = 0.9 - 0.5 * (1.0 - $exp(-20.0));
        fill_record(-0.5, 0.0, final_value);
        settled = settled_time(0.9, final_value, 1'b0, -1.0);
        check(settled >= 6900.0 && settled <= 6920.0,
              $sformatf("settling measurement, falling step: %0.1f ns, expected 6910", settled));
        final_value = 0.9 + 0.05 * (1.0 - $exp(-20.0));
        fill_record(0.05, 1.0e-3, final_value);
        settled = settled_time(0.9, final_value, 1'b0, -1.0);
        check(settled >= 19900.0 && settled <= 19920.0,
              $sformatf("settling measurement, late excursion: %0.1f ns, expected 19910", settled));
        fill_record(0.05, 0.0 / 0.0, final_value);
        settled = settled_time(0.9, final_value, 1'b0, -1.0);
        check(settled >= 19900.0 && settled <= 19920.0,
              $sformatf("settling measurement, NaN sample: %0.1f ns, expected 19910", settled));
        fill_record(0.05, 0.0, final_value + 1.0e-3);
        settled = settled_time(0.9, final_value, 1'b0, -1.0);
        check(settled < 0.0, "settling measurement, last sample outside gives no time");

        // YA here falls with half the time constant, 3.454 us to 0.1 %, and
        // a record cut at 3 us ends outside its band
        final_value = 0.9 - 0.05 * (1.0 - $exp(-40.0));
        fill_record(0.05, 0.0, final_value);
        settled = settled_time(0.9, final_value, 1'b1, -1.0);
        check(settled >= 3450.0 && settled <= 3460.0,
              $sformatf("settling measurement on YA: %0.1f ns, expected 3460", settled));
        settled = settled_time(0.9, final_value, 1'b1, 3000.0);
        check(settled < 0.0, "settling measurement on YA, cut before it settles, gives no time");
        settled = settled_time(0.9, final_value, 1'b1, 5000.0);
        check(settled >= 3450.0 && settled <= 3460.0,
              $sformatf("settling measurement on YA, cut after it settles: %0.1f ns, expected 3460", settled));
        sample_time.delete();
        sample_value.delete();
        ya_value.delete();
        settled = settled_time(0.9, 1.4, 1'b0, -1.0);
        check(settled < 0.0, "settling measurement, empty record gives no time");
    endtask

    // ------------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------------

    real pull_fall_time = -1.0;
    real connect_rise_time = -1.0;
    real ready_rise_time = -1.0;
    int  ready_falls = 0;

    always @(PULL) begin
        if (PULL === 1'b0)
            pull_fall_time = $realtime;
        else
            pull_fall_time = -1.0;
    end

    always @(posedge CONNECT) connect_rise_time = $realtime;
    always @(posedge READY) ready_rise_time = $realtime;
    always @(negedge READY) ready_falls++;

    // The 1 ps wait lets every output of the same edge land before the check
    always @(posedge CONNECT) begin
        #0.001;
        check(PULL === 1'b0, "CONNECT rises with PULL low");
        check(pull_fall_time >= 0.0 && $realtime - pull_fall_time >= PERIOD - 1.0,
              $sformatf("PULL falls a clock before CONNECT rises (%0.3f us before)",
                        (pull_fall_time < 0.0) ? -1.0 : ($realtime - pull_fall_time) / 1000.0));
    end

    always @(posedge PULL) begin
        #0.001;
        check(CONNECT === 1'b0, "PULL rises with CONNECT low");
    end

    // Known levels and complements, mid-cycle
    always @(negedge CLK) begin
        check((^{PULL, PULL_N, CONNECT, CONNECT_N, G100, G100_N, CHOPQ, CHOPQ_N, READY}) !== 1'bx,
              $sformatf({"outputs known: PULL %b PULL_N %b CONNECT %b CONNECT_N %b G100 %b G100_N %b ",
                         "CHOPQ %b CHOPQ_N %b READY %b"},
                        PULL, PULL_N, CONNECT, CONNECT_N, G100, G100_N, CHOPQ, CHOPQ_N, READY));
        check(PULL_N === ~PULL && CONNECT_N === ~CONNECT && G100_N === ~G100 && CHOPQ_N === ~CHOPQ,
              "complements are the inverse of PULL, CONNECT, G100 and CHOPQ");
    end

    // Any move of the polarity with EN high fails
    always @(CHOPQ or CHOPQ_N) begin
        if (EN === 1'b1)
            check(1'b0, $sformatf("CHOPQ %b CHOPQ_N %b moved with EN high", CHOPQ, CHOPQ_N));
    end

    // ------------------------------------------------------------------------------
    // Chopper polarity
    // ------------------------------------------------------------------------------

    logic chop_taken;

    function automatic void check_chop(input logic level, input string name);
        check(CHOPQ === level && CHOPQ_N === ~level,
              $sformatf("%s: CHOPQ %b CHOPQ_N %b, expected %b", name, CHOPQ, CHOPQ_N, level));
    endfunction

    // With EN low the latch is transparent: CHOPQ takes each level of CHOP and
    // ends at final_level.
    task automatic chop_follows(input logic final_level, input string name);
        CHOP = ~final_level;
        #20;
        check_chop(~final_level, {name, ": CHOPQ follows CHOP while EN is low"});
        CHOP = final_level;
        #20;
        check_chop(final_level, {name, ": CHOPQ follows CHOP while EN is low"});
    endtask

    // CHOP is inverted mid-cycle at a few cycles into a burst; no output of the
    // sequencer may move before the next clock edge, and CHOPQ keeps the level
    // taken when EN rose.
    int chop_move_cycles[4] = '{2, 5, 9, 14};

    task automatic move_chop_while_enabled(input string name);
        logic [8:0] earlier;
        int         cycle = 0;
        for (int index = 0; index < 4; index++) begin
            while (cycle < chop_move_cycles[index]) begin
                @(negedge CLK);
                cycle++;
            end
            if (EN !== 1'b1)
                return;
            earlier = {PULL, PULL_N, CONNECT, CONNECT_N, G100, G100_N, CHOPQ, CHOPQ_N, READY};
            CHOP   = ~CHOP;
            #(PERIOD / 4);
            check({PULL, PULL_N, CONNECT, CONNECT_N, G100, G100_N, CHOPQ, CHOPQ_N, READY} === earlier,
                  $sformatf("%s: no output moves when CHOP changes with EN high (cycle %0d)", name, cycle));
            check_chop(chop_taken, $sformatf("%s: CHOPQ held (cycle %0d)", name, cycle));
        end
    endtask

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------

    task automatic check_held(input string name);
        check(PULL === 1'b1 && CONNECT === 1'b0 && READY === 1'b0,
              $sformatf("%s: held (PULL %b CONNECT %b READY %b)", name, PULL, CONNECT, READY));
    endtask

    // Wait for READY, then for OUT's final value, and judge the settling of the
    // record against READY's rising edge.
    task automatic expect_settled(input bit gain, input string name);
        bit   rose = 1'b0;
        int   falls;
        real  ready_time;
        real  connect_time;
        real  final_value;
        real  ya_final;
        real  ya_settled;
        real  settled;
        real  step;
        real  range;
        for (int cycle = 0; cycle < READY_WAIT && !rose; cycle++) begin
            @(negedge CLK);
            rose = READY === 1'b1;
        end
        check(rose, $sformatf("%s: READY rises within %0d cycles", name, READY_WAIT));
        ready_time   = ready_rise_time;
        connect_time = connect_rise_time;
        falls        = ready_falls;
        #FINAL_WAIT;
        recording   = 1'b0;
        final_value = OUT;
        ya_final    = dut.ya;
        settled     = settled_time(VCM, final_value, 1'b0, -1.0);

        // The pin load barely moves YA's final value, so YA's value once
        // connected stands for the value it held behind the open gate.
        ya_settled  = settled_time(VCM, ya_final, 1'b1, connect_time);
        step        = final_value - VCM;
        range       = gain ? 100.0 : 10.0;
        check(rose && READY === 1'b1 && ready_falls == falls,
              $sformatf("%s: READY stays high until the final value", name));
        check(G100 === gain, $sformatf("%s: G100 %b, expected %b", name, G100, gain));
        check(step / VD > 0.9 * range && step / VD < 1.1 * range,
              $sformatf("%s: final step %0.4f V for %0.1f mV, expected gain %0.0f",
                        name, step, VD * 1000.0, range));
        if (rose && settled >= 0.0)
            $display("%s: READY %0.3f us after OUT settled", name, (ready_time - settled) / 1000.0);
        if (rose && ya_settled >= 0.0)
            $display("%s: CONNECT %0.3f us after YA settled", name, (connect_time - ya_settled) / 1000.0);
        check(rose && connect_time >= 0.0 && ya_settled >= 0.0 && ya_settled <= connect_time,
              $sformatf("%s: YA settled to 0.1 %% of its held value before CONNECT rose at %0.3f us",
                        name, connect_time / 1000.0));
        check(rose && settled >= 0.0 && settled <= ready_time,
              $sformatf("%s: OUT settled to 0.1 %% at %0.3f us, READY rose at %0.3f us",
                        name, settled / 1000.0, rose ? ready_time / 1000.0 : -1.0));
    endtask

    // CHOP is moved through the burst and the count must not restart. READY
    // rises within the cycle after the two release edges and a full count.
    task automatic wake(input bit gain, input real vd, input logic chop, input string name);
        real enable_time;
        int  ready_count;
        GAIN = gain;
        VD   = vd;
        @(negedge CLK);
        chop_follows(chop, name);
        check_held({name, ": before EN"});
        start_recording();
        EN          = 1'b1;
        enable_time = $realtime;
        chop_taken  = chop;
        fork
            move_chop_while_enabled(name);
        join_none
        ready_count = gain ? dut.sequencer.READY_COUNT_G100 : dut.sequencer.READY_COUNT_G10;
        expect_settled(gain, name);
        check(ready_rise_time > enable_time + (ready_count + 1) * PERIOD
              && ready_rise_time < enable_time + (ready_count + 2) * PERIOD,
              $sformatf("%s: READY %0.3f us after EN, expected a release and a count of %0d cycles",
                        name, (ready_rise_time - enable_time) / 1000.0, ready_count));
        check_chop(chop, {name, ": CHOPQ at the final value"});
    endtask

    task automatic sleep(input string name);
        @(posedge CLK);
        #(PERIOD / 4);
        EN = 1'b0;
        #10;
        check_held({name, ": reset by EN"});
        check_chop(CHOP, {name, ": CHOPQ takes CHOP once EN falls"});
        #SLEEP_TIME;
        check_held({name, ": asleep"});
        chop_follows(CHOP, {name, ", asleep"});
    endtask

    task automatic change_gain(input bit gain, input string name);
        bit restarted = 1'b0;
        @(negedge CLK);
        start_recording();
        GAIN = gain;
        fork
            move_chop_while_enabled(name);
        join_none
        for (int edge_index = 1; edge_index <= RESTART_MAX && !restarted; edge_index++) begin
            @(posedge CLK);
            #(PERIOD / 4);
            restarted = PULL === 1'b1;
        end
        check_held({name, ": restart"});
        check(G100 === gain, $sformatf("%s: G100 switches with the restart", name));
        expect_settled(gain, name);
        check_chop(chop_taken, {name, ": CHOPQ kept through the restart"});
    endtask

    // EN falls a quarter cycle after an edge and returns after low_time. CHOP
    // moves while EN is still high, and the latch takes it only once EN falls.
    task automatic drop_enable(input real low_time, input string name);
        real return_time;
        int  ready_count;
        CHOP = ~chop_taken;
        @(posedge CLK);
        #(PERIOD / 4);
        check_chop(chop_taken, {name, ": CHOPQ held until EN falls"});
        EN = 1'b0;
        #10;
        check_held({name, ": reset by EN"});
        check_chop(CHOP, {name, ": CHOPQ takes CHOP once EN falls"});
        #(low_time - 10.0);
        check_held({name, ": held until EN returns"});
        start_recording();
        EN          = 1'b1;
        return_time = $realtime;
        chop_taken  = CHOP;
        fork
            move_chop_while_enabled(name);
        join_none
        ready_count = GAIN ? dut.sequencer.READY_COUNT_G100 : dut.sequencer.READY_COUNT_G10;
        expect_settled(GAIN, name);
        check(ready_rise_time - return_time >= ready_count * PERIOD,
              $sformatf("%s: READY %0.3f us after EN returns, a full count is %0d us",
                        name, (ready_rise_time - return_time) / 1000.0, ready_count));
        check_chop(chop_taken, {name, ": CHOPQ at the final value"});
    endtask

    task automatic lose_bias(input string name);
        @(posedge CLK);
        #(PERIOD / 4);
        force dut.sequencer.BIASOK = 1'b0;
        #10;
        check_held({name, ": reset by BIASOK"});
        CHOP = ~CHOP;
        repeat (4) @(negedge CLK);
        check_held({name, ": held with BIASOK low"});
        check_chop(chop_taken, {name, ": CHOPQ held with BIASOK low"});
        start_recording();
        release dut.sequencer.BIASOK;
        #10;
        check(dut.sequencer.BIASOK === 1'b1, $sformatf("%s: BIASOK back after the release", name));
        expect_settled(GAIN, name);
        check_chop(chop_taken, {name, ": CHOPQ held through the loss"});
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    initial begin
        // EN leaves X one step after time zero, so that the reset edge is not
        // lost to the time-zero race of the always blocks.
        #1;
        EN   = 1'b0;
        GAIN = 1'b0;
        CHOP = 1'b0;
        check_measurement();
        #(5 * PERIOD);
        check_held("power-up with EN low");
        chop_follows(1'b0, "power-up");

        // Wake-up in each range, sign and polarity
        wake(1'b0,  FULL_SCALE, 1'b0, "gain 10, +5 mV, CHOP 0");
        sleep("gain 10, +5 mV, CHOP 0");
        wake(1'b0, -FULL_SCALE, 1'b1, "gain 10, -5 mV, CHOP 1");
        sleep("gain 10, -5 mV, CHOP 1");
        wake(1'b1,  FULL_SCALE, 1'b1, "gain 100, +5 mV, CHOP 1");
        sleep("gain 100, +5 mV, CHOP 1");
        wake(1'b1, -FULL_SCALE, 1'b0, "gain 100, -5 mV, CHOP 0");

        // Range change while active
        change_gain(1'b0, "GAIN 100 to 10");
        change_gain(1'b1, "GAIN 10 to 100");

        // EN dropped for part of a cycle and for several cycles
        drop_enable(0.4 * PERIOD, "EN low for 0.4 cycle");
        VD = FULL_SCALE;
        drop_enable(5.0 * PERIOD, "EN low for 5 cycles");

        // Reference lost while active
        lose_bias("BIASOK lost at gain 100");
        change_gain(1'b0, "GAIN 100 to 10 before BIASOK is lost");
        lose_bias("BIASOK lost at gain 10");

        sleep("end");
        report();
        $finish;
    end

endmodule
