`timescale 1ns / 1ps

module nor8t_model (
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [1:0]  ben,
    input  logic        pdis, rd_en, wr_en, wd_en, wa_en, sae,
    input  logic        sense_window, self_timed,
    input  real         vref,
    output logic [15:0] dout,
    input  real         vdd,
    input  real         vss
);

    `include "nor8t_model_params.svh"

    localparam int ROWS = 16;
    localparam int COLUMNS = 16;
    localparam int LANE_WIDTH = 8;
    localparam real step_ns = 0.01;
    localparam real resolution_ns = 0.0005;
    localparam real supply_tolerance_v = 0.05;

    logic [15:0] rwl_n;
    logic [15:0] wwl;
    logic [15:0] memory [ROWS];
    event memory_changed;

    // Rows. A read opens its read wordline with sense_window, and a write, which reads its row
    // before it writes, opens both wordlines only when it writes a lane.
    wire lane_any = ben != 2'b00;

    always @(rd_en or wr_en or addr or sense_window or lane_any) begin
        for (int row = 0; row < ROWS; row++) begin
            rwl_n[row] <= #(read_wordline_ns) !(rd_en && addr == row && (sense_window || lane_any));
            wwl[row] <= #(write_wordline_ns) wr_en && addr == row && lane_any;
        end
    end

    // The read stacks conduct from the end of their wordline's edge, half of it after rwl_n 50%,
    // because the falling pdis and rwl_n couple rbl down while the access device turns on.
    logic [15:0] stack_on = '0;

    always @(rwl_n) begin
        for (int row = 0; row < ROWS; row++)
            stack_on[row] <= #(wordline_edge_ns / 2.0) rwl_n[row] === 1'b0 ? 1'b1
                                                       : rwl_n[row] === 1'b1 ? 1'b0 : 1'bx;
    end

    // read bitlines
    real rbl_v [COLUMNS];
    real rbl_start_v [COLUMNS];
    real rbl_slope [COLUMNS];
    realtime rbl_start_time [COLUMNS];
    realtime rbl_stop_time [COLUMNS];
    logic [15:0] rbl_unknown = '1;
    realtime bitline_time = 0.0;
    realtime moving_until = 0.0;

    // Every bitline charges at its slope from its start until it reaches vdd at its stop time.
    // bitline_time advances at each event and in steps of step_ns while a bitline moves.
    for (genvar column = 0; column < COLUMNS; column++) begin : bitlines
        assign rbl_v[column] = rbl_start_v[column] + rbl_slope[column]
            * ((bitline_time < rbl_stop_time[column] ? bitline_time : rbl_stop_time[column])
               - rbl_start_time[column]);
    end

    function automatic real level_at(input int column, input realtime at);
        realtime charged_to;
        charged_to = at < rbl_stop_time[column] ? at : rbl_stop_time[column];
        return rbl_start_v[column] + rbl_slope[column] * (charged_to - rbl_start_time[column]);
    endfunction

    task automatic update_bitlines();
        realtime now;
        int ones [COLUMNS];
        logic [15:0] unknown;
        bit open;
        real level;
        now = $realtime;

        // cells on the conducting rows
        open = 1'b0;
        unknown = '0;
        foreach (ones[column])
            ones[column] = 0;
        for (int row = 0; row < ROWS; row++) begin
            if (stack_on[row] === 1'b0)
                continue;
            if (stack_on[row] === 1'b1)
                open = 1'b1;
            for (int column = 0; column < COLUMNS; column++) begin
                if (stack_on[row] === 1'b1 && memory[row][column] === 1'b1)
                    ones[column]++;
                else if (memory[row][column] !== 1'b0)
                    unknown[column] = 1'b1;
            end
        end

        // new segments, uA into fF being V/ns
        moving_until = now;
        for (int column = 0; column < COLUMNS; column++) begin
            level = level_at(column, now);
            if (level > vdd)
                level = vdd;
            rbl_start_time[column] = now;
            rbl_slope[column] = 0.0;
            if (pdis === 1'b1) begin
                rbl_start_v[column] = vss;
                rbl_unknown[column] = 1'b0;
            end else begin
                rbl_start_v[column] = level;
                if (pdis !== 1'b0 || unknown[column])
                    rbl_unknown[column] = 1'b1;
                if (pdis === 1'b0 && open)
                    rbl_slope[column] = (ones[column] * read_current_ua + leak_current_ua)
                                        / rbl_capacitance_ff;
            end
            if (rbl_slope[column] > 0.0 && rbl_start_v[column] < vdd)
                rbl_stop_time[column] = now + (vdd - rbl_start_v[column]) / rbl_slope[column];
            else
                rbl_stop_time[column] = now;
            if (rbl_stop_time[column] > moving_until)
                moving_until = rbl_stop_time[column];
        end
        bitline_time = now;
    endtask

    always @(pdis or stack_on or vdd or vss or memory_changed)
        update_bitlines();

    always begin
        wait (bitline_time < moving_until);
        #(step_ns);
        bitline_time = $realtime;
    end

    // write bitlines
    wire [15:0] writeback;
    wire [15:0] wbl;

    for (genvar column = 0; column < COLUMNS; column++) begin : write_bitlines
        localparam int LANE = column / LANE_WIDTH;
        assign writeback[column] = rbl_unknown[column] ? 1'bx : rbl_v[column] > writeback_trip_v;
        assign wbl[column] = wd_en === 1'b0 ? 1'b0
                           : wd_en !== 1'b1 ? 1'bx
                           : ben[LANE] === 1'b1 ? din[column]
                           : ben[LANE] === 1'b0 ? writeback[column]
                           : 1'bx;
    end

    // cells
    realtime wbl_time [COLUMNS];
    realtime wwl_time [ROWS];
    realtime wa_time = 0.0;
    logic [15:0] wbl_last;
    logic [15:0] wwl_last = '0;
    logic wa_last;
    logic [15:0] spoiled_rows = '0;

    task automatic update_cells();
        realtime now;
        realtime start;
        logic stored;
        bit written;
        bit settled;
        bit changed;
        now = $realtime;
        changed = 1'b0;
        for (int column = 0; column < COLUMNS; column++)
            if (wbl[column] !== wbl_last[column])
                wbl_time[column] = now;
        wbl_last = wbl;
        if (wa_en === 1'b1 && wa_last !== 1'b1)
            wa_time = now;
        wa_last = wa_en;

        for (int row = 0; row < ROWS; row++) begin
            if (wwl[row] === 1'b0 && wwl_last[row] === 1'b0)
                continue;
            if (wwl[row] === 1'b1 && wwl_last[row] !== 1'b1)
                wwl_time[row] = now;
            for (int column = 0; column < COLUMNS; column++) begin
                // a written lane needs its rails floated for the whole write time
                written = ben[column / LANE_WIDTH] !== 1'b0;
                stored = memory[row][column];
                start = wwl_time[row] > wbl_time[column] ? wwl_time[row] : wbl_time[column];
                if (written && wa_time > start)
                    start = wa_time;
                settled = now - start > write_time_ns - resolution_ns;
                if (wwl[row] === 1'b1) begin
                    if (written && wa_en !== 1'b1 && wbl[column] !== stored)
                        stored = 1'bx;
                    else if (settled)
                        stored = wbl[column];
                end else if (wwl[row] !== 1'b0) begin
                    if (wbl[column] !== stored)
                        stored = 1'bx;
                end else if (wwl_last[row] === 1'b1) begin
                    // A cut write leaves its cell unknown. A cell whose wbl matched it through
                    // the whole opening is left alone, because its access device had nothing
                    // to flip.
                    if (spoiled_rows[row])
                        stored = 1'bx;
                    else if (!settled && (wbl[column] !== stored
                                          || wbl_time[column] > wwl_time[row]))
                        stored = 1'bx;
                end
                if (stored !== memory[row][column]) begin
                    memory[row][column] = stored;
                    changed = 1'b1;
                end
            end
            if (wwl[row] === 1'b0)
                spoiled_rows[row] = 1'b0;
            wwl_last[row] = wwl[row];
        end
        if (changed)
            -> memory_changed;
    endtask

    always @(wwl or wbl or wa_en or ben) begin
        update_cells();
        if (wwl !== '0)
            fork
                #(write_time_ns) update_cells();
            join_none
    end

    // Self-timed sense. The replica trips replica_sense_ns after rd_en and sense_window are both
    // high, and holds until sense_window falls. A trip pending from an earlier window is dropped.
    logic replica_tripped = 1'b0;
    int replica_window = 0;

    always @(rd_en or sense_window or self_timed) begin : replica
        int window;
        if (sense_window !== 1'b1) begin
            replica_tripped = 1'b0;
            replica_window++;
        end else if (rd_en === 1'b1 && self_timed === 1'b1 && !replica_tripped) begin
            window = replica_window;
            fork
                begin
                    #(replica_sense_ns);
                    if (window == replica_window && sense_window === 1'b1 && self_timed === 1'b1)
                        replica_tripped = 1'b1;
                end
            join_none
        end
    end

    wire sense_enable = sae | (sense_window & self_timed & replica_tripped);

    // sense amplifiers and output latch
    always @(sense_enable) begin
        logic [15:0] decision;
        if (sense_enable === 1'b1) begin
            for (int column = 0; column < COLUMNS; column++)
                decision[column] = rbl_unknown[column] ? 1'bx : level_at(column, $realtime) > vref;
            dout <= #(sense_delay_ns) decision;
        end else if (sense_enable !== 1'b0) begin
            dout <= #(sense_delay_ns) 'x;
        end
    end

    // misuse
    task automatic spoil(input logic [3:0] previous);
        if (rd_en !== 1'b0 || rwl_n !== '1)
            rbl_unknown = '1;
        for (int row = 0; row < ROWS; row++)
            if (wwl[row] !== 1'b0 || (wr_en !== 1'b0 && (addr == row || previous == row)))
                spoiled_rows[row] = 1'b1;
    endtask

    logic [3:0] addr_last;

    always @(addr or din or ben) begin
        if ((rd_en | wr_en | wd_en | wa_en) === 1'b1) begin
            $error("addr %h din %h ben %b moved with rd_en %b wr_en %b wd_en %b wa_en %b",
                   addr, din, ben, rd_en, wr_en, wd_en, wa_en);
            if (addr !== addr_last)
                spoil(addr_last);
        end
        addr_last = addr;
    end

    always @(posedge rd_en or posedge wr_en)
        if ($isunknown(addr))
            $error("addr %b is unknown with rd_en %b wr_en %b", addr, rd_en, wr_en);

    // Only a change into x is reported. The bitline controls are x from power-up until the
    // sequencer's first clock edge in reset, and that is not misuse.
    logic [7:0] controls_last = 'x;

    always @(pdis or rd_en or wr_en or wd_en or wa_en or sae or sense_window or self_timed)
    begin : unknown_controls
        logic [7:0] controls;
        bit turned_unknown;
        controls = {pdis, rd_en, wr_en, wd_en, wa_en, sae, sense_window, self_timed};
        turned_unknown = 1'b0;
        foreach (controls[index])
            if ($isunknown(controls[index]) && !$isunknown(controls_last[index]))
                turned_unknown = 1'b1;
        if (turned_unknown)
            $error({"unknown control: pdis %b rd_en %b wr_en %b wd_en %b wa_en %b sae %b",
                    " sense_window %b self_timed %b"}, pdis, rd_en, wr_en, wd_en, wa_en, sae,
                   sense_window, self_timed);
        controls_last = controls;
    end

    // supply, checked on pdis as well because a supply tied at elaboration makes no event
    bit supply_warned = 1'b0;

    always @(vdd or pdis) begin
        if (!supply_warned && (vdd > vdd_v + supply_tolerance_v
                               || vdd < vdd_v - supply_tolerance_v)) begin
            $warning("vdd is %.3f V, the parameters were made at %.3f V", vdd, vdd_v);
            supply_warned = 1'b1;
        end
    end

endmodule
