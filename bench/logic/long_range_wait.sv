// Range wait above 255 cycles

module long_range_wait;
    defparam spurt_ctrl_tb.dut.N_RANGE = 300;
endmodule
