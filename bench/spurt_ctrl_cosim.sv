// spurt_ctrl packed for d_cosim

`timescale 1ns / 1ps

module spurt_ctrl_cosim #(
    parameter int SCAN_CENDS = 4
) (
    input  logic [21:0] din,
    output logic [29:0] dout
);

    logic [3:0]  sel;
    logic        dsw, chg, d1, d0, cstart, cnt_en, latch_valid, cend, cerr;
    logic [1:0]  cadr, swad;
    logic [11:0] count;

    spurt_ctrl controller (
        .clk        (din[21]),
        .rst_n      (din[20]),
        .csen       (din[19]),
        .rng        (din[18:17]),
        .c_er       (din[16:5]),
        .chan_en    (din[4:1]),
        .restart    (din[0]),
        .sel        (sel),
        .dsw        (dsw),
        .chg        (chg),
        .d1         (d1),
        .d0         (d0),
        .cstart     (cstart),
        .cadr       (cadr),
        .cnt_en     (cnt_en),
        .latch_valid(latch_valid),
        .cend       (cend),
        .cerr       (cerr),
        .count      (count),
        .swad       (swad)
    );

    // flag the end of the bench, a few cycles after its last Cend
    logic [2:0] cends;
    logic [3:0] tail;
    logic       done;

    always_ff @(posedge din[21] or negedge din[20]) begin
        if (!din[20]) begin
            cends <= '0;
            tail  <= '0;
        end else if (cends < 3'(SCAN_CENDS)) begin
            if (cend) cends <= cends + 3'd1;
        end else if (tail != 4'hf) begin
            tail <= tail + 4'd1;
        end
    end

    assign done = (tail == 4'hf);

    assign dout = {done, sel, dsw, chg, d1, d0, cstart, cadr, cnt_en, latch_valid, cend, cerr, count, swad};

endmodule
