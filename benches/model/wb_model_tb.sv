// ==============================================================================
// wb_model_tb.sv: model wake-up in both ranges and 100 Hz bursts
// ==============================================================================

`timescale 1ns / 1ps

module wb_model_tb;

    // As the transistor bench: 1 MHz clock rising at 0.5 us, EN 2 us into a run
    localparam real PERIOD      = 1000.0;
    localparam real EN_AT       = 2000.0;
    localparam real VD_FULL     = 5e-3;

    // one second of 100 Hz bursts unless told otherwise
    real burst_hz = 100.0;
    int  bursts   = 100;

    logic CLK  = 1'b0;
    logic EN   = 1'b0;
    logic GAIN = 1'b1;
    logic CHOP = 1'b0;
    real  VD   = VD_FULL;
    real  VCM  = 0.9;
    real  OUT;
    logic READY;
    real  IAVDD_UA;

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

    initial begin
        #(PERIOD / 2.0);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2.0) CLK = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // ------------------------------------------------------------------------------
    // Waveform of one wake-up
    // ------------------------------------------------------------------------------

    int   wave = 0;
    real  run_start;

    always @(posedge dut.channel.step) begin
        if (wave != 0)
            $fdisplay(wave, "%.4f %.7f %.7f %.7f %b %b %b", ($realtime - run_start) / 1000.0,
                      dut.ya, OUT, VCM, dut.pull, dut.connect, READY);
    end

    task automatic wake_up(input string file, input logic range, input real stop_us);
        run_start = $realtime;
        GAIN      = range;
        wave      = $fopen(file, "w");
        if (wave == 0) begin
            $display("error: cannot write %s", file);
            $fatal(1);
        end
        $fdisplay(wave, "# t_us ya out vcm pull connect ready, EN at %.3f us", EN_AT / 1000.0);
        #(EN_AT) EN = 1'b1;
        #(stop_us * 1000.0 - EN_AT);
        $fclose(wave);
        wave = 0;
        EN   = 1'b0;
    endtask

    // ------------------------------------------------------------------------------
    // Average current over bursts
    // ------------------------------------------------------------------------------

    real charge_uc = 0.0;
    real last_at;
    real last_ua;
    logic counting = 1'b0;

    always @(IAVDD_UA or counting) begin
        if (counting)
            charge_uc = charge_uc + last_ua * ($realtime - last_at) * 1e-9;
        last_at = $realtime;
        last_ua = IAVDD_UA;
    end

    // ------------------------------------------------------------------------------
    // Offset of chopped pairs
    // ------------------------------------------------------------------------------

    // Input-referred offset that the channel carries in the present burst,
    // from the two op-amps' own offset terms with the sign that each applied:
    // OUT - VCM = G (VD + (E_A - E_B) / 2).
    function automatic real burst_offset_v();
        return (dut.channel.xa.offset_term - dut.channel.xb.offset_term) / 2.0;
    endfunction

    real offset_sum[2]   = '{0.0, 0.0};
    int  offset_count[2] = '{0, 0};
    real pair_sum        = 0.0;
    int  pairs           = 0;
    real first_of_pair;

    // The host averages the sample of each burst with the one before it, and
    // CHOP alternates, so every pair holds both polarities.
    task automatic take_sample(input int burst);
        real offset;
        offset = burst_offset_v();
        offset_sum[CHOP]   += offset;
        offset_count[CHOP] += 1;
        if (burst % 2 == 0) begin
            first_of_pair = offset;
        end else begin
            pair_sum += (first_of_pair + offset) / 2.0;
            pairs++;
        end
    endtask

    // Each burst excites the bridge, waits for READY and one clock for the
    // sample, and powers down. CHOP is set while EN is low, and alternates.
    task automatic run_bursts(output real average_ua, output real active_us);
        real start;
        real first_at;
        real every;
        every     = 1e9 / burst_hz;
        active_us = 0.0;
        start     = $realtime;
        counting  = 1'b1;
        for (int burst = 0; burst < bursts; burst++) begin
            first_at = start + burst * every + EN_AT;
            CHOP     = burst % 2;
            #(first_at - $realtime) EN = 1'b1;
            fork : wait_ready
                @(posedge READY);
                #(100_000.0) begin
                    $display("error: READY never rose in burst %0d", burst);
                    $fatal(1);
                end
            join_any
            disable wait_ready;
            @(posedge CLK);
            if (dut.chopq !== CHOP) begin
                $display("error: CHOPQ is %b in burst %0d, CHOP was %b at EN", dut.chopq, burst, CHOP);
                $fatal(1);
            end
            take_sample(burst);
            EN = 1'b0;
            active_us = active_us + ($realtime - first_at) / 1000.0;
        end
        #(start + bursts * every - $realtime);
        counting = 1'b0;
        #1;
        average_ua = charge_uc / ((bursts * every) * 1e-9);
        active_us  = active_us / bursts;
    endtask

    // ------------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------------

    string dir = ".";
    real   average_ua;
    real   burst_us;

    initial begin
        void'($value$plusargs("dir=%s", dir));
        void'($value$plusargs("burst_hz=%f", burst_hz));
        void'($value$plusargs("bursts=%d", bursts));
        if (burst_hz <= 0.0 || burst_hz > 20e3 || bursts < 2) begin
            $display("error: bursts need a rate from above 0 to 20 kHz and a count of 2 or more");
            $fatal(1);
        end
        // each run starts on a whole clock period, 50 us after the last
        wake_up({dir, "/model_g100.txt"}, 1'b1, 37.0);
        #(50_000.0 - ($realtime - run_start));
        wake_up({dir, "/model_g10.txt"}, 1'b0, 16.0);
        #(50_000.0 - ($realtime - run_start));
        GAIN = 1'b1;
        run_bursts(average_ua, burst_us);
        $display("bursts of %0d at %.3f Hz", bursts, burst_hz);
        $display("burst_us = %.4f", burst_us);
        $display("average_current_ua = %.6f", average_ua);
        $display("offsets below are the host's arithmetic on the model's offset parameters, not a residual of the circuit");
        $display("offset_chop0_uv = %.4f", 1e6 * offset_sum[0] / offset_count[0]);
        $display("offset_chop1_uv = %.4f", 1e6 * offset_sum[1] / offset_count[1]);
        $display("chopped_offset_uv = %.4f", 1e6 * pair_sum / pairs);
        $finish;
    end

endmodule
