// Start-up trim search of the converter's scale factor against the chip clock, and its chopper.
module mocvf_cal #(
    parameter int WAIT_START  = 512,   // bias and integrator settling after reset
    parameter int WAIT_BIT    = 64,    // settling after each trim change
    parameter int WINDOW      = 8192,  // counted cycles, a whole number of chop periods
    parameter int TARGET      = 1536,  // 750 kHz at VCAL over 8192 cycles of 4 MHz
    parameter int COUNT_MIN   = 768,   // fewer means the converter is not running
    parameter int FINAL_LIMIT = 8,     // 0.5% of TARGET, for the final code's own window
    // 32 us: a 1 ms receiver gate holds at most 3.2% of unbalanced offset, while toggles that
    // land inside a packet, each slipping a little charge, stay few enough
    parameter int CHOP_HALF   = 128    // chopper half-period in cycles
) (
    input  logic       clk,      // 4 MHz chip clock
    input  logic       rst_n,    // asynchronous active-low reset
    input  logic       fout,     // converter output, asynchronous to clk
    input  logic       chop_run, // 0 parks CHOP low after cal_done; the macro ties it to 1
    output logic       sel_cal,  // 1 selects the calibration resistor (VCAL)
    output logic       chop,     // integrator chopper state
    output logic [7:0] trim,
    output logic       cal_done,
    output logic       cal_err
);

    localparam int TIMER_WIDTH = $clog2(WINDOW > WAIT_START ? WINDOW : WAIT_START);

    // The synchronised fout needs a low cycle between two rising edges, so a window
    // holds at most WINDOW/2 edges and the count cannot wrap.
    localparam int COUNT_WIDTH = $clog2(WINDOW / 2 + 1);
    localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT  = COUNT_WIDTH'(TARGET);
    localparam logic [COUNT_WIDTH-1:0] MINIMUM_COUNT = COUNT_WIDTH'(COUNT_MIN);
    localparam logic [COUNT_WIDTH-1:0] FINAL_DISTANCE = COUNT_WIDTH'(FINAL_LIMIT);
    localparam int CHOP_WIDTH = CHOP_HALF > 1 ? $clog2(CHOP_HALF) : 1;

    typedef enum logic [1:0] {START, SETTLE, COUNT, DONE} phase_t;

    // PARAMETER CHECK
    // Each counted window must hold as many cycles in each chopper state whatever its phase.
    if (CHOP_HALF < 1 || WINDOW % (2 * CHOP_HALF) != 0) begin : window_not_whole_chop_periods
        $error("mocvf_cal: WINDOW is not a whole multiple of 2 x CHOP_HALF");
    end

    // RESET SYNCHRONISER
    // Asserted at once, released on the second clock edge, so that no register sees
    // rst_n rise close to a clock edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // FOUT SYNCHRONISER AND EDGE DETECTOR
    logic [1:0] fout_sync;
    logic       fout_last;
    logic       fout_edge;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fout_sync <= 2'b00;
            fout_last <= 1'b0;
        end else begin
            fout_sync <= {fout_sync[0], fout};
            fout_last <= fout_sync[1];
        end
    end

    assign fout_edge = fout_sync[1] & ~fout_last;

    // CHOPPER
    // CHOP inverts every CHOP_HALF cycles from reset release, in calibration and in operation,
    // so that every window and every toggle see the same chopper. Calibration always chops:
    // its counts cancel the integrator's offset only with equal time in both states, so
    // chop_run acts only after cal_done. Parking takes CHOP low at the next edge after the
    // synchroniser, and a restart begins with a whole half-period low.
    logic [1:0]            chop_run_sync;
    logic                  chop_park;
    logic [CHOP_WIDTH-1:0] chop_timer;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) chop_run_sync <= 2'b00;
        else          chop_run_sync <= {chop_run_sync[0], chop_run};
    end

    assign chop_park = cal_done & ~chop_run_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            chop_timer <= '0;
            chop       <= 1'b0;
        end else if (chop_park) begin
            chop_timer <= '0;
            chop       <= 1'b0;
        end else if (chop_timer == CHOP_WIDTH'(CHOP_HALF - 1)) begin
            chop_timer <= '0;
            chop       <= ~chop;
        end else begin
            chop_timer <= chop_timer + 1'b1;
        end
    end

    // SEARCH STATE
    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [7:0]             probe;       // one-hot: the bit under trial
    logic                   rounding;    // the window at c + 1
    logic                   recount;     // the final code's own window
    logic                   kept_any;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_kept;  // count of the last window whose bit was kept

    // WINDOW DECISION
    logic [COUNT_WIDTH-1:0] count_next;
    logic                   window_end;
    logic                   keep;
    logic                   up_nearer;
    logic                   finish;
    logic [7:0]             final_code;
    logic                   last_bit;
    logic [7:0]             code_down;

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] value);
        distance = (value > TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
    endfunction

    assign count_next = count + COUNT_WIDTH'(fout_edge);
    assign window_end = (phase == COUNT) && (timer == TIMER_WIDTH'(WINDOW - 1));
    assign keep       = (count_next <= TARGET_COUNT);

    // count_next holds the count at c + 1 in both the rounding window and bit 0's
    // cleared window; ties keep c
    assign up_nearer  = distance(count_next) < distance(count_kept);
    assign last_bit   = probe[0];
    assign code_down  = {trim[7:1], 1'b0};

    always_comb begin
        finish     = 1'b0;
        final_code = trim;
        if (rounding) begin
            finish     = 1'b1;
            final_code = up_nearer ? trim : trim - 8'd1;
        end else if (last_bit) begin
            if (keep) begin
                finish     = (trim == 8'hFF);
                final_code = trim;
            end else begin
                finish     = 1'b1;
                final_code = (kept_any && up_nearer) ? trim : code_down;
            end
        end
    end

    // SEQUENCER
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase      <= START;
            timer      <= '0;
            probe      <= 8'h80;
            rounding   <= 1'b0;
            recount    <= 1'b0;
            kept_any   <= 1'b0;
            count      <= '0;
            count_kept <= '0;
            sel_cal    <= 1'b1;
            trim       <= 8'h80;
            cal_done   <= 1'b0;
            cal_err    <= 1'b0;
        end else begin
            case (phase)
                START: begin
                    if (timer == TIMER_WIDTH'(WAIT_START - 1)) begin
                        timer <= '0;
                        phase <= SETTLE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                SETTLE: begin
                    if (timer == TIMER_WIDTH'(WAIT_BIT - 1)) begin
                        timer <= '0;
                        count <= '0;
                        phase <= COUNT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNT: begin
                    count <= count_next;
                    timer <= timer + 1'b1;

                    if (window_end) begin
                        timer <= '0;
                        if (count_next < MINIMUM_COUNT) cal_err <= 1'b1;

                        // The final code is counted once more in a fresh window: a converter
                        // that ran for only part of an earlier window leaves the search at a
                        // wrong code, and neither that window's count nor the kept one shows it.
                        if (recount) begin
                            if (distance(count_next) > FINAL_DISTANCE) cal_err <= 1'b1;
                            sel_cal  <= 1'b0;
                            cal_done <= 1'b1;
                            phase    <= DONE;
                        end else if (finish) begin
                            trim    <= final_code;
                            recount <= 1'b1;
                            phase   <= SETTLE;
                            if (final_code == 8'h00 || final_code == 8'hFF) cal_err <= 1'b1;
                        end else if (last_bit) begin
                            // bit 0 kept: one more window at c + 1
                            count_kept <= count_next;
                            kept_any   <= 1'b1;
                            trim       <= trim + 8'd1;
                            rounding   <= 1'b1;
                            phase      <= SETTLE;
                        end else begin
                            if (keep) begin
                                count_kept <= count_next;
                                kept_any   <= 1'b1;
                            end
                            trim  <= (keep ? trim : trim & ~probe) | (probe >> 1);
                            probe <= probe >> 1;
                            phase <= SETTLE;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
