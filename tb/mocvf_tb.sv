// Calibration logic on the converter model: one run of a mode chosen by plusargs.
`timescale 1ns / 1fs

module mocvf_tb;

    // BENCH CONSTANTS
    localparam real CLOCK_NS = 250.0;          // 4 MHz chip clock
    localparam real FULL_SCALE_V = 2.0;
    localparam real CAL_V = 1.5;
    localparam real TARGET_HZ = 750.0e3;       // 1536 pulses in 8192 clock cycles
    localparam real SCALE_HZ_PER_V = 0.5e6;
    localparam integer DONE_CYCLES_MAX = 80000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic powered = 1'b0;
    real vin = 0.0;
    real vcal = CAL_V;

    logic sel_cal, chop, cal_done, cal_err;
    logic [7:0] trim;
    logic fout;

    // the model's trim follows the logic unless the bench holds a code of its own
    logic hold_code = 1'b0;
    logic [7:0] held_code = 8'd128;
    logic model_sel, model_chop;
    logic [7:0] model_trim;
    logic logic_drives = 1'b1;

    assign model_trim = hold_code ? held_code : trim;
    assign model_sel = logic_drives ? sel_cal : 1'b0;
    assign model_chop = logic_drives ? chop : 1'b0;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    mocvf_cal calibration (
        .clk(clk), .rst_n(rst_n), .fout(fout), .sel_cal(sel_cal), .chop(chop), .trim(trim),
        .cal_done(cal_done), .cal_err(cal_err)
    );

    mocvf_model converter (
        .vin(vin), .vcal(vcal), .powered(powered), .sel_cal(model_sel), .chop(model_chop),
        .trim(model_trim), .fout(fout)
    );

    // FREQUENCY FROM WHOLE PERIODS
    // Mean over periods rising edge to rising edge; 0 if no edge comes within the time-out.
    task automatic measure(input integer periods, input real timeout_ns, output real f_hz);
        real first, last;
        integer seen;
        f_hz = 0.0;
        seen = -1;
        fork
            begin
                @(posedge fout);
                first = $realtime;
                seen = 0;
                repeat (periods) begin
                    @(posedge fout);
                    seen++;
                end
                last = $realtime;
            end
            #(timeout_ns);
        join_any
        disable fork;
        if (seen == periods) f_hz = periods / ((last - first) * 1.0e-9);
    endtask

    // settle for a few periods of the expected frequency, then measure
    task automatic frequency_at(input real v, output real f_hz);
        real expected, period_ns;
        vin = v;
        expected = v * SCALE_HZ_PER_V;
        period_ns = 1.0e9 / (expected > 1.0e3 ? expected : 1.0e3);
        #(8.0 * period_ns + 2000.0);
        measure(20, 60.0 * period_ns + 1.0e5, f_hz);
    endtask

    // endpoint scale factor of the input path, 10 to 100% FS, in MHz/V
    task automatic endpoint_scale(output real low_hz, output real high_hz, output real scale);
        frequency_at(0.1 * FULL_SCALE_V, low_hz);
        frequency_at(FULL_SCALE_V, high_hz);
        scale = (high_hz - low_hz) / (0.9 * FULL_SCALE_V) * 1.0e-6;
    endtask

    // PLACING THE UNTRIMMED SCALE
    // The bench scales C_os V_TH so that the model's own equation puts the calibration point
    // where a case needs it. Frequencies are the mean of the two chopper states.
    function automatic real cal_frequency(input real code_real);
        integer code;
        real fraction, low, high;
        code = $rtoi(code_real);
        fraction = code_real - code;
        low = 0.5 * (converter.frequency(0.0, CAL_V, 1'b1, 1'b0, code[7:0])
                     + converter.frequency(0.0, CAL_V, 1'b1, 1'b1, code[7:0]));
        if (fraction == 0.0 || code >= 255) return low;
        high = 0.5 * (converter.frequency(0.0, CAL_V, 1'b1, 1'b0, code[7:0] + 8'd1)
                      + converter.frequency(0.0, CAL_V, 1'b1, 1'b1, code[7:0] + 8'd1));
        return low + fraction * (high - low);
    endfunction

    // scale cv_c until cal_frequency(code_real) equals target; f falls as cv_c rises
    task automatic place(input real code_real, input real target);
        real base, low, high, middle;
        base = converter.cv_c;
        low = 0.2;
        high = 5.0;
        repeat (80) begin
            middle = 0.5 * (low + high);
            converter.cv_c = base * middle;
            if (cal_frequency(code_real) > target) low = middle;
            else high = middle;
        end
        converter.cv_c = base * 0.5 * (low + high);
    endtask

    // NEAREST CODE BY THE EQUATION
    // The code whose expected count at the calibration point lies nearest 1536
    function automatic integer nearest_code();
        real best, distance;
        nearest_code = 0;
        best = 1.0e30;
        for (int code = 0; code < 256; code++) begin
            distance = cal_frequency(code) - TARGET_HZ;
            if (distance < 0.0) distance = -distance;
            if (distance < best) begin
                best = distance;
                nearest_code = code;
            end
        end
    endfunction

    // WINDOWS OF THE SEARCH
    // The code of each counted window, read when CHOP rises at its middle
    integer windows = 0;
    logic [7:0] window_code[0:15];
    always @(posedge chop) begin
        if (windows < 16) window_code[windows] = trim;
        windows++;
    end

    // the search's own result, before the rounding step
    function automatic integer truncated_code();
        if (windows >= 9) return window_code[8] - 1;
        if (windows < 8) return -1;
        if (trim == window_code[7]) return trim;
        return window_code[7] - 1;
    endfunction

    // CALIBRATION
    task automatic calibrate(output integer cycles);
        real start_us, reset_us;
        start_us = 10.0;
        reset_us = 1.0;
        void'($value$plusargs("analog_start_us=%f", start_us));
        void'($value$plusargs("reset_us=%f", reset_us));
        fork
            begin
                #(start_us * 1.0e3);
                powered = 1'b1;
            end
        join_none
        #(reset_us * 1.0e3);
        @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles < DONE_CYCLES_MAX) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    task automatic report_scale(input string suffix, input integer code);
        real low_hz, high_hz, scale;
        hold_code = 1'b1;
        held_code = code[7:0];
        endpoint_scale(low_hz, high_hz, scale);
        $display("f_low%s_hz = %.6e", suffix, low_hz);
        $display("f_high%s_hz = %.6e", suffix, high_hz);
        $display("scale%s_mhz_per_v = %.9f", suffix, scale);
        $display("sf_err%s_pct = %.6f", suffix, 100.0 * (scale / (SCALE_HZ_PER_V * 1.0e-6) - 1.0));
    endtask

    function automatic bit same(input string left, input string right);
        same = (left == right);
    endfunction

    // MODES
    initial begin : bench
        string mode, file_name;
        real code_real, untrimmed_pct, f_hz, v, low_hz, high_hz, scale;
        integer cycles, points, code;

        if (!$value$plusargs("mode=%s", mode)) begin
            $display("bench: no +mode given");
            $fatal(1);
        end
        #0;

        // overrides that a case asks for, after the model's own parameter file
        if ($value$plusargs("case_params=%s", file_name)) converter.load_params(file_name);
        if ($value$plusargs("place_code=%f", code_real)) begin
            place(code_real, TARGET_HZ);
            $display("placed_code = %.3f", code_real);
        end
        if ($value$plusargs("untrimmed_pct=%f", untrimmed_pct)) begin
            place(128.0, TARGET_HZ * (1.0 + untrimmed_pct / 100.0));
            $display("untrimmed_pct = %.4f", untrimmed_pct);
        end
        if (same(mode, "cal") || same(mode, "drift")) $display("nearest_code = %0d", nearest_code());

        // whole calibration, then the input path's endpoint scale at the final code and,
        // for the sweep, at the search's own result
        if (same(mode, "cal") || same(mode, "drift")) begin
            calibrate(cycles);
            $display("cal_done = %0d", cal_done);
            $display("cal_err = %0d", cal_err);
            $display("cycles = %0d", cycles);
            $display("windows = %0d", windows);
            $display("code = %0d", trim);
            $display("code_truncated = %0d", truncated_code());
            $display("sel_cal_after = %0d", sel_cal);
            $display("chop_after = %0d", chop);
            report_scale("", trim);
            if ($test$plusargs("truncated") && truncated_code() >= 0)
                report_scale("_truncated", truncated_code());
            if (same(mode, "drift")) begin
                if ($value$plusargs("cold_params=%s", file_name)) begin
                    converter.load_params(file_name);
                    report_scale("_cold", trim);
                end
                if ($value$plusargs("hot_params=%s", file_name)) begin
                    converter.load_params(file_name);
                    report_scale("_hot", trim);
                end
            end
        end

        // the converter alone at half scale, mid code, CHOP low
        else if (same(mode, "agree")) begin
            logic_drives = 1'b0;
            hold_code = 1'b1;
            held_code = 8'd128;
            powered = 1'b1;
            frequency_at(0.5 * FULL_SCALE_V, f_hz);
            $display("f_half_hz = %.6e", f_hz);
            $display("f_half_equation_hz = %.6e",
                     converter.frequency(0.5 * FULL_SCALE_V, 0.0, 1'b0, 1'b0, 8'd128));
        end

        // long linearity sweep, mid code
        else if (same(mode, "linmodel")) begin
            logic_drives = 1'b0;
            hold_code = 1'b1;
            held_code = 8'd128;
            powered = 1'b1;
            points = 64;
            void'($value$plusargs("points=%d", points));
            for (int k = 0; k < points; k++) begin
                v = FULL_SCALE_V * (0.005 + 0.995 * k / (points - 1));
                frequency_at(v, f_hz);
                $display("point %0d %.9f %.9e", k, v, f_hz);
            end
        end

        else begin
            $display("bench: unknown mode %s", mode);
            $fatal(1);
        end
        $display("bench_end = 1");
        $finish;
    end

endmodule
