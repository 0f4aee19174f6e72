`timescale 1ns / 100ps

module nor8t_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic ce,
    input  logic we,
    output logic pdis,
    output logic rd_en,
    output logic wr_en,
    output logic wd_en,
    output logic wa_en,
    output logic sae,
    output logic sense_window,
    output logic cyc
);

    localparam logic [1:0] PHASE_A = 2'd0;
    localparam logic [1:0] PHASE_B = 2'd1;
    localparam logic [1:0] PHASE_C = 2'd2;
    localparam logic [1:0] PHASE_D = 2'd3;

    logic [1:0] phase;
    logic [1:0] phase_next;
    logic       read_cycle;
    logic       write_cycle;
    logic       read_next;
    logic       write_next;

    assign phase_next = phase + 2'd1;

    // cycle kind, taken from ce and we at the edge that starts phase A
    always_comb begin
        if (phase_next == PHASE_A) begin
            read_next  = ce & ~we;
            write_next = ce & we;
        end else begin
            read_next  = read_cycle;
            write_next = write_cycle;
        end
    end

    // reset parks the counter in phase D so that the first edge starts phase A
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= PHASE_D;
            read_cycle  <= 1'b0;
            write_cycle <= 1'b0;
        end else begin
            phase       <= phase_next;
            read_cycle  <= read_next;
            write_cycle <= write_next;
        end
    end

    // wordline enables and sense, cleared as soon as reset is asserted
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd_en        <= 1'b0;
            wr_en        <= 1'b0;
            sae          <= 1'b0;
            sense_window <= 1'b0;
            cyc          <= 1'b0;
        end else begin
            rd_en        <= (read_next & (phase_next == PHASE_B))
                            | (write_next & (phase_next == PHASE_A));
            wr_en        <= write_next & (phase_next == PHASE_B);
            sae          <= read_next & (phase_next == PHASE_C);
            sense_window <= read_next & (phase_next == PHASE_B || phase_next == PHASE_C);
            cyc          <= (phase_next == PHASE_D) | (phase_next == PHASE_A & cyc);
        end
    end

    // Bitline drive, rails and pre-discharge are reset on the clock, one edge after the
    // wordlines. A write cut by reset then closes wwl while wbl still carries the data and
    // the written-back bits of the other lane, as at the end of a normal cycle.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            pdis  <= 1'b1;
            wd_en <= 1'b0;
            wa_en <= 1'b0;
        end else begin
            pdis  <= ~((read_next & (phase_next == PHASE_B || phase_next == PHASE_C))
                       | (write_next & (phase_next != PHASE_D)));
            wd_en <= write_next & (phase_next != PHASE_D);
            wa_en <= write_next & (phase_next == PHASE_B || phase_next == PHASE_C);
        end
    end

endmodule
