// ==============================================================================
// wb_sequencer.sv: wake-up sequencer for the hold and range gates
// ==============================================================================

module wb_sequencer #(
    // Wake-up times of the extracted channel at its slowest corner or crossing,
    // in microseconds, from release_us, ya_settle_us and pin_settle_us of the
    // wakeup and wakeup_g10 benches (signoff run and make crossings): reset
    // released after EN; YA settled to 0.1 % behind the hold after EN; OUT
    // settled to 0.1 % after CONNECT. YA is taken against its value just
    // before PULL falls, so it was measured twice, with these counts and with
    // MARGIN = 2.0 (PULL late, YA's reference settled), and the larger stands:
    // gain 10 YA 5.04 (ss at 85 C, these counts), gain 100 YA 19.48 (ss at
    // 85 C, PULL late); both pin times at ff, 85 C, 1.89 V with high R and C.
    parameter real RELEASE_US         = 1.50,
    parameter real YA_SETTLE_G10_US   = 5.04,
    parameter real PIN_SETTLE_G10_US  = 0.64,
    parameter real YA_SETTLE_G100_US  = 19.48,
    parameter real PIN_SETTLE_G100_US = 3.94,
    parameter real MARGIN             = 1.2,
    parameter real CLOCK_US           = 1.0,

    // CONNECT waits for YA from the release, READY for the pin from CONNECT,
    // and PULL falls one cycle before CONNECT.
    parameter int CONNECT_COUNT_G10  = int'($ceil(MARGIN * (YA_SETTLE_G10_US - RELEASE_US) / CLOCK_US)),
    parameter int READY_COUNT_G10    = CONNECT_COUNT_G10 + int'($ceil(MARGIN * PIN_SETTLE_G10_US / CLOCK_US)),
    parameter int PULL_COUNT_G10     = CONNECT_COUNT_G10 - 1,
    parameter int CONNECT_COUNT_G100 = int'($ceil(MARGIN * (YA_SETTLE_G100_US - RELEASE_US) / CLOCK_US)),
    parameter int READY_COUNT_G100   = CONNECT_COUNT_G100 + int'($ceil(MARGIN * PIN_SETTLE_G100_US / CLOCK_US)),
    parameter int PULL_COUNT_G100    = CONNECT_COUNT_G100 - 1
) (
    input  logic CLK,
    input  logic EN,
    input  logic GAIN,
    input  logic CHOP,
    input  logic BIASOK,
    output logic PULL,
    output logic PULL_N,
    output logic CONNECT,
    output logic CONNECT_N,
    output logic G100,
    output logic G100_N,
    output logic CHOPQ,
    output logic CHOPQ_N,
    output logic READY
);

    localparam int COUNT_MAX   = (READY_COUNT_G100 > READY_COUNT_G10) ? READY_COUNT_G100 : READY_COUNT_G10;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    typedef logic [COUNT_WIDTH-1:0] count_t;

    // Count order
    if (!(0 < PULL_COUNT_G10 && PULL_COUNT_G10 < CONNECT_COUNT_G10 && CONNECT_COUNT_G10 <= READY_COUNT_G10))
        $error("gain 10 counts must satisfy 0 < PULL < CONNECT <= READY");
    if (!(0 < PULL_COUNT_G100 && PULL_COUNT_G100 < CONNECT_COUNT_G100 && CONNECT_COUNT_G100 <= READY_COUNT_G100))
        $error("gain 100 counts must satisfy 0 < PULL < CONNECT <= READY");

    // ------------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------------

    logic reset_async_n;
    logic release_meta;
    logic released;

    assign reset_async_n = EN & BIASOK;

    always_ff @(posedge CLK or negedge reset_async_n) begin
        if (!reset_async_n) begin
            release_meta <= 1'b0;
            released     <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            released     <= release_meta;
        end
    end

    // ------------------------------------------------------------------------------
    // GAIN synchroniser
    // ------------------------------------------------------------------------------

    logic gain_meta;
    logic gain_sync;

    always_ff @(posedge CLK or negedge reset_async_n) begin
        if (!reset_async_n) begin
            gain_meta <= 1'b0;
            gain_sync <= 1'b0;
        end else begin
            gain_meta <= GAIN;
            gain_sync <= gain_meta;
        end
    end

    // ------------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------------

    // The gated flip-flops take their reset asynchronously from the synchronised
    // release, so they are cleared with the clock stopped, and the gate opens
    // one edge after the release so that no gated edge meets the reset removal.
    // Once READY is up the gate stays shut until the synchronised GAIN moves.
    logic count_clock;
    logic g100_state;
    logic ready_state;
    logic gain_change;
    logic clock_enable;

    assign gain_change  = gain_sync ^ g100_state;
    assign clock_enable = released & (~ready_state | gain_change);

    sky130_fd_sc_hd__dlclkp_1 count_clock_gate (
        .CLK  (CLK),
        .GATE (clock_enable),
        .GCLK (count_clock)
    );

    // ------------------------------------------------------------------------------
    // Chopper polarity latch
    // ------------------------------------------------------------------------------

    // Transparent while EN is low and held from its rising edge, so the input
    // stages keep one polarity for the whole burst. CHOP is not synchronised
    // and a change while EN is high moves nothing; the flow leaves the latch
    // untimed against CLK.
    sky130_fd_sc_hd__dlxbn_1 chop_latch (
        .D      (CHOP),
        .GATE_N (EN),
        .Q      (CHOPQ),
        .Q_N    (CHOPQ_N)
    );

    // ------------------------------------------------------------------------------
    // Count and outputs
    // ------------------------------------------------------------------------------

    count_t count;
    count_t count_next;
    logic   g100_next;
    logic   restart;
    logic   pull_state;
    logic   connect_state;
    int     pull_count;
    int     connect_count;
    int     ready_count;

    // The first gated edge after the release starts the count at the present
    // GAIN, so only a change seen later restarts it.
    assign restart   = gain_change && (count != '0);
    assign g100_next = gain_sync;

    always_comb begin
        pull_count    = g100_next ? PULL_COUNT_G100    : PULL_COUNT_G10;
        connect_count = g100_next ? CONNECT_COUNT_G100 : CONNECT_COUNT_G10;
        ready_count   = g100_next ? READY_COUNT_G100   : READY_COUNT_G10;

        if (restart)
            count_next = '0;
        else if (int'(count) >= ready_count)
            count_next = count;
        else
            count_next = count + 1'b1;
    end

    always_ff @(posedge count_clock or negedge released) begin
        if (!released) begin
            count         <= '0;
            g100_state    <= 1'b0;
            pull_state    <= 1'b1;
            connect_state <= 1'b0;
            ready_state   <= 1'b0;
        end else begin
            count         <= count_next;
            g100_state    <= g100_next;
            pull_state    <= int'(count_next) < pull_count;
            connect_state <= int'(count_next) >= connect_count;
            ready_state   <= int'(count_next) >= ready_count;
        end
    end

    assign PULL      = pull_state;
    assign PULL_N    = ~pull_state;
    assign CONNECT   = connect_state;
    assign CONNECT_N = ~connect_state;
    assign G100      = g100_state;
    assign G100_N    = ~g100_state;
    assign READY     = ready_state;

endmodule
