`timescale 1ns / 100ps

// ngspice's icarus shim reports a step that it backs up past one time unit as a time reversal,
// so the precision is kept at 100 ps, above the backups of a rejected analog step

// a bench core with its own 200 MHz clock and reset, so that the analog side carries no clock
module nor8t_clocked_core (
    input  logic [15:0] dout,
    output logic        pdis,
    output logic        rd_en,
    output logic        wr_en,
    output logic        wd_en,
    output logic        wa_en,
    output logic        sae,
    output logic        sense_window,
    output logic        cyc,
    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic [1:0]  ben
);

    // Rising edges at 5 ns and every 5 ns after, less a clock lead in ns given as +clock_lead=, which
    // a deck sets to the delay that its d_cosim adds to every output. Reset released at 8 ns.
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    real clock_lead = 0.0;
    initial begin
        if (!$value$plusargs("clock_lead=%f", clock_lead))
            clock_lead = 0.0;
        #(2.5 - clock_lead) clk = 1'b0;
        forever #2.5 clk = ~clk;
    end
    initial #8 rst_n = 1'b1;

    `CORE core (
        .clk(clk), .rst_n(rst_n), .dout(dout),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en), .wa_en(wa_en),
        .sae(sae), .sense_window(sense_window), .cyc(cyc), .addr(addr), .din(din), .ben(ben)
    );

`ifdef LANE_SWITCH
    // active core: writes enable lane 0 up to 300 ns, both lanes up to 540 ns, then no lane
    initial begin
        #300 core.lanes = 2'b11;
        #240 core.lanes = 2'b00;
    end
`endif

endmodule
