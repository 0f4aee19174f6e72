`timescale 1ns / 100ps

module nor8t_pattern_core (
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

    localparam int CYCLES = 96;

    // the d_cosim inputs start at 0, so rst_n has no falling edge at time 0
    logic ce = 1'b0;
    logic we = 1'b0;
    int step = 0;

    nor8t_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .ce(ce), .we(we),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en),
        .wa_en(wa_en), .sae(sae), .sense_window(sense_window), .cyc(cyc)
    );

    // bit j of word r is (r + j) mod 2
    function automatic logic [15:0] checkerboard(input logic [3:0] word);
        return word[0] ? 16'h5555 : 16'haaaa;
    endfunction

    // six passes over the 16 words: write, read, lane 0 write, read, lane 1 write, read
    always_ff @(posedge cyc or negedge rst_n) begin
        if (!rst_n) begin
            step <= 0;
            ce <= 1'b0;
            we <= 1'b0;
            addr <= '0;
            din <= '0;
            ben <= '0;
        end else if (step < CYCLES) begin
            step <= step + 1;
            ce <= 1'b1;
            we <= (step / 16) % 2 == 0;
            addr <= step[3:0];
            case (step / 16)
                0: begin
                    din <= checkerboard(step[3:0]);
                    ben <= 2'b11;
                end
                2: begin
                    din <= ~checkerboard(step[3:0]);
                    ben <= 2'b01;
                end
                4: begin
                    din <= ~checkerboard(step[3:0]);
                    ben <= 2'b10;
                end
                default: begin
                    din <= '0;
                    ben <= '0;
                end
            endcase
        end else begin
            ce <= 1'b0;
            we <= 1'b0;
            addr <= '0;
            din <= '0;
            ben <= '0;
        end
    end

endmodule
