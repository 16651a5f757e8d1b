// Calibration logic on the converter model: one run of a mode chosen by plusargs.
`timescale 1ns / 1fs

module mocvf_tb #(
    // the logic's tracking window; a case may run a shorter one to fit a long temperature ramp
    parameter int TRACK_LOG2 = 17
);

    // BENCH CONSTANTS
    localparam real CLOCK_NS = 250.0;          // 4 MHz chip clock
    localparam real FULL_SCALE_V = 2.0;
    localparam real CAL_V = 1.5;
    localparam real TARGET_HZ = 750.0e3;       // 1536 pulses in 8192 clock cycles
    localparam real SCALE_HZ_PER_V = 0.5e6;
    // the search, 83,080 cycles, then the reference window of 2^17 pulses on VCAL, 874,000 cycles
    // at the lowest calibrated frequency (600 kHz, -20% untrimmed) and 64 of settling
    localparam integer DONE_CYCLES_MAX = 1000000;
    localparam integer GATE_CHOP_PERIODS = 8;  // endpoint gates in operation

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic powered = 1'b0;
    logic chop_run = 1'b1;
    logic track_run = 1'b1;
    real vin = 0.0;
    real vcal = CAL_V;

    logic sel_cal, chop, cal_done, cal_err;
    logic [7:0] trim;
    logic fout;

    // the logic counts the model's output unless the bench's exact-count source stands in
    logic source_on = 1'b0;
    logic source_out = 1'b0;
    logic fout_logic;

    assign fout_logic = source_on ? source_out : fout;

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

    mocvf_cal #(.TRACK_LOG2(TRACK_LOG2)) calibration (
        .clk(clk), .rst_n(rst_n), .fout(fout_logic), .chop_run(chop_run), .track_run(track_run),
        .sel_cal(sel_cal),
        .chop(chop), .trim(trim), .cal_done(cal_done), .cal_err(cal_err)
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

    // MEAN FREQUENCY OVER A GATE
    // Whole periods from the first to the last rising edge inside the gate, as a receiver
    // that times its edges reads it; 0 with fewer than two edges.
    task automatic gate_frequency(input real gate_ns, output real f_hz, output integer periods);
        real first, last;
        integer edges;
        edges = 0;
        fork
            forever begin
                @(posedge fout);
                if (edges == 0) first = $realtime;
                last = $realtime;
                edges++;
            end
            #(gate_ns);
        join_any
        disable fork;
        periods = edges - 1;
        f_hz = (periods > 0) ? periods / ((last - first) * 1.0e-9) : 0.0;
    endtask

    // CHOPPER IN OPERATION
    // The period comes from the logic's own parameter.
    function automatic real chop_period_ns();
        chop_period_ns = 2.0 * calibration.CHOP_HALF * CLOCK_NS;
    endfunction

    function automatic bit chop_toggling();
        chop_toggling = logic_drives && rst_n && !(cal_done && !chop_run);
    endfunction

    // the next CHOP edge, or a time-out of a whole chop period that the bench reports
    task automatic wait_toggle();
        bit seen;
        seen = 0;
        fork
            begin
                @(chop);
                seen = 1;
            end
            #(chop_period_ns());
        join_any
        disable fork;
        if (!seen) begin
            $display("bench: no CHOP edge within a chop period at %0t", $realtime);
            $fatal(1);
        end
    endtask

    // The gate starts at a chopper toggle and holds whole chop periods, so that both
    // states' offsets enter the mean equally.
    task automatic operating_frequency(input real v, output real f_hz);
        real expected, period_ns;
        integer periods;
        vin = v;
        expected = v * SCALE_HZ_PER_V;
        period_ns = 1.0e9 / (expected > 1.0e3 ? expected : 1.0e3);
        #(8.0 * period_ns + 2000.0);
        if (chop_toggling()) wait_toggle();
        gate_frequency(GATE_CHOP_PERIODS * chop_period_ns(), f_hz, periods);
    endtask

    // endpoint scale factor of the input path in operation, 10 to 100% FS, in MHz/V
    task automatic endpoint_scale(output real low_hz, output real high_hz, output real scale);
        operating_frequency(0.1 * FULL_SCALE_V, low_hz);
        operating_frequency(FULL_SCALE_V, high_hz);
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
    // The factor stays in cv_scale, so that a temperature ramp, which sets every parameter from
    // the block-bench sets, keeps the placed scale.
    real cv_scale = 1.0;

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
        cv_scale = cv_scale * 0.5 * (low + high);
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
    // Code and decision of each counted window, read at its last cycle: bits 7 to 0, the
    // rounding window where bit 0 was kept, then the final code's own window and its count.
    localparam integer WINDOWS_KEPT = 16;
    integer windows = 0;
    integer final_count = -1;
    integer source_misses = 0;
    logic [7:0] window_code[0:WINDOWS_KEPT-1];
    logic window_keep[0:WINDOWS_KEPT-1];

    always @(posedge clk) begin
        if (calibration.window_end === 1'b1) begin
            if (windows < WINDOWS_KEPT) begin
                window_code[windows] = trim;
                window_keep[windows] = calibration.keep;
            end
            if (calibration.recount) final_count = calibration.count_next;
            if (source_on && calibration.count_next != source_count(trim)) source_misses++;
            windows++;
        end
    end

    // a reset starts the search over
    always @(negedge rst_n) begin
        windows = 0;
        final_count = -1;
    end

    // The search's own result before the rounding step: bit 0's window keeps its code or
    // takes the one below. That window's code has bit 0 set, so the result lies in 0 to 255.
    function automatic integer truncated_code();
        if (windows < 8) return -1;
        return window_keep[7] ? window_code[7] : window_code[7] - 1;
    endfunction

    // EXACT-COUNT SOURCE
    // In place of the converter the logic can count the bench's own periodic train of
    // WINDOW / N(code) clock cycles, N(code) = count_base + count_slope (code - count_code),
    // 2 cycles high. Each train is anchored half of CLOCK_NS / N after a clock edge, so no
    // edge meets a clock edge and every WINDOW-cycle run of the synchronised signal holds
    // exactly N rising edges.
    integer count_base = 1536;
    integer count_slope = 5;
    integer count_code = 100;

    function automatic integer source_count(input logic [7:0] code);
        integer value;
        value = code;
        source_count = count_base + count_slope * (value - count_code);
    endfunction

    initial begin : exact_source
        real period_ns, anchor_ns, rise_ns, last_rise_ns, earliest_ns;
        integer n, n_last, k;
        wait (source_on);
        wait (!$isunknown(trim));
        n_last = 0;
        k = 0;
        last_rise_ns = -1.0e12;
        forever begin
            n = source_count(trim);
            if ($isunknown(trim) || n < 1 || 4 * n > calibration.WINDOW) begin
                $display("bench: the count function gives %0d at code %0d, outside 1 to %0d",
                         n, trim, calibration.WINDOW / 4);
                $fatal(1);
            end
            period_ns = CLOCK_NS * calibration.WINDOW / n;
            anchor_ns = 0.5 * CLOCK_NS + 0.5 * CLOCK_NS / n;
            if (n == n_last) k++;
            else begin
                earliest_ns = last_rise_ns + 4.0 * CLOCK_NS;
                if (earliest_ns < $realtime) earliest_ns = $realtime;
                k = $rtoi((earliest_ns - anchor_ns) / period_ns) + 1;
            end
            n_last = n;
            rise_ns = anchor_ns + k * period_ns;
            // Once the logic dithers the code (reference window, operation) no count is exact
            // any more, and the train runs on from its last rise at each new code's period, so
            // that the dither's code changes leave no gap that the search's anchoring would.
            if (calibration.dither_on === 1'b1 && last_rise_ns > 0.0) begin
                rise_ns = last_rise_ns + period_ns;
                if (rise_ns < $realtime) rise_ns = $realtime;
            end
            #(rise_ns - $realtime);
            source_out = 1'b1;
            last_rise_ns = rise_ns;
            #(2.0 * CLOCK_NS);
            source_out = 1'b0;
        end
    end

    // CHOPPER RECORD
    // Clock edges between CHOP's toggles in calibration and in operation; the bench's own
    // test of chop_run is kept out of it.
    integer clock_edges = 0;
    integer last_toggle_edge = -1;
    integer cal_toggles = 0;
    integer cal_half_min = 1 << 30;
    integer cal_half_max = 0;
    integer run_toggles = 0;
    integer run_half_min = 1 << 30;
    integer run_half_max = 0;
    bit chop_test = 1'b0;

    always @(posedge clk) clock_edges++;

    always @(negedge calibration.reset_n) last_toggle_edge = -1;

    always @(chop) begin : chop_record
        integer spacing;
        if (calibration.reset_n !== 1'b1 || chop_test) last_toggle_edge = -1;
        else begin
            spacing = clock_edges - last_toggle_edge;
            if (last_toggle_edge >= 0 && !cal_done) begin
                cal_toggles++;
                if (spacing < cal_half_min) cal_half_min = spacing;
                if (spacing > cal_half_max) cal_half_max = spacing;
            end else if (last_toggle_edge >= 0 && chop_run) begin
                run_toggles++;
                if (spacing < run_half_min) run_half_min = spacing;
                if (spacing > run_half_max) run_half_max = spacing;
            end
            last_toggle_edge = clock_edges;
        end
    end

    // CHOP while parked, judged from the third edge after chop_run falls (its synchroniser)
    // and the second after cal_done rises; the bench changes chop_run just after a falling edge
    integer run_low_edges = 0;
    integer done_edges = 0;
    integer parked_edges = 0;
    integer parked_high_edges = 0;

    always @(negedge clk) begin
        run_low_edges = chop_run ? 0 : run_low_edges + 1;
        done_edges = cal_done ? done_edges + 1 : 0;
        if (run_low_edges >= 3 && done_edges >= 2) begin
            parked_edges++;
            if (chop !== 1'b0) parked_high_edges++;
        end
    end

    // clock edges until CHOP leaves level, at most limit
    task automatic edges_while_chop(input logic level, input integer limit, output integer edges);
        integer start;
        start = clock_edges;
        while (chop === level && clock_edges - start < limit) begin
            @(posedge clk);
            #1;
        end
        edges = clock_edges - start;
    endtask

    task automatic set_chop_run(input logic value);
        @(negedge clk);
        #1;
        chop_run = value;
    endtask

    // CHOP WHEN chop_run CHANGES IN OPERATION
    // Parking takes CHOP low within the synchroniser's three edges; a restart begins with a
    // whole half-period low and goes on at CHOP_HALF.
    task automatic chop_run_test();
        integer edges, limit, half_min, half_max;
        limit = 4 * calibration.CHOP_HALF;
        chop_test = 1'b1;
        if (chop_run) begin
            if (chop !== 1'b1) @(posedge chop);
            repeat (10) @(posedge clk);
            set_chop_run(1'b0);
            edges_while_chop(1'b1, limit, edges);
            $display("chop_stop_cycles = %0d", edges);
            repeat (limit) @(posedge clk);
        end
        set_chop_run(1'b1);
        edges_while_chop(1'b0, limit, edges);
        $display("chop_resume_cycles = %0d", edges);
        half_min = 1 << 30;
        half_max = 0;
        repeat (4) begin
            edges_while_chop(chop, limit, edges);
            if (edges < half_min) half_min = edges;
            if (edges > half_max) half_max = edges;
        end
        $display("chop_resume_half_min = %0d", half_min);
        $display("chop_resume_half_max = %0d", half_max);
        chop_test = 1'b0;
    endtask

    task automatic report_chopper();
        $display("chop_half_parameter = %0d", calibration.CHOP_HALF);
        $display("chop_cal_toggles = %0d", cal_toggles);
        $display("chop_cal_half_min = %0d", cal_toggles ? cal_half_min : -1);
        $display("chop_cal_half_max = %0d", cal_toggles ? cal_half_max : -1);
        $display("chop_run_toggles = %0d", run_toggles);
        $display("chop_run_half_min = %0d", run_toggles ? run_half_min : -1);
        $display("chop_run_half_max = %0d", run_toggles ? run_half_max : -1);
        $display("parked_edges = %0d", parked_edges);
        $display("parked_high_edges = %0d", parked_high_edges);
    endtask

    // CALIBRATION
    // From reset release to cal_done. A case can start the converter late, take its power
    // away for a while and assert the reset again mid-search (times after the release).
    real dropout_at_us = 0.0;
    real dropout_us = 0.0;
    integer restarts = 0;

    task automatic calibrate(output integer cycles);
        real start_us, reset_us, again_at_us, again_us;
        start_us = 10.0;
        reset_us = 1.0;
        again_us = 0.0;
        void'($value$plusargs("analog_start_us=%f", start_us));
        void'($value$plusargs("reset_us=%f", reset_us));
        void'($value$plusargs("dropout_at_us=%f", dropout_at_us));
        void'($value$plusargs("dropout_us=%f", dropout_us));
        void'($value$plusargs("rerst_at_us=%f", again_at_us));
        void'($value$plusargs("rerst_us=%f", again_us));
        if (!source_on)
            fork
                begin
                    #(start_us * 1.0e3);
                    powered = 1'b1;
                end
            join_none
        #(reset_us * 1.0e3);
        @(negedge clk);
        rst_n = 1'b1;
        if (dropout_us > 0.0)
            fork
                begin
                    #(dropout_at_us * 1.0e3);
                    powered = 1'b0;
                    #(dropout_us * 1.0e3);
                    powered = 1'b1;
                end
            join_none

        // the outputs while the second reset holds, then a release between clock edges
        if (again_us > 0.0) begin
            #(again_at_us * 1.0e3);
            rst_n = 1'b0;
            #(again_us * 1.0e3);
            $display("rerst_trim = %0d", trim);
            $display("rerst_sel_cal = %0d", sel_cal);
            $display("rerst_chop = %0d", chop);
            $display("rerst_cal_done = %0d", cal_done);
            $display("rerst_cal_err = %0d", cal_err);
            @(negedge clk);
            rst_n = 1'b1;
            restarts++;
        end

        cycles = 0;
        while (!cal_done && cycles < DONE_CYCLES_MAX) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    task automatic report_calibration(input integer cycles);
        $display("cal_done = %0d", cal_done);
        $display("cal_err = %0d", cal_err);
        $display("cycles = %0d", cycles);
        $display("restarts = %0d", restarts);
        $display("windows = %0d", windows);
        $display("code = %0d", calibration.code);
        $display("trim_after = %0d", trim);
        $display("code_truncated = %0d", truncated_code());
        $display("final_count = %0d", final_count);
        $display("sel_cal_after = %0d", sel_cal);
        if (source_on) $display("source_misses = %0d", source_misses);
    endtask

    // GATES IN OPERATION
    // Each input of the case is read through gates that start a chosen fraction of a chop
    // period after a toggle. A gate's mean frequency is referred to the input through the
    // model's own chop-mean frequency and slope at that input and code.
    function automatic real chop_mean(input real v, input logic [7:0] code);
        chop_mean = 0.5 * (converter.frequency(v, 0.0, 1'b0, 1'b0, code)
                           + converter.frequency(v, 0.0, 1'b0, 1'b1, code));
    endfunction

    task automatic chopped_gates();
        integer inputs, gates, periods;
        real percent, phase, gate_ms, v, f_ref, slope, f_hz;
        inputs = 0;
        gates = 0;
        void'($value$plusargs("inputs=%d", inputs));
        void'($value$plusargs("gates=%d", gates));
        if (inputs < 1 || gates < 1) begin
            $display("bench: the chopped mode needs +inputs and +gates");
            $fatal(1);
        end
        $display("mean_offset_mv = %.6f", 0.5e3 * (converter.vos_ch0_v + converter.vos_ch1_v));
        for (int i = 0; i < inputs; i++) begin
            if (!$value$plusargs($sformatf("input_pct_%0d=%%f", i), percent)) begin
                $display("bench: no +input_pct_%0d", i);
                $fatal(1);
            end
            v = 0.01 * percent * FULL_SCALE_V;
            // with tracking on, the mean over the logic's dither around its quarter-code
            if (calibration.tracking) begin
                f_ref = dithered_frequency(v, calibration.fine);
                slope = (dithered_frequency(v + 1.0e-3, calibration.fine)
                         - dithered_frequency(v - 1.0e-3, calibration.fine)) / 2.0e-3;
            end else begin
                // the code that the logic holds, which trim takes a clock edge after cal_done
                f_ref = chop_mean(v, calibration.code_nearest);
                slope = (chop_mean(v + 1.0e-3, calibration.code_nearest)
                         - chop_mean(v - 1.0e-3, calibration.code_nearest)) / 2.0e-3;
            end
            $display("input_%0d_v = %.6f", i, v);
            $display("input_%0d_ref_hz = %.9e", i, f_ref);
            $display("input_%0d_slope_hz_per_v = %.9e", i, slope);
            vin = v;
            #(2.0 * chop_period_ns());
            for (int g = 0; g < gates; g++) begin
                if (!$value$plusargs($sformatf("gate_phase_%0d=%%f", g), phase)
                    || !$value$plusargs($sformatf("gate_ms_%0d=%%f", g), gate_ms)) begin
                    $display("bench: no +gate_phase_%0d or +gate_ms_%0d", g, g);
                    $fatal(1);
                end
                if (chop_toggling()) wait_toggle();
                #(phase * chop_period_ns());
                gate_frequency(gate_ms * 1.0e6, f_hz, periods);
                $display("gate_%0d_%0d_hz = %.9e", i, g, f_hz);
                $display("gate_%0d_%0d_periods = %0d", i, g, periods);
                $display("gate_%0d_%0d_mv = %.6f", i, g, 1.0e3 * (f_hz - f_ref) / slope);
            end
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

    // TRACKING IN OPERATION
    // The mean frequency that a receiver reads at input v while the logic dithers around its
    // quarter-code: over its 32 draws, periods add, so the mean is harmonic.
    function automatic real dithered_frequency(input real v, input logic [9:0] fine_code);
        real period_sum;
        integer code;
        period_sum = 0.0;
        for (int r = 0; r < 32; r++) begin
            code = (fine_code + r - 14) >> 2;
            period_sum += 1.0 / chop_mean(v, code[7:0]);
        end
        dithered_frequency = 32.0 / period_sum;
    endfunction

    // the endpoint scale, 10 to 100% FS, that a receiver reads at a quarter-code, in Hz/V
    function automatic real dithered_scale(input logic [9:0] fine_code);
        dithered_scale = (dithered_frequency(FULL_SCALE_V, fine_code)
                          - dithered_frequency(0.1 * FULL_SCALE_V, fine_code)) / (0.9 * FULL_SCALE_V);
    endfunction

    // FOUT's true high time, summed pulse by pulse from the model's own edges, beside the
    // logic's window: cum_high_ns holds the high time of every pulse before the latest rise.
    real    cum_high_ns = 0.0;
    real    rise_ns = -1.0;
    real    window_start_cum = -1.0;
    integer track_windows = 0;
    integer track_accepted = 0;
    integer track_discarded = 0;
    integer track_restarts = 0;
    integer track_steps = 0;
    integer track_phase_windows = 0;   // windows of the present phase of a case
    real    window_err_worst = 0.0;    // % of the true sum
    real    temperature_c = 27.0;
    real    track_vin = 0.0;
    real    scale_reference = 0.0;     // the calibrated endpoint scale, 27 C, Hz/V
    real    scale_err_pct = 0.0;       // the receiver's endpoint scale against it
    real    scale_err_worst = 0.0;
    bit     scale_watch = 1'b0;
    logic [9:0] fine_before;

    always @(posedge fout) rise_ns = $realtime;
    always @(negedge fout) if (rise_ns >= 0.0) cum_high_ns += $realtime - rise_ns;

    // the sum in half-cycles that a window should have found; the latest rise is the pulse that the
    // synchronised edge now reports, so it belongs to the next window
    function automatic real true_sum_cycles();
        true_sum_cycles = 2.0 * (cum_high_ns - window_start_cum) / CLOCK_NS;
    endfunction

    always @(posedge clk) begin
        if (calibration.window_timeout === 1'b1) begin
            window_start_cum = -1.0;
            if (calibration.phase == calibration.DONE) track_restarts++;
        end else if (calibration.fout_edge === 1'b1
                     && (calibration.window_end_track === 1'b1
                         || (calibration.win_started === 1'b0
                             && (calibration.ref_window || calibration.tracking)))) begin
            if (calibration.window_end_track === 1'b1 && window_start_cum >= 0.0)
                record_window();
            window_start_cum = cum_high_ns;
        end
    end

    task automatic record_window();
        real truth, err;
        integer sum;
        bit bad, based, accepted;
        truth = true_sum_cycles();
        sum = calibration.win_sum;
        bad = calibration.win_bad;
        based = calibration.have_last;
        accepted = calibration.accept;
        fine_before = calibration.fine;
        // with the bench's exact-count source in place of the model there is no true high time
        if (source_on || truth <= 0.0) return;
        err = 100.0 * (sum / truth - 1.0);
        if (!bad && (err < 0 ? -err : err) > window_err_worst) window_err_worst = err < 0 ? -err : err;
        if (calibration.phase == calibration.REF) begin
            $display("ref_sum = %0d", sum);
            $display("ref_sum_err_pct = %.5f", err);
            return;
        end
        track_windows++;
        track_phase_windows++;
        if (accepted) track_accepted++;
        else if (based || bad) track_discarded++;
        #1;
        if (calibration.fine != fine_before) track_steps++;
        if (scale_watch) begin
            scale_err_pct = 100.0 * (dithered_scale(calibration.fine) / scale_reference - 1.0);
            if ((scale_err_pct < 0 ? -scale_err_pct : scale_err_pct) > scale_err_worst)
                scale_err_worst = scale_err_pct < 0 ? -scale_err_pct : scale_err_pct;
        end
        $display("point %0d %.3f %.5f", track_windows, temperature_c, scale_err_pct);
        $display("window_note %0d: %0.1f C, sum %0d against %.2f (%+.4f%%), quarter code %0d to %0d, %s",
                 track_windows, temperature_c, sum, truth, err, fine_before, calibration.fine,
                 bad ? "merged pulse" : !based ? "baseline" : accepted ? "accepted" : "discarded");
    endtask

    // wait for n windows in operation, or a time-out of twice their expected length; with
    // tracking off, n windows' time
    task automatic track_wait(input integer n, input real f_hz);
        real limit_ns;
        limit_ns = 2.0 * n * (1 << TRACK_LOG2) * 1.0e9 / (f_hz > 1.0e3 ? f_hz : 1.0e3) + 1.0e6;
        track_phase_windows = 0;
        if (!track_run) begin
            #(0.5 * limit_ns);
            return;
        end
        fork
            wait (track_phase_windows >= n);
            #(limit_ns);
        join_any
        disable fork;
    endtask

    // temperature from t0 to t1 in steps of 0.25 C over ramp_ns, the model's parameters
    // interpolated between its block-bench sets
    task automatic ramp_temperature(input real t0, input real t1, input real ramp_ns);
        integer steps;
        steps = $rtoi((t1 > t0 ? t1 - t0 : t0 - t1) / 0.25) + 1;
        for (int k = 1; k <= steps; k++) begin
            #(ramp_ns / steps);
            temperature_c = t0 + (t1 - t0) * k / steps;
            converter.set_temperature(temperature_c);
            converter.cv_c = converter.cv_c * cv_scale;
        end
    endtask

    // one tracking case after the calibration at 27 C: the input, windows to settle, then a
    // temperature ramp over a number of windows' time and windows held at its end; or an
    // input event in a window; or track_run low through the ramp
    task automatic track_case();
        real percent, ramp_to, f_expected, window_ns, step_at, step_to, zero_us;
        integer settle, ramp_windows, hold, code_kept;
        percent = 100.0;
        ramp_to = 27.0;
        settle = 3;
        ramp_windows = 0;
        hold = 0;
        step_to = -1.0;
        zero_us = 0.0;
        void'($value$plusargs("track_pct=%f", percent));
        void'($value$plusargs("ramp_to_c=%f", ramp_to));
        void'($value$plusargs("settle_windows=%d", settle));
        void'($value$plusargs("ramp_windows=%d", ramp_windows));
        void'($value$plusargs("hold_windows=%d", hold));
        void'($value$plusargs("step_to_pct=%f", step_to));
        void'($value$plusargs("zero_us=%f", zero_us));
        track_vin = 0.01 * percent * FULL_SCALE_V;
        // an input given as a frequency: the input whose dithered mean gives it at the
        // calibrated code, found by the model's own equation
        if ($value$plusargs("track_hz=%f", f_expected)) begin
            real low, high, middle;
            low = 0.0;
            high = 1.5 * FULL_SCALE_V;
            repeat (60) begin
                middle = 0.5 * (low + high);
                if (dithered_frequency(middle, calibration.fine) < f_expected) low = middle;
                else high = middle;
            end
            track_vin = 0.5 * (low + high);
        end
        scale_reference = dithered_scale(calibration.fine);
        f_expected = dithered_frequency(track_vin, calibration.fine);
        window_ns = (1 << TRACK_LOG2) * 1.0e9 / f_expected;
        $display("track_vin = %.6f", track_vin);
        $display("track_f_hz = %.6e", f_expected);
        $display("track_window_ms = %.4f", window_ns * 1.0e-6);
        $display("track_fine_start = %0d", calibration.fine);
        vin = track_vin;
        scale_watch = 1'b1;
        track_wait(settle, f_expected);
        $display("track_fine_settled = %0d", calibration.fine);
        $display("track_err_settled_pct = %.5f", scale_err_pct);
        // From here the scale is judged against the settled one at 27 C, so that a case's
        // figures show how the loop holds it; the reference window's own error is judged
        // apart (ref_sum_err_pct).
        scale_reference = dithered_scale(calibration.fine);
        scale_err_pct = 0.0;
        scale_err_worst = 0.0;
        code_kept = calibration.fine;
        if (step_to >= 0.0) begin
            // an input step in the middle of a window
            #(0.5 * window_ns);
            vin = 0.01 * step_to * FULL_SCALE_V;
            track_vin = vin;
            f_expected = dithered_frequency(track_vin, calibration.fine);
            track_wait(hold, f_expected);
        end else if (zero_us > 0.0) begin
            // the input near zero for a while in the middle of a window, then back
            #(0.5 * window_ns);
            vin = 0.0002;
            #(zero_us * 1.0e3);
            vin = track_vin;
            track_wait(hold, f_expected);
        end else if (ramp_windows > 0 && ramp_to != 27.0) begin
            fork
                ramp_temperature(27.0, ramp_to, ramp_windows * window_ns);
                track_wait(ramp_windows + hold, f_expected);
            join
        end else begin
            track_wait(hold, f_expected);
        end
        $display("track_fine_end = %0d", calibration.fine);
        $display("track_code_moved = %0d", calibration.fine != code_kept);
        $display("track_err_end_pct = %.5f", scale_err_pct);
        $display("track_err_worst_pct = %.5f", scale_err_worst);
        $display("track_err_held_pct = %.5f",
                 100.0 * (dithered_scale(code_kept) / scale_reference - 1.0));
        $display("track_windows = %0d", track_windows);
        $display("track_accepted = %0d", track_accepted);
        $display("track_discarded = %0d", track_discarded);
        $display("track_restarts = %0d", track_restarts);
        $display("track_steps = %0d", track_steps);
        $display("window_err_worst_pct = %.5f", window_err_worst);
        $display("quarter_code_pct = %.5f",
                 100.0 * (dithered_frequency(track_vin, calibration.fine + 10'd1)
                          / dithered_frequency(track_vin, calibration.fine) - 1.0));
        $display("cal_err_end = %0d", cal_err);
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
        if ($value$plusargs("chop_run=%d", code)) chop_run = code[0];
        if ($value$plusargs("track_run=%d", code)) track_run = code[0];
        if (same(mode, "exact")) begin
            void'($value$plusargs("count_base=%d", count_base));
            void'($value$plusargs("count_slope=%d", count_slope));
            void'($value$plusargs("count_code=%d", count_code));
            source_on = 1'b1;
        end
        if (same(mode, "cal") || same(mode, "drift") || same(mode, "chopped"))
            $display("nearest_code = %0d", nearest_code());

        // whole calibration, then the input path's endpoint scale at the final code and,
        // for the sweep, at the search's own result; the exact-count source alone; or the
        // chopped gates in operation
        if (same(mode, "cal") || same(mode, "drift") || same(mode, "exact")
            || same(mode, "chopped") || same(mode, "track")) begin
            calibrate(cycles);
            report_calibration(cycles);
            if (same(mode, "exact")) repeat (16 * calibration.CHOP_HALF) @(posedge clk);
            else if (same(mode, "chopped")) begin
                chopped_gates();
                chop_run_test();
            end else if (same(mode, "track")) begin
                // the block-bench sets that a temperature ramp interpolates between
                if ($value$plusargs("cold_params=%s", file_name)) begin
                    void'($value$plusargs("model_params=%s", file_name));
                    converter.load_params_at(file_name, 27.0);
                    void'($value$plusargs("cold_params=%s", file_name));
                    converter.load_params_at(file_name, -40.0);
                end
                if ($value$plusargs("hot_params=%s", file_name)) begin
                    void'($value$plusargs("model_params=%s", file_name));
                    converter.load_params_at(file_name, 27.0);
                    void'($value$plusargs("hot_params=%s", file_name));
                    converter.load_params_at(file_name, 125.0);
                end
                track_case();
            end else begin
                report_scale("", calibration.code);
                if ($test$plusargs("truncated") && truncated_code() >= 0)
                    report_scale("_truncated", truncated_code());
            end
            if (same(mode, "drift")) begin
                if ($value$plusargs("cold_params=%s", file_name)) begin
                    converter.load_params(file_name);
                    report_scale("_cold", calibration.code);
                end
                if ($value$plusargs("hot_params=%s", file_name)) begin
                    converter.load_params(file_name);
                    report_scale("_hot", calibration.code);
                end
            end
            report_chopper();
        end

        // the converter alone, CHOP low: half scale at mid code, then the agreement bench's
        // points, codes 128, 0 and 255 at 75% FS and the transfer's inputs at mid code
        else if (same(mode, "agree")) begin
            logic_drives = 1'b0;
            hold_code = 1'b1;
            held_code = 8'd128;
            powered = 1'b1;
            frequency_at(0.5 * FULL_SCALE_V, f_hz);
            $display("f_half_hz = %.9e", f_hz);
            $display("f_half_equation_hz = %.9e",
                     converter.frequency(0.5 * FULL_SCALE_V, 0.0, 1'b0, 1'b0, 8'd128));
            begin : agree_points
                integer point_code, point_mv;
                real point_hz;
                for (int k = 0; k < 7; k++) begin
                    case (k)
                        0: begin point_code = 128; point_mv = 1500; end
                        1: begin point_code = 0; point_mv = 1500; end
                        2: begin point_code = 255; point_mv = 1500; end
                        3: begin point_code = 128; point_mv = 2000; end
                        4: begin point_code = 128; point_mv = 1000; end
                        5: begin point_code = 128; point_mv = 500; end
                        default: begin point_code = 128; point_mv = 200; end
                    endcase
                    held_code = point_code[7:0];
                    frequency_at(point_mv * 1.0e-3, point_hz);
                    $display("f_code%0d_mv%0d_hz = %.9e", point_code, point_mv, point_hz);
                end
            end
        end

        // an unknown control line: allowed before power-up, then +unknown=trim or powered
        // after it, which the model must stop on
        else if (same(mode, "unknown_control")) begin
            logic_drives = 1'b0;
            hold_code = 1'b1;
            held_code = 8'bx;
            #1000.0;
            held_code = 8'd128;
            powered = 1'b1;
            frequency_at(0.5 * FULL_SCALE_V, f_hz);
            $display("f_half_hz = %.9e", f_hz);
            if ($value$plusargs("unknown=%s", file_name)) begin
                if (same(file_name, "trim")) held_code[3] = 1'bz;
                else if (same(file_name, "powered")) powered = 1'bx;
                frequency_at(0.5 * FULL_SCALE_V, f_hz);
                $display("f_after_hz = %.9e", f_hz);
            end
        end

        // over range at mid code: the input current exceeds i0, TRIG stays high and the
        // one-shot restarts by itself after each packet
        else if (same(mode, "overrange")) begin
            logic_drives = 1'b0;
            hold_code = 1'b1;
            held_code = 8'd128;
            powered = 1'b1;
            frequency_at(2.5 * FULL_SCALE_V, f_hz);
            $display("f_over_hz = %.9e", f_hz);
            $display("width_s = %.9e", converter.packet_width(8'd128));
            $display("restart_s = %.9e", converter.t_restart_s);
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
