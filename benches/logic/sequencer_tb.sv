`timescale 1ns / 1ps

module nor8t_sequencer_tb;

    localparam int IDLE = 0;
    localparam int READ = 1;
    localparam int WRITE = 2;
    localparam int MAX_OPERATIONS = 1024;

    // operations of the seeded mix read with the sequencer's sae alone (self_timed low)
    localparam int FIXED_SENSE_FIRST = 100;
    localparam int FIXED_SENSE_LAST = 160;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] din = '0;
    logic [1:0] ben = '0;
    logic pdis, rd_en, wr_en, wd_en, wa_en, sae, sense_window, cyc;
    logic [15:0] dout;

    // reference and supply as a small core ties them
    real vref = 0.4;
    logic self_timed = 1'b1;
    real vdd = macro.vdd_v;
    real vss = 0.0;

    nor8t_sequencer dut (
        .clk(clk), .rst_n(rst_n), .ce(ce), .we(we),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en),
        .wa_en(wa_en), .sae(sae), .sense_window(sense_window), .cyc(cyc)
    );

    nor8t_model macro (
        .addr(addr), .din(din), .ben(ben),
        .pdis(pdis), .rd_en(rd_en), .wr_en(wr_en), .wd_en(wd_en), .wa_en(wa_en), .sae(sae),
        .sense_window(sense_window), .self_timed(self_timed),
        .vref(vref), .dout(dout), .vdd(vdd), .vss(vss)
    );

    always #2.5 clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("%0.1f ns: %s", $realtime, what);
        end
    endtask

    // operation list
    int op_kind [MAX_OPERATIONS];
    logic [3:0] op_addr [MAX_OPERATIONS];
    logic [15:0] op_data [MAX_OPERATIONS];
    logic [1:0] op_ben [MAX_OPERATIONS];
    bit op_jitter [MAX_OPERATIONS];
    int op_count = 0;

    task automatic add(input int kind, input int address, input logic [15:0] data,
                       input logic [1:0] lanes, input bit jitter = 1'b0);
        op_kind[op_count] = kind;
        op_addr[op_count] = address;
        op_data[op_count] = kind == WRITE ? data : 16'h0000;
        op_ben[op_count] = kind == WRITE ? lanes : 2'b00;
        op_jitter[op_count] = jitter;
        op_count++;
    endtask

    // Core model, launching the next operation on each cyc rise. Reset leaves addr, din and
    // ben alone, because a write cut by reset must close its wordline on its own data.
    int next_op = 0;
    int launched_op = -1;
    int launched_kind = IDLE;

    always @(posedge cyc or negedge rst_n) begin
        if (!rst_n) begin
            ce <= 1'b0;
            we <= 1'b0;
            launched_op <= -1;
            launched_kind <= IDLE;
        end else if (next_op < op_count) begin
            self_timed <= !(next_op >= FIXED_SENSE_FIRST && next_op < FIXED_SENSE_LAST);
            ce <= op_kind[next_op] != IDLE;
            we <= op_kind[next_op] == WRITE;
            addr <= op_addr[next_op];
            din <= op_data[next_op];
            ben <= op_ben[next_op];
            launched_op <= next_op;
            launched_kind <= op_kind[next_op];
            next_op++;
        end else begin
            ce <= 1'b0;
            we <= 1'b0;
            din <= '0;
            ben <= '0;
            launched_op <= -1;
            launched_kind <= IDLE;
        end
    end

    // expected state from the cycle table
    logic [1:0] model_phase;
    int model_kind;
    int model_op;
    logic model_cyc;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_phase <= 2'd3;
            model_kind <= IDLE;
            model_op <= -1;
            model_cyc <= 1'b0;
        end else begin
            model_phase <= model_phase + 2'd1;
            model_cyc <= model_phase == 2'd2 || (model_phase == 2'd3 && model_cyc);
            if (model_phase == 2'd3) begin
                model_kind <= launched_kind;
                model_op <= launched_op;
            end
        end
    end

    function automatic logic [7:0] expected(input int kind, input logic [1:0] phase,
                                            input logic cycle_out);
        logic read, write;
        read = kind == READ;
        write = kind == WRITE;
        // pdis rd_en wr_en wd_en wa_en sae sense_window cyc
        case (phase)
            2'd0: return {!write, write, 1'b0, write, 1'b0, 1'b0, 1'b0, cycle_out};
            2'd1: return {!(read || write), read, write, write, write, 1'b0, read, cycle_out};
            2'd2: return {!(read || write), 1'b0, 1'b0, write, write, read, read, cycle_out};
            default: return {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, cycle_out};
        endcase
    endfunction

    function automatic string show(input logic [7:0] value);
        return $sformatf({"pdis %b rd_en %b wr_en %b wd_en %b wa_en %b sae %b sense_window %b",
                          " cyc %b"}, value[7], value[6], value[5], value[4], value[3], value[2],
                         value[1], value[0]);
    endfunction

    // every output in the middle of every phase
    always @(negedge clk) begin
        logic [7:0] want, got;
        want = expected(model_kind, model_phase, model_cyc);
        got = {pdis, rd_en, wr_en, wd_en, wa_en, sae, sense_window, cyc};
        check(got === want, $sformatf("phase %0d of operation %0d: %s, expected %s",
                                      model_phase, model_op, show(got), show(want)));
        if (rst_n && (wd_en || wa_en) && model_op >= 0) begin
            check(addr === op_addr[model_op] && din === op_data[model_op]
                  && ben === op_ben[model_op],
                  $sformatf("inputs of operation %0d moved while wd_en or wa_en is high",
                            model_op));
        end
    end

    // the word line must never see the next operation's address
    always @(posedge wr_en or addr or din or ben) begin
        if (wr_en && rst_n) begin
            check(model_op >= 0 && addr === op_addr[model_op] && din === op_data[model_op]
                  && ben === op_ben[model_op],
                  $sformatf("write of operation %0d sees addr %0d din %h ben %b", model_op,
                            addr, din, ben));
        end
    end

    always @(posedge sae) begin
        if (model_op >= 0)
            check(addr === op_addr[model_op],
                  $sformatf("sense of operation %0d at addr %0d", model_op, addr));
    end

    // the replica's window opens with the read wordline and holds it until sae has risen
    always @(posedge sense_window) begin
        check(rd_en === 1'b1 && wr_en === 1'b0 && wd_en === 1'b0,
              $sformatf("sense_window opens outside a read in operation %0d", model_op));
    end

    always @(negedge sense_window) begin
        if (rst_n)
            check(sae === 1'b0 && rd_en === 1'b0,
                  $sformatf("sense_window falls before sae in operation %0d", model_op));
    end

    // Scoreboard. A write lands at the end of its phase C, and a read is checked on every
    // dout bit at 19 ns. Bits left unknown by a write cut by reset are not compared.
    logic [15:0] scoreboard [16];
    int reads = 0;

    task automatic check_read(input int operation, input logic [15:0] want);
        logic [15:0] known;
        foreach (want[index])
            known[index] = !$isunknown(want[index]);
        reads++;
        check(((dout ^ want) & known) === 16'h0000,
              $sformatf("read of word %0d in operation %0d gives %h, expected %h",
                        op_addr[operation], operation, dout, want));
    endtask

    always @(posedge clk) begin
        int operation;
        logic [15:0] want;
        if (rst_n && model_phase == 2'd2 && model_op >= 0) begin
            operation = model_op;
            if (model_kind == WRITE) begin
                for (int lane = 0; lane < 2; lane++)
                    if (op_ben[operation][lane])
                        scoreboard[op_addr[operation]][8 * lane +: 8]
                            = op_data[operation][8 * lane +: 8];
            end else if (model_kind == READ) begin
                want = scoreboard[op_addr[operation]];
                #4;
                check_read(operation, want);
            end
        end
    end

    // wbl and the rails must outlast wwl, and wbl must carry its data before wwl opens
    always @(negedge wd_en or negedge wa_en) begin
        check(wr_en === 1'b0,
              $sformatf("wd_en or wa_en falls before wr_en in operation %0d", model_op));
    end

    always @(posedge wr_en) begin
        check(wd_en === 1'b1, $sformatf("wr_en rises before wd_en in operation %0d", model_op));
    end

    // Edges of the phase controls in each cycle, by the phase in which they come, against
    // the cycle table. A cycle that reset has cut is left out.
    localparam int CONTROLS = 7;
    string edges [CONTROLS];
    string control_names [CONTROLS] = '{"pdis", "rd_en", "wr_en", "wd_en", "wa_en", "sae",
                                        "sense_window"};
    realtime cycle_start = 0.0;
    bit cycle_cut = 1'b1;

    function automatic string wanted_edges(input int kind, input int control);
        case (control)
            0: return kind == WRITE ? "fA rD" : kind == READ ? "fB rD" : "";
            1: return kind == WRITE ? "rA fB" : kind == READ ? "rB fC" : "";
            2: return kind == WRITE ? "rB fC" : "";
            3: return kind == WRITE ? "rA fD" : "";
            4: return kind == WRITE ? "rB fD" : "";
            5: return kind == READ ? "rC fD" : "";
            default: return kind == READ ? "rB fD" : "";
        endcase
    endfunction

    task automatic note_edge(input int control, input logic value);
        int phase_index;
        string name;
        phase_index = int'($floor(($realtime - cycle_start) / 5.0));
        case (phase_index)
            0: name = "A";
            1: name = "B";
            2: name = "C";
            3: name = "D";
            default: name = "?";
        endcase
        if (edges[control] != "")
            edges[control] = {edges[control], " "};
        edges[control] = {edges[control], value === 1'b1 ? "r" : value === 1'b0 ? "f" : "x",
                          name};
    endtask

    always @(pdis) note_edge(0, pdis);
    always @(rd_en) note_edge(1, rd_en);
    always @(wr_en) note_edge(2, wr_en);
    always @(wd_en) note_edge(3, wd_en);
    always @(wa_en) note_edge(4, wa_en);
    always @(sae) note_edge(5, sae);
    always @(sense_window) note_edge(6, sense_window);

    always @(negedge rst_n) cycle_cut = 1'b1;

    always @(posedge clk) begin
        if (model_phase == 2'd3) begin
            cycle_start = $realtime;
            cycle_cut = !rst_n;
            foreach (edges[control])
                edges[control] = "";
        end
    end

    always @(negedge clk) begin
        if (model_phase == 2'd3 && !cycle_cut) begin
            string got, want;
            got = "";
            want = "";
            foreach (edges[control]) begin
                got = {got, control_names[control], " [", edges[control], "] "};
                want = {want, control_names[control], " [", wanted_edges(model_kind, control),
                        "] "};
            end
            check(got == want, $sformatf("edges of operation %0d: %s, expected %s", model_op,
                                         got, want));
        end
    end

    // ce and we are ignored after phase A: flip them 1 ns into phase B of marked cycles
    // and back 1 ns into phase C
    always @(posedge clk) begin
        if (rst_n && model_op >= 0 && op_jitter[model_op]) begin
            if (model_phase == 2'd0) begin
                #1 ce = ~ce;
                we = ~we;
            end else if (model_phase == 2'd1) begin
                #1 ce = ~ce;
                we = ~we;
            end
        end
    end

    // pdis, wd_en and wa_en must hold from the reset to the next clock edge
    bit holding = 1'b0;
    bit moved = 1'b0;

    always @(pdis or wd_en or wa_en) begin
        if (holding)
            moved = 1'b1;
    end

    // Asynchronous reset, offset from the middle of a phase. rd_en, wr_en, sae and
    // sense_window fall at once, pdis, wd_en and wa_en at the next clock edge.
    // With busy set, ce and we are held high through the reset, as by a core that is not reset
    // with the sequencer.
    task automatic reset_in(input int operation, input logic [1:0] phase, input real offset,
                            input bit busy = 1'b0);
        logic [2:0] held;
        while (!(model_op == operation && model_phase == phase))
            @(negedge clk);
        #(offset);
        held = {pdis, wd_en, wa_en};
        moved = 1'b0;
        holding = 1'b1;
        rst_n = 1'b0;
        #0.2;
        check({rd_en, wr_en, sae, sense_window, cyc} === 5'b00000,
              $sformatf("rd_en wr_en sae sense_window cyc %b right after reset in phase %0d of %0d",
                        {rd_en, wr_en, sae, sense_window, cyc}, phase, operation));
        if (busy) begin
            ce = 1'b1;
            we = 1'b1;
        end
        @(posedge clk);
        holding = 1'b0;
        check(!moved && {pdis, wd_en, wa_en} === held,
              $sformatf("pdis, wd_en or wa_en moved before the edge, reset in phase %0d of %0d",
                        phase, operation));
        #0.2;
        check({pdis, rd_en, wr_en, wd_en, wa_en, sae, sense_window, cyc} === 8'b10000000,
              $sformatf("outputs not idle after the clock edge, reset in phase %0d of %0d",
                        phase, operation));
        repeat (2) @(posedge clk);
        ce = 1'b0;
        we = 1'b0;
        #1.3 rst_n = 1'b1;

        // the enabled lanes of a write cut by reset are unknown until written again
        if (op_kind[operation] == WRITE && phase != 2'd3)
            for (int lane = 0; lane < 2; lane++)
                if (op_ben[operation][lane])
                    scoreboard[op_addr[operation]][8 * lane +: 8] = 'x;
    endtask

    int seed = 7;
    int reset_target [6];

    initial begin
        // the cells power up unknown, so every word is written first
        for (int word = 0; word < 16; word++) begin
            scoreboard[word] = 'x;
            add(WRITE, word, {4{word[3:0]}} ^ 16'h3c5a, 2'b11);
        end

        // every kind after every kind, every lane pattern
        add(WRITE, 0, 16'hffff, 2'b11);
        add(WRITE, 1, 16'h5a5a, 2'b01);
        add(READ, 0, 0, 0);
        add(READ, 1, 0, 0);
        add(IDLE, 0, 0, 0);
        add(WRITE, 2, 16'h1234, 2'b10);
        add(IDLE, 0, 0, 0);
        add(IDLE, 0, 0, 0);
        add(READ, 2, 0, 0);
        add(WRITE, 0, 16'h0000, 2'b00);
        add(READ, 0, 0, 0);
        add(IDLE, 0, 0, 0);
        add(WRITE, 15, 16'hc3c3, 2'b11);
        add(READ, 15, 0, 0);

        // write to 3 followed by a read of 7
        add(WRITE, 7, 16'h0f0f, 2'b11);
        add(WRITE, 3, 16'ha5c3, 2'b11);
        add(READ, 7, 0, 0);
        add(READ, 3, 0, 0);

        // back-to-back writes to one row, both lanes and one lane at a time
        add(WRITE, 8, 16'hffff, 2'b11);
        add(WRITE, 8, 16'h0000, 2'b01);
        add(WRITE, 8, 16'h0000, 2'b10);
        add(WRITE, 8, 16'ha55a, 2'b01);
        add(WRITE, 8, 16'h3cc3, 2'b10);
        add(WRITE, 8, 16'h0000, 2'b00);
        add(READ, 8, 0, 0);
        add(WRITE, 8, 16'h0ff0, 2'b11);
        add(WRITE, 8, 16'hf00f, 2'b01);
        add(READ, 8, 0, 0);
        add(WRITE, 12, 16'h9c63, 2'b11);
        add(READ, 12, 0, 0);

        // ce and we moving after phase A
        add(READ, 3, 0, 0, 1'b1);
        add(WRITE, 4, 16'h8001, 2'b11, 1'b1);
        add(IDLE, 0, 0, 0, 1'b1);
        add(READ, 4, 0, 0);

        // targets of the resets below, the writes beside a lane of ones
        add(WRITE, 5, 16'h7777, 2'b11);
        add(WRITE, 6, 16'hff00, 2'b10);
        add(WRITE, 9, 16'h00ff, 2'b01);
        add(WRITE, 10, 16'hff00, 2'b11);
        add(READ, 15, 0, 0);
        reset_target[0] = op_count;
        add(WRITE, 6, 16'h6666, 2'b01);
        reset_target[1] = op_count;
        add(READ, 5, 0, 0);
        add(IDLE, 0, 0, 0);
        reset_target[2] = op_count;
        add(WRITE, 9, 16'h9999, 2'b10);
        reset_target[3] = op_count;
        add(READ, 6, 0, 0);
        // the reset in phase D drops the operation launched at 15 ns
        add(IDLE, 0, 0, 0);
        add(READ, 9, 0, 0);
        add(READ, 6, 0, 0);
        add(READ, 5, 0, 0);
        reset_target[4] = op_count;
        add(WRITE, 10, 16'h5a5a, 2'b01);
        add(READ, 10, 0, 0);
        reset_target[5] = op_count;
        add(READ, 9, 0, 0);
        add(READ, 9, 0, 0);

        // seeded mix
        while (op_count < 400) begin
            int choice;
            choice = $unsigned($random(seed)) % 8;
            add(choice < 3 ? READ : (choice < 6 ? WRITE : IDLE),
                $unsigned($random(seed)) % 16, $random(seed), $unsigned($random(seed)) % 4);
        end

        repeat (2) @(posedge clk);
        #1.7 rst_n = 1'b1;

        // a write at 9 ns (phase B) with ce and we high, a read in phase C, a write in phase A,
        // a read in phase D, a write in phase C, a read in phase B with sense_window high
        reset_in(reset_target[0], 2'd1, 1.5, 1'b1);
        reset_in(reset_target[1], 2'd2, 2.0);
        reset_in(reset_target[2], 2'd0, 0.5);
        reset_in(reset_target[3], 2'd3, 1.5);
        reset_in(reset_target[4], 2'd2, 1.0);
        reset_in(reset_target[5], 2'd1, 1.0);

        wait (next_op == op_count && launched_op < 0);
        repeat (12) @(posedge clk);

        $display("checks = %0d", checks);
        $display("reads = %0d", reads);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "bench did not finish");
    end

endmodule
