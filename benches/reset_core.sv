`timescale 1ns / 100ps

// one lane-0 write of word 0, cut by a reset 9 ns after the cycle starts, then idle cycles
module nor8t_reset_core (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] dout,
    output logic        pdis,
    output logic        rd_en,
    output logic        wr_en,
    output logic        wd_en,
    output logic        wa_en,
    output logic        sae,
    output logic        sense_window,
    output logic        cyc,
    output logic [3:0]  addr = '0,
    output logic [15:0] din = '0,
    output logic [1:0]  ben = '0
);

    // the d_cosim inputs start at 0, so rst_n has no falling edge at time 0
    logic ce = 1'b0;
    logic we = 1'b0;
    logic cut_n = 1'b1;

    nor8t_sequencer sequencer (
        .clk(clk), .rst_n(rst_n & cut_n), .ce(ce), .we(we),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en),
        .wa_en(wa_en), .sae(sae), .sense_window(sense_window), .cyc(cyc)
    );

    // The write is launched on cyc like every other, and lane 1 gets zeros on din, the opposite
    // of the ones it holds. ce falls with the reset so that no cycle follows, while din and ben
    // keep their window, and reset is released off the clock edges.
    initial begin
        @(posedge rst_n);
        @(posedge cyc);
        ce = 1'b1;
        we = 1'b1;
        din = 16'h00ff;
        ben = 2'b01;
        @(posedge clk);
        #9;
        cut_n = 1'b0;
        ce = 1'b0;
        we = 1'b0;
        #8 cut_n = 1'b1;
    end

endmodule
