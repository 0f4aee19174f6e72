`timescale 1ns / 1ps

// three active cores on one clock, for one d_cosim instance (libvvp runs one simulation a process):
// lane 0 writes, full-word writes and writes with no lane enabled
module nor8t_active_bench (
    input  logic [15:0] dout,
    output logic        lane0_pdis,
    output logic        lane0_rd_en,
    output logic        lane0_wr_en,
    output logic        lane0_wd_en,
    output logic        lane0_wa_en,
    output logic        lane0_sae,
    output logic        lane0_cyc,
    output logic [3:0]  lane0_addr,
    output logic [15:0] lane0_din,
    output logic [1:0]  lane0_ben,
    output logic        full_pdis,
    output logic        full_rd_en,
    output logic        full_wr_en,
    output logic        full_wd_en,
    output logic        full_wa_en,
    output logic        full_sae,
    output logic        full_cyc,
    output logic [3:0]  full_addr,
    output logic [15:0] full_din,
    output logic [1:0]  full_ben,
    output logic        none_pdis,
    output logic        none_rd_en,
    output logic        none_wr_en,
    output logic        none_wd_en,
    output logic        none_wa_en,
    output logic        none_sae,
    output logic        none_cyc,
    output logic [3:0]  none_addr,
    output logic [15:0] none_din,
    output logic [1:0]  none_ben
);

    // rising edges at 5 ns and every 5 ns after; reset released at 8 ns
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    always #2.5 clk = ~clk;
    initial #8 rst_n = 1'b1;

    nor8t_active_core #(.LANES(2'b01)) lane0 (
        .clk(clk), .rst_n(rst_n), .dout(dout),
        .pdis(lane0_pdis), .rd_en(lane0_rd_en), .wr_en(lane0_wr_en), .wd_en(lane0_wd_en), .wa_en(lane0_wa_en),
        .sae(lane0_sae), .cyc(lane0_cyc), .addr(lane0_addr), .din(lane0_din), .ben(lane0_ben)
    );
    nor8t_active_core #(.LANES(2'b11)) full (
        .clk(clk), .rst_n(rst_n), .dout(dout),
        .pdis(full_pdis), .rd_en(full_rd_en), .wr_en(full_wr_en), .wd_en(full_wd_en), .wa_en(full_wa_en),
        .sae(full_sae), .cyc(full_cyc), .addr(full_addr), .din(full_din), .ben(full_ben)
    );
    nor8t_active_core #(.LANES(2'b00)) none (
        .clk(clk), .rst_n(rst_n), .dout(dout),
        .pdis(none_pdis), .rd_en(none_rd_en), .wr_en(none_wr_en), .wd_en(none_wd_en), .wa_en(none_wa_en),
        .sae(none_sae), .cyc(none_cyc), .addr(none_addr), .din(none_din), .ben(none_ben)
    );

endmodule
