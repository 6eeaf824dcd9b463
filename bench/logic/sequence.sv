// spurt_ctrl sequence record for the datasheet

`timescale 1ns / 1ps

module spurt_ctrl_sequence;

    localparam int CSEN_AFTER_CHG_NS = 230;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        csen = 1'b0;
    logic [3:0]  sel;
    logic        dsw, chg, cstart, cnt_en, latch_valid, cend;
    logic [11:0] count;

    // channel 0 alone at range 00, scanning continuously
    spurt_ctrl dut (.clk, .rst_n, .csen, .rng(2'b00), .c_er(12'd4000), .chan_en(4'b0001), .restart(1'b0),
                    .sleep_mode(1'b0), .scan_request(1'b0), .power_down(1'b0),
                    .sel, .dsw, .chg, .d1(), .d0(), .pd(), .cstart, .cadr(), .cnt_en, .latch_valid, .cend,
                    .cerr(), .count, .swad());

    always #10 clk = ~clk;

    // electrode stand-in: csen rises a fixed time after chg and falls with it
    always @(posedge chg) #(CSEN_AFTER_CHG_NS) csen = 1'b1;
    always @(negedge chg) #5 csen = 1'b0;

    // print every signal of the diagram each half cycle from a cycle before Cstart to two after Cend
    int after_end = -1;
    logic [11:0] latched;
    initial begin
        #95 rst_n = 1'b1;
        wait (dut.state == dut.S_WAIT && dut.settle == 0 && dut.wake == 0 && dut.gap[0] >= dut.N_GAP - 1);
        forever begin
            @(clk);
            #1;
            $display("sequence %0t %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, clk, cstart, sel[0],
                     dsw, chg, cnt_en, csen, latch_valid, cend);
            if (latch_valid) latched = count;
            if (cend && after_end < 0) after_end = 4;
            if (after_end > 0) after_end--;
            if (after_end == 0) begin
                $display("count = %0d", latched);
                $finish;
            end
        end
    end

    initial begin
        #200000 $display("sequence: no conversion");
        $finish;
    end

endmodule
