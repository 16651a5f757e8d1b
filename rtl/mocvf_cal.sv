// Start-up trim search of the converter's scale factor against the chip clock, its chopper, and
// the tracking of FOUT's high time against the clock in operation.
module mocvf_cal #(
    parameter int WAIT_START  = 512,   // bias and integrator settling after reset
    parameter int WAIT_BIT    = 64,    // settling after each trim change
    parameter int WINDOW      = 8192,  // counted cycles, a whole number of chop periods
    parameter int TARGET      = 1536,  // 750 kHz at VCAL over 8192 cycles of 4 MHz
    parameter int COUNT_MIN   = 768,   // fewer means the converter is not running
    parameter int FINAL_LIMIT = 8,     // 0.5% of TARGET, for the final code's own window
    // 32 us: a 1 ms receiver gate holds at most 3.2% of unbalanced offset, while toggles that
    // land inside a packet, each slipping a little charge, stay few enough
    parameter int CHOP_HALF   = 128,   // chopper half-period in cycles
    // TRACKING
    // 2^17 edges: 0.13 s at full scale, 13 s at 1% FS; the sum, on both clock edges and with the
    // dither below, then errs by about 0.02% rms at simple fractions of the clock, against a
    // quarter-code step of 0.05 to 0.08%
    parameter int TRACK_LOG2  = 17,    // rising edges of FOUT in a tracking window
    parameter int IDLE_CYCLES = 4096,  // 1 ms without an edge restarts the window (0.1% FS)
    parameter int HIGH_MAX    = 4,     // a pulse high this long is two merged (t_high < 2.7)
    parameter int DITHER_EDGES = 4,    // a new code draw every 4 pulses
    parameter int DISCARDS_MAX = 4,    // this many discards in a row take a new baseline
    // mean code limits: the dither's +-4 codes keep the trim within 1 to 254
    parameter int TRACK_CODE_MIN = 5,
    parameter int TRACK_CODE_MAX = 250
) (
    input  logic       clk,      // 4 MHz chip clock
    input  logic       rst_n,    // asynchronous active-low reset
    input  logic       fout,     // converter output, asynchronous to clk
    input  logic       chop_run, // 0 parks CHOP low after cal_done; the macro ties it to 1
    input  logic       track_run, // 0 holds the nearest whole code; the macro ties it to 1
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

    typedef enum logic [2:0] {START, SETTLE, COUNT, REF_SETTLE, REF, DONE} phase_t;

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

    // FOUT sampled on the falling edge too, for the tracking sum alone: two flops on the
    // falling edge, then one on the rising edge, so that a window counts half-cycles
    logic [1:0] fout_nsync;
    logic       fout_half;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) fout_nsync <= 2'b00;
        else          fout_nsync <= {fout_nsync[0], fout};
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) fout_half <= 1'b0;
        else          fout_half <= fout_nsync[1];
    end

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
    logic [7:0]             code;        // the search's code; trim follows it until tracking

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
    assign code_down  = {code[7:1], 1'b0};

    always_comb begin
        finish     = 1'b0;
        final_code = code;
        if (rounding) begin
            finish     = 1'b1;
            final_code = up_nearer ? code : code - 8'd1;
        end else if (last_bit) begin
            if (keep) begin
                finish     = (code == 8'hFF);
                final_code = code;
            end else begin
                finish     = 1'b1;
                final_code = (kept_any && up_nearer) ? code : code_down;
            end
        end
    end

    // TRACKING STATE (described under TRACKING OF FOUT'S HIGH TIME below)
    localparam int SUM_WIDTH   = TRACK_LOG2 + 4;   // at most 2 HIGH_MAX half-cycles a pulse
    localparam int ERROR_WIDTH = SUM_WIDTH + 1;
    localparam int STEP_WIDTH  = SUM_WIDTH - 8;
    localparam int IDLE_WIDTH  = $clog2(IDLE_CYCLES);
    localparam int RUN_WIDTH   = $clog2(HIGH_MAX + 1);
    localparam int DRAW_WIDTH  = DITHER_EDGES > 1 ? $clog2(DITHER_EDGES) : 1;
    localparam logic [9:0] FINE_MIN = 10'(4 * TRACK_CODE_MIN);
    localparam logic [9:0] FINE_MAX = 10'(4 * TRACK_CODE_MAX);
    localparam logic [TRACK_LOG2-1:0] LAST_EDGE = {TRACK_LOG2{1'b1}};

    logic [1:0]            track_run_sync;
    logic                  track_range;     // the search's code lies within the tracking range
    logic                  ref_window;
    logic                  tracking;
    logic                  dither_on;

    // window
    logic                  win_started;
    logic [TRACK_LOG2-1:0] win_edges;       // pulses of the window after its first
    logic [SUM_WIDTH-1:0]  win_sum;
    logic                  win_bad;         // a merged pulse: over range, or a glitch
    logic [RUN_WIDTH-1:0]  run_length;      // cycles high of the pulse in progress
    logic [IDLE_WIDTH-1:0] idle;            // cycles since the last edge
    logic                  fout_fall;
    logic                  window_end_track;
    logic                  window_timeout;
    logic                  window_bad;
    logic                  run_too_long;

    // loop
    logic [9:0]            fine;            // the mean code in quarter codes
    logic [SUM_WIDTH-1:0]  h_ref;
    logic [SUM_WIDTH-1:0]  h_last;          // the last accepted window
    // change of H per quarter code, as last measured; at most h_ref >> 9
    logic [STEP_WIDTH-1:0] step_h;
    logic                  have_last;
    logic                  step_pending;
    logic [2:0]            discards;        // in a row
    logic                  track_limit;

    // dither
    logic [14:0]           lfsr;            // x^15 + x^14 + 1, stepped every cycle
    logic [DRAW_WIDTH-1:0] draw_count;      // falling edges since the last draw
    logic [10:0]           dither_sum;
    logic [7:0]            code_dithered;
    logic [7:0]            code_nearest;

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
            code       <= 8'h80;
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
                        // Then FOUT's high time is summed on VCAL at the calibrated code, in a
                        // window of its own, as the reference that tracking holds. A code
                        // outside the tracking range is at a limit: flagged, and not tracked.
                        if (recount) begin
                            if (distance(count_next) > FINAL_DISTANCE) cal_err <= 1'b1;
                            if (track_range) begin
                                phase <= REF_SETTLE;
                            end else begin
                                cal_err  <= 1'b1;
                                sel_cal  <= 1'b0;
                                cal_done <= 1'b1;
                                phase    <= DONE;
                            end
                        end else if (finish) begin
                            code    <= final_code;
                            recount <= 1'b1;
                            phase   <= SETTLE;
                            if (final_code == 8'h00 || final_code == 8'hFF) cal_err <= 1'b1;
                        end else if (last_bit) begin
                            // bit 0 kept: one more window at c + 1
                            count_kept <= count_next;
                            kept_any   <= 1'b1;
                            code       <= code + 8'd1;
                            rounding   <= 1'b1;
                            phase      <= SETTLE;
                        end else begin
                            if (keep) begin
                                count_kept <= count_next;
                                kept_any   <= 1'b1;
                            end
                            code  <= (keep ? code : code & ~probe) | (probe >> 1);
                            probe <= probe >> 1;
                            phase <= SETTLE;
                        end
                    end
                end

                // the dither settles the converter at its new mean code first
                REF_SETTLE: begin
                    if (timer == TIMER_WIDTH'(WAIT_BIT - 1)) begin
                        timer <= '0;
                        phase <= REF;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // a merged pulse or a converter that stops leaves no reference: flagged
                REF: begin
                    if (window_end_track || window_timeout) begin
                        if (window_timeout || window_bad) cal_err <= 1'b1;
                        sel_cal  <= 1'b0;
                        cal_done <= 1'b1;
                        phase    <= DONE;
                    end
                end

                DONE: begin
                    if (track_limit) cal_err <= 1'b1;
                end

                default: ;
            endcase
        end
    end

    // TRACKING OF FOUT'S HIGH TIME
    // Charge balance gives f t_os = vin R_B / (k0 VREF R_in): the scale's drift sits in the
    // one-shot's width, which is FOUT's high time. A window sums, over 2^TRACK_LOG2 rising edges
    // of the synchronised FOUT, the half-cycles of the clock in which it is high (FOUT sampled on
    // both clock edges), H = 2 N t_high / T_clk. The
    // reference H_ref is taken on VCAL at the calibrated code; in operation each window is
    // judged against the last accepted one (about 1%), and an accepted window steps the code
    // toward H_ref: a whole code beyond five fine steps of error, a quarter code beyond one.
    // A fine step's change of H is measured at each whole-code step, so the dead band follows
    // the code step where the loop sits (0.21% a code at 208, up to 0.42% with a DAC step
    // error).
    assign track_range = (code >= 8'(TRACK_CODE_MIN)) && (code <= 8'(TRACK_CODE_MAX));
    assign ref_window  = (phase == REF);
    assign tracking    = (phase == DONE) && track_range && track_run_sync[1];
    assign dither_on   = (phase == REF_SETTLE) || ref_window || tracking;
    assign fout_fall   = ~fout_sync[1] & fout_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) track_run_sync <= 2'b00;
        else          track_run_sync <= {track_run_sync[0], track_run};
    end

    // WINDOW OF 2^TRACK_LOG2 PULSES
    // It opens at a rising edge and closes at the edge that follows its last pulse, which opens
    // the next; no edge for IDLE_CYCLES restarts it.
    assign window_timeout   = (ref_window || tracking) && (idle == IDLE_WIDTH'(IDLE_CYCLES - 1))
                              && !fout_edge;
    assign window_end_track = (ref_window || tracking) && win_started && fout_edge
                              && (win_edges == LAST_EDGE);
    assign run_too_long     = fout_sync[1] && !fout_edge
                              && (run_length >= RUN_WIDTH'(HIGH_MAX - 1));
    assign window_bad       = win_bad;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            win_started <= 1'b0;
            win_edges   <= '0;
            win_sum     <= '0;
            win_bad     <= 1'b0;
            run_length  <= '0;
            idle        <= '0;
        end else begin
            if (fout_edge) run_length <= RUN_WIDTH'(1);
            else if (fout_sync[1] && run_length != {RUN_WIDTH{1'b1}}) run_length <= run_length + 1'b1;

            if (!(ref_window || tracking) || window_timeout) begin
                win_started <= 1'b0;
                win_edges   <= '0;
                win_sum     <= '0;
                win_bad     <= 1'b0;
                idle        <= '0;
            end else begin
                idle <= fout_edge ? '0 : idle + 1'b1;
                if (fout_edge) begin
                    win_started <= 1'b1;
                    win_edges   <= win_started ? win_edges + 1'b1 : '0;
                    win_sum     <= ((win_started && !window_end_track) ? win_sum : '0)
                                   + SUM_WIDTH'(1) + SUM_WIDTH'(fout_half);
                    if (!win_started || window_end_track) win_bad <= 1'b0;
                end else if (win_started) begin
                    win_sum <= win_sum + SUM_WIDTH'(fout_sync[1]) + SUM_WIDTH'(fout_half);
                    if (run_too_long) win_bad <= 1'b1;
                end
            end
        end
    end

    // THE LOOP'S DECISION at the end of an operating window
    // Each magnitude is one subtraction and a conditional negation. A whole-code step is
    // measured against h_last, which holds the window that made it until the next one is
    // accepted.
    logic [ERROR_WIDTH-1:0] last_change;    // H - H_last
    logic [SUM_WIDTH-1:0]   last_distance;
    logic [SUM_WIDTH-1:0]   guard;
    logic [ERROR_WIDTH-1:0] error;          // H - H_ref, two's complement
    logic [SUM_WIDTH-1:0]   error_size;
    logic [SUM_WIDTH-1:0]   step_measured;  // |H - H_last| / 4
    logic [SUM_WIDTH-1:0]   step_mean;
    logic [SUM_WIDTH-1:0]   step_low, step_high, step_next;
    logic [SUM_WIDTH-1:0]   band_fine, band_code;
    logic                   accept;

    function automatic logic [SUM_WIDTH-1:0] magnitude(input logic [ERROR_WIDTH-1:0] value);
        magnitude = value[ERROR_WIDTH-1] ? SUM_WIDTH'(~value + 1'b1) : value[SUM_WIDTH-1:0];
    endfunction

    assign last_change   = {1'b0, win_sum} - {1'b0, h_last};
    assign last_distance = magnitude(last_change);
    assign guard         = (h_last >> 7) + (h_last >> 9);     // 0.98%
    assign accept        = !win_bad && have_last && (last_distance <= guard);
    assign error         = {1'b0, win_sum} - {1'b0, h_ref};
    assign error_size    = magnitude(error);
    assign step_measured = last_distance >> 2;
    assign step_mean     = ({1'b0, step_h} + step_measured) >> 1;
    assign step_low      = h_ref >> 12;                        // 0.024% a quarter code
    assign step_high     = h_ref >> 9;                         // 0.195%
    assign step_next     = (step_mean < step_low) ? step_low
                           : (step_mean > step_high) ? step_high : step_mean;
    assign band_fine     = {8'b0, step_h};
    assign band_code     = ({8'b0, step_h} << 2) + {8'b0, step_h};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fine         <= 10'h200;
            h_ref        <= '0;
            h_last       <= '0;
            step_h       <= '0;
            have_last    <= 1'b0;
            step_pending <= 1'b0;
            discards     <= '0;
            track_limit  <= 1'b0;
        end else begin
            track_limit <= 1'b0;
            // the search's code, in quarter codes, until the reference window
            if (!dither_on && phase != DONE) fine <= {code, 2'b00};

            if (ref_window && window_end_track) begin
                h_ref  <= win_sum;
                step_h <= STEP_WIDTH'(win_sum >> 11);            // 0.049%, a quarter of 0.2%
            end

            // a restart, or tracking off, takes a new baseline
            if (!tracking || window_timeout) begin
                have_last    <= 1'b0;
                step_pending <= 1'b0;
                discards     <= '0;
            end else if (window_end_track) begin
                if (win_bad) begin
                    discards <= discards + 1'b1;
                end else if (!have_last) begin
                    h_last    <= win_sum;
                    have_last <= 1'b1;
                    discards  <= '0;
                end else if (!accept) begin
                    if (discards == 3'(DISCARDS_MAX - 1)) begin
                        have_last <= 1'b0;
                        discards  <= '0;
                    end else begin
                        discards <= discards + 1'b1;
                    end
                end else begin
                    h_last   <= win_sum;
                    discards <= '0;
                    if (step_pending) step_h <= STEP_WIDTH'(step_next);
                    step_pending <= 1'b0;
                    // a long high time is a slow one-shot: a higher code shortens it
                    if (!error[ERROR_WIDTH-1] && error_size > band_code) begin
                        step_pending <= 1'b1;
                        if (fine > FINE_MAX - 10'd4) begin
                            fine        <= FINE_MAX;
                            track_limit <= 1'b1;
                        end else fine <= fine + 10'd4;
                    end else if (error[ERROR_WIDTH-1] && error_size > band_code) begin
                        step_pending <= 1'b1;
                        if (fine < FINE_MIN + 10'd4) begin
                            fine        <= FINE_MIN;
                            track_limit <= 1'b1;
                        end else fine <= fine - 10'd4;
                    end else if (!error[ERROR_WIDTH-1] && error_size > band_fine) begin
                        if (fine >= FINE_MAX) track_limit <= 1'b1;
                        else fine <= fine + 10'd1;
                    end else if (error[ERROR_WIDTH-1] && error_size > band_fine) begin
                        if (fine <= FINE_MIN) track_limit <= 1'b1;
                        else fine <= fine - 10'd1;
                    end
                end
            end
        end
    end

    // DITHER
    // A pseudo-random code of c - 4 to c + 4 (weights 2, then 4 seven times, then 2, of 32; mean
    // fine / 4, 2.3 codes rms) is drawn
    // every DITHER_EDGES pulses while FOUT is low, so that the sampling phase spreads at inputs
    // that are simple fractions of the clock, in the reference window as in operation; its mean
    // gives the quarter-code step. Tracking off holds the nearest whole code, undithered.
    assign dither_sum    = {1'b0, fine} + {6'b0, lfsr[4:0]} - 11'd14;
    assign code_dithered = dither_sum[9:2];
    assign code_nearest  = 8'((fine + 10'd2) >> 2);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lfsr       <= 15'h1;
            draw_count <= '0;
            trim       <= 8'h80;
        end else begin
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            if (!dither_on) begin
                draw_count <= '0;
                trim       <= (phase == DONE && track_range) ? code_nearest : code;
            end else if (fout_fall) begin
                draw_count <= (draw_count == DRAW_WIDTH'(DITHER_EDGES - 1)) ? '0
                              : draw_count + 1'b1;
                if (draw_count == '0) trim <= code_dithered;
            end
        end
    end

endmodule
