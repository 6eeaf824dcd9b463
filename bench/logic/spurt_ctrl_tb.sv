// spurt_ctrl self-checking testbench

`timescale 1ns / 1ps

module spurt_ctrl_tb;

    localparam int  LATENCY = 3;
    localparam int  NEVER   = 100000;
    localparam real PERIOD  = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        csen = 1'b0;
    logic [1:0]  rng = 2'b00;
    logic [11:0] c_er = 12'd4000;
    logic [3:0]  chan_en = 4'hf;
    logic        restart = 1'b0;
    logic        sleep_mode = 1'b0;
    logic        scan_request = 1'b0;
    logic        power_down = 1'b0;
    logic [3:0]  sel;
    logic        dsw, chg, d1, d0, pd, cstart, cnt_en, latch_valid, cend, cerr;
    logic [1:0]  cadr, swad;
    logic [11:0] count;

    spurt_ctrl dut (.*);

    // waits as the controller was built, defaults or overridden
    // A netlist keeps no parameters, so a gate-level run is given its waits as defines.
    int n_dsw, n_gap, n_range, n_wake;
    initial begin
`ifdef GATE_LEVEL
        n_dsw   = `GATE_N_DSW;
        n_gap   = `GATE_N_GAP;
        n_range = `GATE_N_RANGE;
        n_wake  = `GATE_N_WAKE;
`else
        n_dsw   = dut.N_DSW;
        n_gap   = dut.N_GAP;
        n_range = dut.N_RANGE;
        n_wake  = dut.N_WAKE;
`endif
        $display("controller waits: N_DSW %0d, N_GAP %0d, N_RANGE %0d, N_WAKE %0d", n_dsw, n_gap, n_range, n_wake);
    end

    always #10 clk = ~clk;

    // electrode model: csen rises after charge[n] cycles of chg, or is held high for one
    // precharged electrode, or for every electrode while csen_forced is set
    int charge [4] = '{200, 440, 100, 100};
    logic [3:0] precharged = '0;
    logic csen_forced = 1'b0;
    int charged_cycles;

    always @(posedge clk) begin
        if (chg) charged_cycles <= charged_cycles + 1;
        else     charged_cycles <= 0;
    end

    always @* begin
        logic [1:0] index;
        index = 2'd0;
        for (int n = 0; n < 4; n++) if (sel[n]) index = 2'(n);
        if (csen_forced || (|sel && precharged[index]))
            csen = 1'b1;
        else
            csen = chg && |sel && charged_cycles >= charge[index];
    end

    // checker state
    int failures = 0;
    int cycle = 0;
    int dsw_high = 0;
    int gap [4] = '{1000, 1000, 1000, 1000};
    int counted = 0;
    int conversions = 0;
    int starts = 0;
    int scans = 0;
    int good [4] = '{0, 0, 0, 0};
    int expected_channel = -1;
    logic from_first = 1'b1;
    logic [1:0] range_applied = 2'b00;
    logic [3:0] skipped = '0;
    logic csen_at_start;
    logic [1:0] active_channel;
    logic in_conversion = 1'b0;
    logic lv_seen, cend_seen;
    string case_name = "reset";

    // reference of scan with sleep: a request owed, a scan running, the inputs a cycle ago
    logic pending = 1'b0;
    logic scanning = 1'b0;
    logic request_last = 1'b0;
    logic sleep_last = 1'b0;
    logic power_down_last = 1'b0;
    logic abandon_due = 1'b0;
    int owed_cycles = 0;
    int stalled = 0;

    // times of the events that the waits run from
    real t_release = 0.0;
    real t_pd_fall = -1.0e9;
    real t_range = -1.0e9;
    real t_cstart = 0.0;

    always @(posedge rst_n) t_release = $realtime;
    always @(negedge pd) t_pd_fall = $realtime;
    always @(d1 or d0) if (rst_n) t_range = $realtime;
    always @(posedge cstart) t_cstart = $realtime;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at cycle %0d: %s", case_name, cycle, what);
    endtask

    function automatic int next_active(input int from, input logic [3:0] active);
        for (int step = 1; step <= 4; step++)
            if (active[(from + step) % 4]) return (from + step) % 4;
        return -1;
    endfunction

    function automatic int larger(input int a, input int b);
        return a > b ? a : b;
    endfunction

    // DSW and pd must only move while the clock is low
    always @(dsw) if (rst_n && clk !== 1'b0) fail("DSW moved on a rising clock");
    always @(pd) if (rst_n && clk !== 1'b0) fail("pd moved on a rising clock");

    // after every clock edge: the channel is quiet under pd, and pd follows the inputs in reset
    always @(clk) begin
        #1;
        if (pd === 1'b1 && (dsw !== 1'b1 || sel !== 4'b0 || chg !== 1'b0 || cnt_en !== 1'b0))
            fail($sformatf("pd high with DSW %b, sel %b, chg %b, CNT_EN %b", dsw, sel, chg, cnt_en));
        if (rst_n === 1'b0 && pd !== (power_down | sleep_mode))
            fail($sformatf("pd %b in reset with power_down %b and sleep_mode %b", pd, power_down, sleep_mode));
    end

    // cycle-by-cycle reference checks
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_conversion  <= 1'b0;
            expected_channel = -1;
            from_first     = 1'b1;
            range_applied  <= 2'b00;
            skipped        <= '0;
            pending        = 1'b0;
            scanning       = 1'b0;
            request_last   = 1'b0;
            abandon_due    <= 1'b0;
            owed_cycles    = 0;
            stalled        = 0;
        end else begin
            logic owed;
            cycle++;
            dsw_high <= dsw ? dsw_high + 1 : 0;
            for (int n = 0; n < 4; n++) gap[n] <= sel[n] ? 0 : gap[n] + 1;
            if (cnt_en) counted <= counted + 1;

            if ($countones(sel) > 1) fail("more than one channel selected");
            if (chg && dsw) fail("chg and DSW high together");

            // power_down seen at the last edge stops everything at once, without a result
            if (abandon_due) begin
                if (|sel || chg || cnt_en || cstart || latch_valid || cend || cerr)
                    fail($sformatf("power_down left sel %b, chg %b, CNT_EN %b, Cstart %b, LatchValid %b, Cend %b, cerr %b",
                                   sel, chg, cnt_en, cstart, latch_valid, cend, cerr));
                if (pd !== 1'b1 || dsw !== 1'b1) fail("pd or DSW not high a cycle after power_down");
                in_conversion <= 1'b0;
            end
            if (power_down_last && pd !== 1'b1) fail("pd low while power_down is high");

            if (cstart) begin
                int n;
                n = cadr;
                starts++;
                if (sel != 4'b0001 << n) fail($sformatf("sel %b does not match cadr %0d", sel, n));
                if (dsw_high < n_dsw) fail($sformatf("DSW high only %0d cycles before Cstart", dsw_high));
                if (gap[n] < n_gap) fail($sformatf("channel %0d reselected after %0d cycles", n, gap[n]));
                if (t_cstart - t_release < larger(larger(n_gap, n_range), n_wake) * PERIOD)
                    fail($sformatf("Cstart %0.1f cycles after reset", (t_cstart - t_release) / PERIOD));
                if (t_cstart - t_pd_fall < n_wake * PERIOD)
                    fail($sformatf("Cstart %0.1f cycles after pd fell", (t_cstart - t_pd_fall) / PERIOD));
                if (t_cstart - t_range < n_range * PERIOD)
                    fail($sformatf("Cstart %0.1f cycles after a range change", (t_cstart - t_range) / PERIOD));
                if (from_first) expected_channel = next_active(3, chan_en & ~skipped);
                if (expected_channel >= 0 && n != expected_channel)
                    fail($sformatf("channel %0d converted, %0d expected", n, expected_channel));
                if (skipped[n]) fail($sformatf("skipped channel %0d converted", n));
                if (!scanning) begin
                    // first Cstart of a scan: in scan with sleep only for a request not yet served
                    if (sleep_last && !pending) fail("scan without a request");
                    pending = 1'b0;
                    scanning = 1'b1;
                    scans++;
                end
                from_first = 1'b0;
                active_channel <= 2'(n);
                in_conversion <= 1'b1;
                csen_at_start <= precharged[n] | csen_forced;
                counted <= 0;
                lv_seen <= 1'b0;
                cend_seen <= 1'b0;
            end

            if (latch_valid) begin
                if (!in_conversion) fail("LatchValid outside a conversion");
                if ($realtime - t_release < n_wake * PERIOD) fail("LatchValid within N_WAKE of reset");
            end

            if (in_conversion && latch_valid) begin
                int expected;
                logic overrun;
                expected = csen_at_start ? 0 : charge[active_channel] + LATENCY;
                overrun = !csen_at_start && (expected > c_er + 1 || expected > 4095);
                if (lv_seen) fail("second LatchValid in one conversion");
                if (swad != active_channel) fail($sformatf("swad %0d for channel %0d", swad, active_channel));
                if (count != (counted > 4095 ? 4095 : counted))
                    fail($sformatf("count %0d but CNT_EN was high %0d cycles", count, counted));
                if (csen_at_start || overrun) begin
                    if (!cerr) fail("overrun or charged electrode without cerr");
                end else begin
                    if (cerr) fail("cerr on a good conversion");
                    if (count != expected) fail($sformatf("count %0d, reference %0d", count, expected));
                    good[active_channel]++;
                end
                // an overrun is skipped until a restart or a new range code, a charged electrode is not
                if (cerr && !csen_at_start) skipped[active_channel] <= 1'b1;
                lv_seen <= 1'b1;
                conversions++;
            end

            if (in_conversion && cend) begin
                logic [3:0] left;
                if (!lv_seen && !latch_valid) fail("Cend before LatchValid");
                in_conversion <= 1'b0;
                left = chan_en & ~(skipped | (cerr && !csen_at_start ? 4'b0001 << active_channel : 4'b0));
                expected_channel = next_active(active_channel, left);
                if (expected_channel < 0 || expected_channel <= active_channel) begin
                    // the scan ends: scan with sleep powers down unless another request came
                    scanning = 1'b0;
                    if (pd !== (sleep_last && !pending))
                        fail($sformatf("pd %b at the end of a scan, sleep_mode %b, request %b", pd, sleep_last, pending));
                    if (sleep_last && !pending) from_first = 1'b1;
                end
            end

            // requests in scan with sleep, kept until a scan starts
            if (sleep_mode && scan_request && !request_last) pending = 1'b1;
            request_last = scan_request;

            // power_down abandons a scan, which is owed again
            if (power_down) begin
                if (scanning) pending = 1'b1;
                scanning = 1'b0;
                from_first = 1'b1;
            end
            abandon_due <= power_down;

            // a request with nothing to convert is dropped
            if (!power_down && !in_conversion && (chan_en & ~skipped) == 4'b0) begin
                pending = 1'b0;
                scanning = 1'b0;
            end

            if (restart) begin
                skipped <= '0;
                expected_channel = -1;
                from_first = 1'b0;
            end

            if ({d1, d0} != range_applied) begin
                if (|sel) fail("range code moved during a conversion");
                range_applied <= {d1, d0};
                skipped <= '0;
                from_first = 1'b1;
            end

            // awake and converting while a scan is owed, asleep otherwise in scan with sleep
            owed = !power_down && (chan_en & ~skipped) != 4'b0 && (!sleep_mode || pending || scanning);
            owed_cycles = owed ? owed_cycles + 1 : 0;
            if (owed_cycles > 2 && pd) fail("pd high while a scan is owed");
            if (sleep_mode && sleep_last && !pending && !scanning && !in_conversion && pd !== 1'b1)
                fail("awake in scan with sleep with no scan owed");
            stalled = (owed && !in_conversion && !cstart) ? stalled + 1 : 0;
            if (stalled > n_wake + n_range + n_gap + n_dsw + 10) begin
                fail("no Cstart while a scan is owed");
                stalled = 0;
            end

            sleep_last = sleep_mode;
            power_down_last = power_down;
        end
    end

    // unknown outputs after reset
    int unknown_outputs = 0;

    task automatic check_known();
        logic [31:0] outputs;
        outputs = {sel, dsw, chg, d1, d0, pd, cstart, cadr, cnt_en, latch_valid, cend, cerr, count, swad};
        for (int bit_index = 0; bit_index < 30; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown_outputs++;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic wait_conversions(input int n, input int limit);
        int target;
        target = conversions + n;
        for (int k = 0; k < limit && conversions < target; k++) @(posedge clk);
        if (conversions < target) fail($sformatf("only %0d of %0d conversions", conversions - target + n, n));
    endtask

    // wait for the next Cstart
    task automatic wait_start(input int limit);
        int earlier;
        earlier = starts;
        for (int k = 0; k < limit && starts == earlier; k++) @(posedge clk);
        if (starts == earlier) fail("no Cstart");
    endtask

    // n cycles in which no conversion may start
    task automatic quiet(input int n);
        int earlier;
        earlier = starts;
        cycles(n);
        if (starts != earlier) fail($sformatf("%0d conversions started while none was owed", starts - earlier));
    endtask

    // wait for the next Cstart and check that it came no later than a cycle after the given time
    task automatic first_start_by(input real ready, input int limit);
        int earlier;
        earlier = starts;
        for (int k = 0; k < limit && starts == earlier; k++) @(posedge clk);
        if (starts == earlier) fail("no Cstart after the waits");
        else if (t_cstart > ready + 1.5 * PERIOD)
            fail($sformatf("first Cstart %0.1f cycles after the later wait ended", (t_cstart - ready) / PERIOD));
    endtask

    // the first Cstart after a wake and a range change comes when the later of the two waits ends
    task automatic first_start_after_wake_and_range();
        real ready;
        ready = t_pd_fall + n_wake * PERIOD;
        if (t_range + n_range * PERIOD > ready) ready = t_range + n_range * PERIOD;
        first_start_by(ready, 20000);
    endtask

    task automatic reset_for(input int n);
        @(negedge clk);
        rst_n = 1'b0;
        cycles(n);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic request();
        @(negedge clk) scan_request = 1'b1;
        @(negedge clk) scan_request = 1'b0;
    endtask

    task automatic start_case(input string name, input bit with_reset);
        case_name = name;
        $display("case %s", case_name);
        for (int n = 0; n < 4; n++) good[n] = 0;
        if (with_reset) reset_for(3);
    endtask

    task automatic expect_good(input logic [3:0] channels);
        for (int n = 0; n < 4; n++)
            if (channels[n] && good[n] == 0) fail($sformatf("channel %0d never converted cleanly", n));
    endtask

    initial begin
        int earlier;

        // reset test: every output known within the reset
        cycles(2);
        check_known();
        $display("reset test: %0d unknown output bits", unknown_outputs);
        @(negedge clk) rst_n = 1'b1;

        start_case("scan", 0);
        wait_conversions(8, 20000);

        start_case("charged electrode at Cstart, retried at the next scan", 0);
        precharged = 4'b0010;
        wait_conversions(8, 20000);
        precharged = '0;
        wait_conversions(4, 20000);
        expect_good(4'b0010);

        start_case("C_ER 4094 with csen never rising", 1);
        charge = '{NEVER, 100, 100, 100};
        c_er = 12'd4094;
        wait_conversions(4, 20000);

        start_case("C_ER 4095 with csen never rising", 1);
        c_er = 12'd4095;
        wait_conversions(4, 20000);
        charge = '{200, 440, 100, 100};
        c_er = 12'd4000;

        start_case("range changed mid-conversion", 1);
        wait_conversions(1, 5000);
        cycles(100);
        rng = 2'b11;
        wait_conversions(6, 20000);
        rng = 2'b00;
        wait_conversions(4, 20000);

        start_case("range changed mid-scan with a channel skipped", 1);
        c_er = 12'd500;
        charge = '{200, 440, 100, NEVER};
        wait_conversions(4, 20000);
        wait_conversions(1, 20000);
        for (int n = 0; n < 4; n++) good[n] = 0;
        @(negedge clk) rng[0] = 1'b1;
        charge = '{200, 440, 100, 100};
        wait_conversions(6, 20000);
        expect_good(4'b1000);
        rng = 2'b00;
        c_er = 12'd4000;
        wait_conversions(4, 20000);

        start_case("one channel back to back", 1);
        chan_en = 4'b0100;
        wait_conversions(4, 20000);
        chan_en = 4'hf;

        start_case("reset in mid-conversion", 0);
        charge = '{2800, 2800, 2800, 2800};
        wait_conversions(1, 20000);
        cycles(1500);
        reset_for(1);
        wait_conversions(2, 20000);
        charge = '{200, 440, 100, 100};

        start_case("overrun then range returned", 1);
        c_er = 12'd3900;
        charge = '{4200, 4200, 4200, 4200};
        rng = 2'b01;
        wait_conversions(4, 40000);
        charge = '{2800, 2800, 2800, 2800};
        rng = 2'b00;
        wait_conversions(4, 40000);

        start_case("overrun then restart", 0);
        charge = '{4200, 4200, 4200, 4200};
        wait_conversions(4, 40000);
        charge = '{200, 440, 100, 100};
        @(negedge clk) restart = 1'b1;
        @(negedge clk) restart = 1'b0;
        wait_conversions(4, 20000);

        start_case("csen high through the first scans after reset", 0);
        csen_forced = 1'b1;
        reset_for(3);
        wait_conversions(8, 30000);
        csen_forced = 1'b0;
        wait_conversions(4, 20000);
        expect_good(4'b1111);

        start_case("power_down in mid-charge", 0);
        charge = '{2800, 2800, 2800, 2800};
        wait_conversions(1, 20000);
        cycles(1500);
        @(negedge clk) power_down = 1'b1;
        quiet(3000);
        @(negedge clk) power_down = 1'b0;
        wait_conversions(2, 20000);

        start_case("power_down in the sense cycles and again during the wake", 0);
        wait_start(20000);
        cycles(1);
        @(negedge clk) power_down = 1'b1;
        quiet(100);
        @(negedge clk) power_down = 1'b0;
        cycles(n_wake / 2);
        @(negedge clk) power_down = 1'b1;
        quiet(100);
        @(negedge clk) power_down = 1'b0;
        wait_conversions(2, 20000);

        start_case("power_down after the LatchValid of a charged electrode", 0);
        charge = '{200, 440, 100, 100};
        precharged = 4'b1111;
        wait_conversions(1, 20000);
        if (!cerr) fail("no cerr before power_down");
        @(negedge clk) power_down = 1'b1;
        precharged = '0;
        quiet(50);
        @(negedge clk) power_down = 1'b0;
        wait_conversions(4, 20000);

        start_case("reset during power_down", 0);
        @(negedge clk) power_down = 1'b1;
        cycles(100);
        reset_for(20);
        quiet(2000);
        @(negedge clk) power_down = 1'b0;
        wait_conversions(4, 20000);

        start_case("power_down with a range change before it falls", 0);
        @(negedge clk) power_down = 1'b1;
        cycles(500);
        @(negedge clk) rng[1] = 1'b1;
        cycles(n_range / 2);
        if ({d1, d0} != rng) fail("range code not taken under power_down");
        @(negedge clk) power_down = 1'b0;
        cycles(2);
        first_start_after_wake_and_range();
        wait_conversions(4, 20000);

        start_case("power_down with a range change during the wake", 0);
        @(negedge clk) power_down = 1'b1;
        cycles(500);
        @(negedge clk) power_down = 1'b0;
        cycles(n_wake - n_range / 2);
        @(negedge clk) rng[1] = 1'b0;
        cycles(2);
        first_start_after_wake_and_range();
        wait_conversions(4, 20000);

        start_case("scan with sleep", 0);
        @(negedge clk) sleep_mode = 1'b1;
        reset_for(3);
        quiet(3000);
        earlier = conversions;
        request();
        wait_conversions(4, n_wake + 20000);
        quiet(3000);
        if (conversions - earlier != 4) fail($sformatf("%0d conversions for one request", conversions - earlier));
        expect_good(4'b1111);

        start_case("scan requests during the wake", 0);
        earlier = scans;
        request();
        cycles(n_wake / 2);
        request();
        cycles(n_wake / 2 - 6);
        request();
        wait_conversions(4, n_wake + 20000);
        quiet(3000);
        if (scans - earlier != 1) fail($sformatf("%0d scans for requests during one wake", scans - earlier));

        start_case("scan request during a scan", 0);
        earlier = scans;
        request();
        wait_conversions(2, n_wake + 20000);
        request();
        wait_conversions(6, 20000);
        quiet(3000);
        if (scans - earlier != 2) fail($sformatf("%0d scans for a request during a scan", scans - earlier));

        start_case("scan request during power_down", 0);
        earlier = scans;
        @(negedge clk) power_down = 1'b1;
        cycles(10);
        request();
        cycles(500);
        @(negedge clk) power_down = 1'b0;
        wait_conversions(4, n_wake + 20000);
        quiet(3000);
        if (scans - earlier != 1) fail($sformatf("%0d scans for a request during power_down", scans - earlier));

        start_case("power_down in a requested scan", 0);
        earlier = conversions;
        request();
        wait_conversions(2, n_wake + 20000);
        cycles(20);
        @(negedge clk) power_down = 1'b1;
        cycles(500);
        @(negedge clk) power_down = 1'b0;
        wait_conversions(4, n_wake + 20000);
        quiet(3000);
        if (conversions - earlier != 6) fail($sformatf("%0d conversions, 2 before power_down and a whole scan expected",
                                                      conversions - earlier));

        start_case("reset during power_down in scan with sleep", 0);
        @(negedge clk) power_down = 1'b1;
        cycles(100);
        reset_for(20);
        cycles(100);
        @(negedge clk) power_down = 1'b0;
        quiet(3000);
        request();
        wait_conversions(4, n_wake + 20000);
        quiet(1000);

        start_case("scan with sleep left and taken mid-scan", 0);
        @(negedge clk) sleep_mode = 1'b0;
        wait_conversions(6, n_wake + 20000);
        @(negedge clk) sleep_mode = 1'b1;
        wait_conversions(2, 20000);
        quiet(3000);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
