// Reset test of the calibration logic in Icarus.
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 12;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       fout = 1'b0;
    logic       sel_cal;
    logic       chop;
    logic [7:0] trim;
    logic       cal_done;
    logic       cal_err;

    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    int                     samples = 0;

    mocvf_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .fout     (fout),
        .sel_cal  (sel_cal),
        .chop     (chop),
        .trim     (trim),
        .cal_done (cal_done),
        .cal_err  (cal_err)
    );

    // STIMULUS
    // 4 MHz clock; fout at an unrelated 731 kHz, so that it toggles through reset
    always #125 clk = ~clk;
    always #684 fout = ~fout;

    // SAMPLING
    task automatic sample(input string label);
        logic [OUTPUT_BITS-1:0] outputs;
        logic [OUTPUT_BITS-1:0] unknown;
        outputs = {sel_cal, chop, trim, cal_done, cal_err};
        for (int i = 0; i < OUTPUT_BITS; i++) unknown[i] = $isunknown(outputs[i]);
        seen_unknown |= unknown;
        samples++;
        $display("reset_tb: %-28s at %0t: sel_cal %b chop %b trim %b cal_done %b cal_err %b",
                 label, $realtime, sel_cal, chop, trim, cal_done, cal_err);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // asserted from power-up: the nonblocking write lands after every process waits on it
        rst_n <= 1'b0;

        #20 sample("in reset, before any edge");
        repeat (4) @(posedge clk);
        #1 sample("in reset, after 4 edges");

        // release between clock edges
        #1033 rst_n = 1'b1;
        @(posedge clk);
        #1 sample("first edge after release");
        repeat (2) @(posedge clk);
        #1 sample("3 edges after release");
        repeat (100) @(posedge clk);
        #1 sample("103 edges after release");
        repeat (5000) @(posedge clk);
        #1 sample("5103 edges, chopped window");

        $display("reset_tb: %0d sampling times, bits seen unknown %b", samples, seen_unknown);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
