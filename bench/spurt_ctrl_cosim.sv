// spurt_ctrl packed for d_cosim

`timescale 1ns / 1ps

module spurt_ctrl_cosim #(
    parameter int SCAN_CENDS = 4,
    parameter int N_WAKE     = 250     // the controller's default; the Makefile sets the decks' wait
) (
    input  logic [24:0] din,
    output logic [30:0] dout
);

    logic [3:0]  sel;
    logic        dsw, chg, d1, d0, pd, cstart, cnt_en, latch_valid, cend, cerr;
    logic [1:0]  cadr, swad;
    logic [11:0] count;

    spurt_ctrl #(
        .N_WAKE(N_WAKE)
    ) controller (
        .clk         (din[24]),
        .rst_n       (din[23]),
        .csen        (din[22]),
        .rng         (din[21:20]),
        .c_er        (din[19:8]),
        .chan_en     (din[7:4]),
        .restart     (din[3]),
        .sleep_mode  (din[2]),
        .scan_request(din[1]),
        .power_down  (din[0]),
        .sel         (sel),
        .dsw         (dsw),
        .chg         (chg),
        .d1          (d1),
        .d0          (d0),
        .pd          (pd),
        .cstart      (cstart),
        .cadr        (cadr),
        .cnt_en      (cnt_en),
        .latch_valid (latch_valid),
        .cend        (cend),
        .cerr        (cerr),
        .count       (count),
        .swad        (swad)
    );

    // flag the end of the bench, a few cycles after its last Cend
    localparam int CEND_BITS = $clog2(SCAN_CENDS + 1);
    logic [CEND_BITS-1:0] cends;
    logic [3:0] tail;
    logic       done;

    always_ff @(posedge din[24] or negedge din[23]) begin
        if (!din[23]) begin
            cends <= '0;
            tail  <= '0;
        end else if (cends < CEND_BITS'(SCAN_CENDS)) begin
            if (cend) cends <= cends + 1'b1;
        end else if (tail != 4'hf) begin
            tail <= tail + 4'd1;
        end
    end

    assign done = (tail == 4'hf);

    assign dout = {done, pd, sel, dsw, chg, d1, d0, cstart, cadr, cnt_en, latch_valid, cend, cerr, count, swad};

endmodule
