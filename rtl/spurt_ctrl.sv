// SPURT conversion controller

module spurt_ctrl #(
    parameter int N_DSW   = 4,
    parameter int N_GAP   = 160,
    parameter int N_RANGE = 160,
    parameter int N_SENSE = 4,
    parameter int N_WAKE  = 250
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        csen,
    input  logic [1:0]  rng,
    input  logic [11:0] c_er,
    input  logic [3:0]  chan_en,
    input  logic        restart,
    input  logic        sleep_mode,
    input  logic        scan_request,
    input  logic        power_down,
    output logic [3:0]  sel,
    output logic        dsw,
    output logic        chg,
    output logic        d1,
    output logic        d0,
    output logic        pd,
    output logic        cstart,
    output logic [1:0]  cadr,
    output logic        cnt_en,
    output logic        latch_valid,
    output logic        cend,
    output logic        cerr,
    output logic [11:0] count,
    output logic [1:0]  swad
);

    // wait counters as wide as their parameters need
    localparam int SETTLE_BITS    = $clog2(N_RANGE + 1);
    localparam int GAP_BITS       = $clog2(N_GAP + 1);
    localparam int DISCHARGE_BITS = $clog2(N_DSW + 1);
    localparam int SENSE_BITS     = $clog2(N_SENSE + 1);
    localparam int WAKE_BITS      = $clog2(N_WAKE + 1);
    localparam logic [11:0] COUNT_MAX = 12'hfff;

    // refuse waits that the sequence cannot run
    // The two-stage csen synchroniser shows the selected electrode only from the third cycle after Cstart.
    if (N_DSW < 1 || N_GAP < 1 || N_RANGE < 1 || N_SENSE < 3 || N_WAKE < 1) begin : bad_wait
        $error("spurt_ctrl: N_DSW, N_GAP, N_RANGE and N_WAKE must be at least 1 and N_SENSE at least 3");
    end
    if (N_RANGE >= 2 ** SETTLE_BITS || N_GAP >= 2 ** GAP_BITS || N_DSW >= 2 ** DISCHARGE_BITS
        || N_SENSE >= 2 ** SENSE_BITS || N_WAKE >= 2 ** WAKE_BITS) begin : wait_overflow
        $error("spurt_ctrl: a wait does not fit its counter");
    end

    typedef enum logic [2:0] {
        S_WAIT,
        S_START,
        S_CHARGE,
        S_STOP,
        S_DISCHARGE,
        S_END
    } state_t;

    state_t state;

    logic [1:0] csen_meta;
    logic       csen_sync;
    logic [1:0] channel;
    logic [3:0] skip;
    logic [1:0] rng_applied;
    logic [SETTLE_BITS-1:0] settle;
    logic [DISCHARGE_BITS-1:0] discharge;
    logic [GAP_BITS-1:0] gap [4];
    logic [WAKE_BITS-1:0] wake;
    logic       dsw_request;
    logic       scan_start;
    logic [1:0] next_channel;
    logic       any_active;
    logic       restart_pending;
    logic [SENSE_BITS-1:0] sense;

    // power state: a scan owed in scan-with-sleep mode, and pd before its falling-edge register
    logic       scan_request_last;
    logic       request_event;
    logic       requested, requested_next;
    logic       scanning, scanning_next;
    logic       scan_owed;
    logic       asleep, asleep_next;
    logic       pd_late;

    // decisions of this cycle
    logic       new_range;
    logic       apply_range;
    logic       start;
    logic       first_of_scan;
    logic       scan_ends;
    logic       nothing_to_scan;

    // csen synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) csen_meta <= 2'b00;
        else        csen_meta <= {csen_meta[0], csen};
    end
    assign csen_sync = csen_meta[1];

    // next enabled channel after the current one
    logic [3:0] active;
    assign active = chan_en & ~skip;

    always_comb begin
        any_active   = |active;
        next_channel = channel;
        for (int step = 4; step >= 1; step--) begin
            if (active[2'(channel + step)]) next_channel = 2'(channel + step);
        end
    end

    // a scan starts whenever the order wraps back past the last channel
    assign scan_start = next_channel <= channel;

    // A new range code, or a restart, is taken in S_WAIT, a new code only between scans.
    assign new_range   = rng != rng_applied;
    assign apply_range = state == S_WAIT && (restart_pending || ((scan_start || !any_active) && new_range));

    // Continuous scanning always owes a scan; scan with sleep owes one from a request to the end of its scan.
    assign scan_owed = !sleep_mode || requested || scanning;

    assign start = state == S_WAIT && !power_down && !apply_range && any_active && scan_owed && !asleep
                   && wake == 0 && settle == 0 && discharge >= DISCHARGE_BITS'(N_DSW)
                   && gap[next_channel] >= GAP_BITS'(N_GAP);
    assign first_of_scan   = start && scan_start;
    assign scan_ends       = state == S_END && !power_down && scan_start;
    assign nothing_to_scan = state == S_WAIT && !power_down && !apply_range && !any_active;

    // A rising edge of scan_request asks for one scan. Requests before the first Cstart of a scan
    // are served by it; one during a scan asks for the next. A scan cut by power_down is owed again.
    assign request_event = scan_request && !scan_request_last;

    always_comb begin
        requested_next = requested;
        scanning_next  = scanning;
        if (sleep_mode && request_event) requested_next = 1'b1;
        if (first_of_scan) begin
            requested_next = 1'b0;
            scanning_next  = 1'b1;
        end
        if (scan_ends) scanning_next = 1'b0;
        if (power_down) begin
            if (scanning) requested_next = 1'b1;
            scanning_next = 1'b0;
        end
        if (nothing_to_scan) begin
            requested_next = 1'b0;
            scanning_next  = 1'b0;
        end
    end

    // the analog channel sleeps under power_down, and in scan-with-sleep mode while no scan is owed
    assign asleep_next = power_down || (sleep_mode && !requested_next && !scanning_next);

    // reset gap of every channel, counted while its switch is closed
    // It restarts at reset, so no channel is selected within N_GAP cycles of a reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int n = 0; n < 4; n++) gap[n] <= '0;
        end else begin
            for (int n = 0; n < 4; n++) begin
                if (sel[n])                        gap[n] <= '0;
                else if (gap[n] != {GAP_BITS{1'b1}})  gap[n] <= gap[n] + 1'b1;
            end
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= S_WAIT;
            channel     <= 2'd3;
            skip        <= '0;
            rng_applied <= 2'b00;
            settle      <= SETTLE_BITS'(N_RANGE);
            wake        <= WAKE_BITS'(N_WAKE);
            sel         <= '0;
            chg         <= 1'b0;
            cstart      <= 1'b0;
            cadr        <= 2'd0;
            cnt_en      <= 1'b0;
            latch_valid <= 1'b0;
            cend        <= 1'b0;
            cerr        <= 1'b0;
            count       <= '0;
            swad        <= 2'd0;
            dsw_request <= 1'b1;
            restart_pending <= 1'b0;
            sense       <= '0;
            scan_request_last <= 1'b0;
            requested   <= 1'b0;
            scanning    <= 1'b0;
        end else begin
            cstart      <= 1'b0;
            latch_valid <= 1'b0;
            cend        <= 1'b0;

            if (settle != 0) settle <= settle - 1'b1;
            if (restart) restart_pending <= 1'b1;

            // the wake wait runs from the cycle pd falls, and reset counts as a wake
            if (asleep || asleep_next) wake <= WAKE_BITS'(N_WAKE);
            else if (wake != 0)        wake <= wake - 1'b1;

            scan_request_last <= scan_request;
            requested <= requested_next;
            scanning  <= scanning_next;

            // a new range code, or a restart, clears the skipped channels, also under power_down
            if (apply_range) begin
                restart_pending <= 1'b0;
                skip        <= '0;
                rng_applied <= rng;
                settle      <= SETTLE_BITS'(N_RANGE);
                if (new_range) channel <= 2'd3;
            end

            if (power_down) begin
                // abandon any conversion at once, without a result
                state       <= S_WAIT;
                sel         <= '0;
                chg         <= 1'b0;
                cnt_en      <= 1'b0;
                cerr        <= 1'b0;
                dsw_request <= 1'b1;
            end else begin
                case (state)
                    S_WAIT: begin
                        if (start) begin
                            state   <= S_START;
                            channel <= next_channel;
                            cadr    <= next_channel;
                            sel     <= 4'b0001 << next_channel;
                            cstart  <= 1'b1;
                            sense   <= '0;
                            cerr    <= 1'b0;
                            dsw_request <= 1'b0;
                            count   <= '0;
                        end
                    end

                    // The synchroniser must first see the selected electrode, so a charged
                    // electrode is caught here and not read as a count of one or two.
                    // It is tried again at the next scan.
                    S_START: begin
                        if (sense != SENSE_BITS'(N_SENSE - 1)) begin
                            sense <= sense + 1'b1;
                        end else if (!csen_sync) begin
                            chg    <= 1'b1;
                            cnt_en <= 1'b1;
                            state  <= S_CHARGE;
                        end else begin
                            cerr   <= 1'b1;
                            state  <= S_STOP;
                        end
                    end

                    // an overrun skips the channel until a restart or a new range code
                    S_CHARGE: begin
                        if (count != COUNT_MAX) count <= count + 1'b1;
                        if (csen_sync) begin
                            cnt_en <= 1'b0;
                            state  <= S_STOP;
                        end else if (count > c_er || count == COUNT_MAX) begin
                            cnt_en        <= 1'b0;
                            cerr          <= 1'b1;
                            skip[channel] <= 1'b1;
                            state         <= S_STOP;
                        end
                    end

                    S_STOP: begin
                        chg         <= 1'b0;
                        sel         <= '0;
                        latch_valid <= 1'b1;
                        swad        <= channel;
                        dsw_request <= 1'b1;
                        state       <= S_DISCHARGE;
                    end

                    S_DISCHARGE: begin
                        if (discharge >= DISCHARGE_BITS'(N_DSW)) state <= S_END;
                    end

                    S_END: begin
                        cend  <= 1'b1;
                        state <= S_WAIT;
                    end

                    default: state <= S_WAIT;
                endcase
            end

            // a sleep starts a whole new scan from the first enabled channel
            if (asleep_next) channel <= 2'd3;
        end
    end

    // The sleep flag has no reset: while rst_n is low it follows power_down or sleep_mode every
    // cycle, so pd leaves reset at the level it held in reset.
    always_ff @(posedge clk) begin
        asleep <= rst_n ? asleep_next : (power_down || sleep_mode);
    end

    // DSW moves on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dsw       <= 1'b1;
            discharge <= '0;
        end else begin
            dsw <= dsw_request;
            if (!dsw_request)                       discharge <= '0;
            else if (discharge != {DISCHARGE_BITS{1'b1}}) discharge <= discharge + 1'b1;
        end
    end

    // pd moves on the falling edge with DSW, so DSW is high and every sel low whenever pd is high.
    // In reset pd is power_down or sleep_mode, so continuous scanning keeps the channel powered.
    always_ff @(negedge clk) begin
        pd_late <= asleep;
    end
    assign pd = rst_n ? pd_late : (power_down || sleep_mode);

    assign d1 = rng_applied[1];
    assign d0 = rng_applied[0];

endmodule
