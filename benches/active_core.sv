`timescale 1ns / 100ps

// LANES sets ben of the writes; the clocked core of the active bench switches it in time
module nor8t_active_core #(
    parameter logic [1:0] LANES = 2'b01
) (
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
    logic [1:0] lanes = LANES;
    logic [3:0] word = '0;
    logic write_next = 1'b1;

    nor8t_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .ce(ce), .we(we),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en),
        .wa_en(wa_en), .sae(sae), .sense_window(sense_window), .cyc(cyc)
    );

    // Each word of an array of ones is written with all ones and then read back, so every read
    // bitline and every write bitline, written or written back, charges in every access.
    always_ff @(posedge cyc or negedge rst_n) begin
        if (!rst_n) begin
            ce <= 1'b0;
            we <= 1'b0;
            addr <= '0;
            din <= '0;
            ben <= '0;
            word <= '0;
            write_next <= 1'b1;
        end else begin
            ce <= 1'b1;
            we <= write_next;
            addr <= word;
            if (write_next) begin
                din <= '1;
                ben <= lanes;
            end else begin
                din <= '0;
                ben <= '0;
                word <= word + 4'd1;
            end
            write_next <= ~write_next;
        end
    end

endmodule
