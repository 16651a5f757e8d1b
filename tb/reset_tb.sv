// Reset test of the calibration logic in Icarus, from power-up through a whole calibration.
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 12;
    localparam int REGISTERS = 33;
    // a whole search takes 83,075 cycles at most, the reference window about 700,000 more
    localparam int CYCLES_MAX = 1000000;
    localparam real CLOCK_NS = 250.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       fout = 1'b0;
    logic       chop_run = 1'b1;
    logic       track_run = 1'b1;
    logic       sel_cal;
    logic       chop;
    logic [7:0] trim;
    logic       cal_done;
    logic       cal_err;

    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    logic [31:0]            register_seen[REGISTERS];
    int                     samples = 0;
    int                     edges_checked = 0;
    int                     register_checks = 0;
    int                     register_bits = 0;
    bit                     checking = 1'b0;

    mocvf_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .fout     (fout),
        .chop_run (chop_run),
        .track_run(track_run),
        .sel_cal  (sel_cal),
        .chop     (chop),
        .trim     (trim),
        .cal_done (cal_done),
        .cal_err  (cal_err)
    );

    // STIMULUS
    // 4 MHz clock. FOUT runs from power-up, through every reset, at N = 1036 + 5 code pulses in
    // 8192 cycles (1536 at code 100), so the search decides as it would on the converter; an
    // unknown code gives 1536.
    always #(CLOCK_NS / 2.0) clk = ~clk;

    initial begin : source
        integer pulses;
        real half_ns;
        forever begin
            pulses = $isunknown(trim) ? 1536 : 1036 + 5 * trim;
            half_ns = 0.5 * CLOCK_NS * 8192.0 / pulses;
            #(half_ns) fout = 1'b1;
            #(half_ns) fout = 1'b0;
        end
    end

    // EVERY EDGE
    // From the first release on, the outputs are read at each falling edge, after the rising
    // edge's updates; an X or a Z on any bit counts.
    task automatic check_outputs();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {sel_cal, chop, trim, cal_done, cal_err};
        for (int i = 0; i < OUTPUT_BITS; i++) if ($isunknown(outputs[i])) seen_unknown[i] = 1'b1;
    endtask

    always @(negedge clk) begin
        if (checking) begin
            check_outputs();
            edges_checked++;
        end
    end

    task automatic sample(input string label);
        check_outputs();
        samples++;
        $display("reset_tb: %-36s at %0t: sel_cal %b chop %b trim %b cal_done %b cal_err %b",
                 label, $realtime, sel_cal, chop, trim, cal_done, cal_err);
    endtask

    // SEARCH REGISTERS
    task automatic check_register(input int index, input string name, input logic [31:0] value,
                                  input int width, input string label);
        logic [31:0] unknown;
        unknown = '0;
        for (int i = 0; i < width; i++) unknown[i] = $isunknown(value[i]);
        register_seen[index] |= unknown;
        if (register_checks == 0) register_bits += width;
        if (unknown != '0)
            $display("reset_tb: %s: %s has %0d unknown bits", label, name, $countones(unknown));
    endtask

    task automatic check_registers(input string label);
        check_register(0, "phase", dut.phase, $bits(dut.phase), label);
        check_register(1, "timer", dut.timer, $bits(dut.timer), label);
        check_register(2, "probe", dut.probe, $bits(dut.probe), label);
        check_register(3, "rounding", dut.rounding, $bits(dut.rounding), label);
        check_register(4, "recount", dut.recount, $bits(dut.recount), label);
        check_register(5, "kept_any", dut.kept_any, $bits(dut.kept_any), label);
        check_register(6, "count", dut.count, $bits(dut.count), label);
        check_register(7, "count_kept", dut.count_kept, $bits(dut.count_kept), label);
        check_register(8, "chop_timer", dut.chop_timer, $bits(dut.chop_timer), label);
        check_register(9, "chop_run_sync", dut.chop_run_sync, $bits(dut.chop_run_sync), label);
        check_register(10, "fout_sync", dut.fout_sync, $bits(dut.fout_sync), label);
        check_register(11, "fout_last", dut.fout_last, $bits(dut.fout_last), label);
        check_register(12, "reset_sync", dut.reset_sync, $bits(dut.reset_sync), label);
        check_register(13, "code", dut.code, $bits(dut.code), label);
        check_register(14, "track_run_sync", dut.track_run_sync, $bits(dut.track_run_sync), label);
        check_register(15, "win_started", dut.win_started, $bits(dut.win_started), label);
        check_register(16, "win_edges", dut.win_edges, $bits(dut.win_edges), label);
        check_register(17, "win_sum", dut.win_sum, $bits(dut.win_sum), label);
        check_register(18, "win_bad", dut.win_bad, $bits(dut.win_bad), label);
        check_register(19, "run_length", dut.run_length, $bits(dut.run_length), label);
        check_register(20, "idle", dut.idle, $bits(dut.idle), label);
        check_register(21, "fine", dut.fine, $bits(dut.fine), label);
        check_register(22, "h_ref", dut.h_ref, $bits(dut.h_ref), label);
        check_register(23, "h_last", dut.h_last, $bits(dut.h_last), label);
        check_register(24, "step_h", dut.step_h, $bits(dut.step_h), label);
        check_register(25, "have_last", dut.have_last, $bits(dut.have_last), label);
        check_register(26, "step_pending", dut.step_pending, $bits(dut.step_pending), label);
        check_register(27, "discards", dut.discards, $bits(dut.discards), label);
        check_register(28, "track_limit", dut.track_limit, $bits(dut.track_limit), label);
        check_register(29, "lfsr", dut.lfsr, $bits(dut.lfsr), label);
        check_register(30, "draw_count", dut.draw_count, $bits(dut.draw_count), label);
        check_register(31, "fout_nsync", dut.fout_nsync, $bits(dut.fout_nsync), label);
        check_register(32, "fout_half", dut.fout_half, $bits(dut.fout_half), label);
        register_checks++;
        $display("reset_tb: search registers checked %s", label);
    endtask

    // SEQUENCE
    initial begin : sequence_of_test
        int cycles, register_unknown;
        $timeformat(-9, 1, " ns", 0);
        for (int i = 0; i < REGISTERS; i++) register_seen[i] = '0;

        // asserted from power-up: the nonblocking write lands after every process waits on it
        rst_n <= 1'b0;

        #20 sample("in reset, before any edge");
        repeat (4) @(posedge clk);
        #1 sample("in reset, after 4 edges");
        check_registers("in reset");

        // release between clock edges
        #1033 rst_n = 1'b1;
        checking = 1'b1;
        @(posedge clk);
        #1 sample("first edge after release");
        repeat (2) @(posedge clk);
        #1 sample("3 edges after release");
        repeat (100) @(posedge clk);
        #1 sample("103 edges after release");
        repeat (5000) @(posedge clk);
        #1 sample("5103 edges, bit 7's window");
        repeat (3668) @(posedge clk);
        #1 sample("8771 edges, after the first decision");

        // again mid-search, inside bit 4's window, between clock edges
        repeat (21229) @(posedge clk);
        #100 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #1 sample("in the second reset, after 4 edges");
        check_registers("in the second reset");
        #1033 rst_n = 1'b1;
        @(posedge clk);
        #1 sample("first edge after the second release");

        // to cal_done, then operation with CHOP parked for a while
        cycles = 1;
        while (cal_done !== 1'b1 && cycles < CYCLES_MAX) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        if (cal_done === 1'b1) begin
            sample("at cal_done");
            $display("reset_tb: cal_done %0d cycles after the second release", cycles);
        end else begin
            sample("at the cycle limit");
            $display("reset_tb: cal_done not reached within %0d cycles", CYCLES_MAX);
        end
        repeat (300) @(posedge clk);
        #77 chop_run = 1'b0;
        repeat (400) @(posedge clk);
        #77 chop_run = 1'b1;
        repeat (300) @(posedge clk);
        #1 sample("1000 edges later, CHOP parked and back");
        #76 track_run = 1'b0;
        repeat (400) @(posedge clk);
        #77 track_run = 1'b1;
        repeat (300) @(posedge clk);
        #1 sample("700 edges later, tracking off and on");

        register_unknown = 0;
        for (int i = 0; i < REGISTERS; i++) register_unknown += $countones(register_seen[i]);
        $display("reset_tb: %0d sampling times, %0d clock edges checked, %0d register checks",
                 samples, edges_checked, register_checks);
        $display("reset_tb: output bits seen unknown %b, register bits seen unknown %0d of %0d",
                 seen_unknown, register_unknown, register_bits);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $display("unknown_registers = %0d", register_unknown);
        $finish;
    end

endmodule
