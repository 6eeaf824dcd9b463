// spurt_ctrl self-checking testbench

`timescale 1ns / 1ps

module spurt_ctrl_tb;

    localparam int LATENCY = 3;
    localparam int NEVER   = 100000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        csen = 1'b0;
    logic [1:0]  rng = 2'b00;
    logic [11:0] c_er = 12'd4000;
    logic [3:0]  chan_en = 4'hf;
    logic        restart = 1'b0;
    logic [3:0]  sel;
    logic        dsw, chg, d1, d0, cstart, cnt_en, latch_valid, cend, cerr;
    logic [1:0]  cadr, swad;
    logic [11:0] count;

    spurt_ctrl dut (.*);

    // waits as the controller was built, defaults or overridden
    // A netlist keeps no parameters, so a gate-level run is given its waits as defines.
    int n_dsw, n_gap, n_range;
    initial begin
`ifdef GATE_LEVEL
        n_dsw   = `GATE_N_DSW;
        n_gap   = `GATE_N_GAP;
        n_range = `GATE_N_RANGE;
`else
        n_dsw   = dut.N_DSW;
        n_gap   = dut.N_GAP;
        n_range = dut.N_RANGE;
`endif
        $display("controller waits: N_DSW %0d, N_GAP %0d, N_RANGE %0d", n_dsw, n_gap, n_range);
    end

    always #10 clk = ~clk;

    // electrode model: csen rises after charge[n] cycles of chg, or is held high
    int charge [4] = '{200, 440, 100, 100};
    logic [3:0] precharged = '0;
    int charged_cycles;

    always @(posedge clk) begin
        if (chg) charged_cycles <= charged_cycles + 1;
        else     charged_cycles <= 0;
    end

    always @* begin
        logic [1:0] index;
        index = 2'd0;
        for (int n = 0; n < 4; n++) if (sel[n]) index = 2'(n);
        if (|sel && precharged[index])
            csen = 1'b1;
        else
            csen = chg && |sel && charged_cycles >= charge[index];
    end

    // checker state
    int failures = 0;
    int cycle = 0;
    int dsw_high = 0;
    int since_reset = 0;
    int gap [4] = '{1000, 1000, 1000, 1000};
    int counted = 0;
    int conversions = 0;
    int expected_channel = -1;
    int range_change_cycle = -1000;
    logic [1:0] range_applied = 2'b00;
    logic [3:0] skipped = '0;
    logic csen_at_start;
    logic [1:0] active_channel;
    logic in_conversion = 1'b0;
    logic lv_seen, cend_seen;
    int latency_seen;
    string case_name = "reset";

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at cycle %0d: %s", case_name, cycle, what);
    endtask

    function automatic int next_active(input int from, input logic [3:0] active);
        for (int step = 1; step <= 4; step++)
            if (active[(from + step) % 4]) return (from + step) % 4;
        return -1;
    endfunction

    // DSW must only move while the clock is low
    always @(dsw) if (rst_n && clk !== 1'b0) fail("DSW moved on a rising clock");

    // cycle-by-cycle reference checks
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            since_reset    <= 0;
            in_conversion  <= 1'b0;
            expected_channel = -1;
            range_applied  <= 2'b00;
            skipped        <= '0;
        end else begin
            cycle++;
            since_reset <= since_reset + 1;
            dsw_high <= dsw ? dsw_high + 1 : 0;
            for (int n = 0; n < 4; n++) gap[n] <= sel[n] ? 0 : gap[n] + 1;
            if (cnt_en) counted <= counted + 1;

            if ($countones(sel) > 1) fail("more than one channel selected");
            if (chg && dsw) fail("chg and DSW high together");

            if (cstart) begin
                int n;
                n = cadr;
                if (sel != 4'b0001 << n) fail($sformatf("sel %b does not match cadr %0d", sel, n));
                if (dsw_high < n_dsw) fail($sformatf("DSW high only %0d cycles before Cstart", dsw_high));
                if (gap[n] < n_gap) fail($sformatf("channel %0d reselected after %0d cycles", n, gap[n]));
                if (since_reset < (n_gap > n_range ? n_gap : n_range))
                    fail($sformatf("Cstart %0d cycles after reset", since_reset));
                if (cycle - range_change_cycle < n_range)
                    fail($sformatf("Cstart %0d cycles after a range change", cycle - range_change_cycle));
                if (expected_channel >= 0 && n != expected_channel)
                    fail($sformatf("channel %0d converted, %0d expected", n, expected_channel));
                if (skipped[n]) fail($sformatf("skipped channel %0d converted", n));
                active_channel <= 2'(n);
                in_conversion <= 1'b1;
                csen_at_start <= precharged[n];
                counted <= 0;
                lv_seen <= 1'b0;
                cend_seen <= 1'b0;
                latency_seen <= 0;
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
                end
                if (cerr) skipped[active_channel] <= 1'b1;
                lv_seen <= 1'b1;
                conversions++;
            end

            if (in_conversion && cend) begin
                if (!lv_seen && !latch_valid) fail("Cend before LatchValid");
                in_conversion <= 1'b0;
                expected_channel = next_active(active_channel, chan_en & ~(skipped | (cerr ? 4'b0001 << active_channel : 4'b0)));
            end

            if (restart) begin
                skipped <= '0;
                expected_channel = -1;
            end

            if ({d1, d0} != range_applied) begin
                if (|sel) fail("range code moved during a conversion");
                range_applied <= {d1, d0};
                range_change_cycle = cycle;
                skipped <= '0;
                expected_channel = next_active(3, chan_en);
            end
        end
    end

    // unknown outputs after reset
    int unknown_outputs = 0;

    task automatic check_known();
        logic [31:0] outputs;
        outputs = {sel, dsw, chg, d1, d0, cstart, cadr, cnt_en, latch_valid, cend, cerr, count, swad};
        for (int bit_index = 0; bit_index < 29; bit_index++)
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

    task automatic reset_for(input int n);
        @(negedge clk);
        rst_n = 1'b0;
        cycles(n);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic start_case(input string name, input bit with_reset);
        case_name = name;
        $display("case %s", case_name);
        if (with_reset) reset_for(3);
    endtask

    initial begin
        // reset test: every output known within the reset
        cycles(2);
        check_known();
        $display("reset test: %0d unknown output bits", unknown_outputs);
        @(negedge clk) rst_n = 1'b1;

        start_case("scan", 0);
        wait_conversions(8, 20000);

        start_case("charged electrode at Cstart", 0);
        precharged = 4'b0010;
        wait_conversions(4, 20000);
        precharged = '0;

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

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
