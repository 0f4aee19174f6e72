`timescale 1ns / 1ps

module nor8t_sequencer_reset_tb;

    // no initial values: the flops start unknown and ce, we float until the core leaves reset
    logic clk = 1'b0;
    logic rst_n;
    logic ce;
    logic we;
    logic pdis, rd_en, wr_en, wd_en, wa_en, sae, sense_window, cyc;

    nor8t_sequencer dut (
        .clk(clk), .rst_n(rst_n), .ce(ce), .we(we),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en),
        .wa_en(wa_en), .sae(sae), .sense_window(sense_window), .cyc(cyc)
    );

    always #2.5 clk = ~clk;

    logic [7:0] outputs;
    assign outputs = {pdis, rd_en, wr_en, wd_en, wa_en, sae, sense_window, cyc};

    logic [7:0] unknown = '0;
    int samples = 0;
    bit watching = 1'b0;

    // any x or z on an output, sampled on both clock edges and between them
    task automatic sample();
        samples++;
        foreach (unknown[bit_index])
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    always @(clk) begin
        if (watching) begin
            #0.5;
            sample();
        end
    end

    // core: idle in reset, then a read or a write in every cycle
    int seed = 3;
    always @(posedge cyc or negedge rst_n) begin
        if (!rst_n) begin
            ce <= 1'b0;
            we <= 1'b0;
        end else begin
            ce <= $random(seed);
            we <= $random(seed);
        end
    end

    initial begin
        // pdis, wd_en and wa_en are reset on the clock, so they are known from the first
        // rising edge in reset
        #3.7 rst_n = 1'b0;
        @(posedge clk);
        #0.3 watching = 1'b1;
        sample();
        repeat (4) @(posedge clk);
        #1.2 rst_n = 1'b1;
        repeat (200) @(posedge clk);

        // a second reset, in the middle of a cycle
        #3.1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #2.2 rst_n = 1'b1;
        repeat (40) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
