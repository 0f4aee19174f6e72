`timescale 1ns / 1ps

module nor8t_model_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] din = '0;
    logic [1:0] ben = '0;
    logic pdis, rd_en, wr_en, wd_en, wa_en, sae, sense_window, cyc;
    logic [15:0] dout;
    real supply;

    nor8t_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .ce(ce), .we(we),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en),
        .wa_en(wa_en), .sae(sae), .sense_window(sense_window), .cyc(cyc)
    );

    nor8t_model macro (
        .addr(addr), .din(din), .ben(ben),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en), .wa_en(wa_en), .sae(sae),
        .sense_window(sense_window), .self_timed(1'b1),
        .vref(0.4), .dout(dout), .vdd(supply), .vss(0.0)
    );

    always #2.5 clk = ~clk;

    // write ones to word 0 and zeros to word 1, then read both, launched on cyc as by the core
    localparam int OPERATIONS = 4;
    bit op_write [OPERATIONS] = '{1'b1, 1'b1, 1'b0, 1'b0};
    logic [3:0] op_addr [OPERATIONS] = '{4'd0, 4'd1, 4'd0, 4'd1};
    logic [15:0] op_data [OPERATIONS] = '{16'hffff, 16'h0000, 16'hffff, 16'h0000};
    int next_op = 0;

    always @(posedge cyc) begin
        ce <= next_op < OPERATIONS;
        we <= next_op < OPERATIONS && op_write[next_op];
        addr <= next_op < OPERATIONS ? op_addr[next_op] : '0;
        din <= next_op < OPERATIONS && op_write[next_op] ? op_data[next_op] : '0;
        ben <= next_op < OPERATIONS && op_write[next_op] ? 2'b11 : 2'b00;
        next_op++;
    end

    // rbl of column 0 after the wordline of the read opens, crossing found between updates
    realtime open_time = -1.0;
    realtime cross_time = -1.0;
    realtime last_time = 0.0;
    real last_level = 0.0;
    bit reading = 1'b0;

    always @(negedge macro.rwl_n[0]) begin
        if (reading && open_time < 0) begin
            open_time = $realtime;
            last_time = $realtime;
            last_level = macro.rbl_v[0];
        end
    end

    always @(macro.rbl_v[0]) begin
        if (open_time >= 0 && cross_time < 0) begin
            if (macro.rbl_v[0] >= 0.3 && last_level < 0.3)
                cross_time = last_time + ($realtime - last_time) * (0.3 - last_level)
                             / (macro.rbl_v[0] - last_level);
            last_time = $realtime;
            last_level = macro.rbl_v[0];
        end
    end

    int read_errors = 0;

    initial begin
        supply = macro.vdd_v;
        repeat (2) @(posedge clk);
        #1.7 rst_n = 1'b1;

        do @(posedge rd_en); while (wd_en);
        reading = 1'b1;
        for (int read = 2; read < OPERATIONS; read++) begin
            @(posedge sae);
            #9;
            read_errors += $countones(dout ^ op_data[read]) + $countbits(dout, 'x, 'z);
        end

        if (open_time < 0 || cross_time < 0)
            $fatal(1, "rbl of column 0 did not reach 300 mV in the read");
        $display("model_bitline_ns = %0.4f", cross_time - open_time);
        $display("model_read_errors = %0d", read_errors);
        $finish;
    end

    initial begin
        #2us;
        $fatal(1, "bench did not finish");
    end

endmodule
