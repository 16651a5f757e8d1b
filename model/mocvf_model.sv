// Real-number, event-driven model of the mocvf converter: f = I_in / Q, packet by packet.
`timescale 1ns / 1fs

module mocvf_model (
    input  real        vin,        // source voltage of the VIN pin above VREF
    input  real        vcal,       // source voltage of the VCAL pin above VREF
    input  logic       powered,    // the analog supplies and bias have settled
    input  logic       sel_cal,
    input  logic       chop,
    input  logic [7:0] trim,
    output logic       fout
);

    // PARAMETERS, SI UNITS
    // Every value below is replaced by load_params from a file that the block benches wrote,
    // or by set_temperature between the files that load_params_at stored.
    real r_in_ohm = 400.0e3;       // input path, pin to summing node, switch included
    real r_cal_ohm = 400.0e3;      // calibration path, likewise
    real r_source_ohm = 1.0e3;     // driver of VIN, the rated source
    real r_source_cal_ohm = 1.0e3; // driver of VCAL; an open pin is a very large value
    real vos_ch0_v = 0.0;          // integrator input offset, V(SUM) - V(VREF), CHOP low
    real vos_ch1_v = 0.0;          // CHOP high
    // into the summing node from the macro's own devices, by path selected and chopper state
    real i_leak_in_a[0:1] = '{0.0, 0.0};
    real i_leak_cal_a[0:1] = '{0.0, 0.0};
    real i_dac_base_a = 4.26e-6;
    real i_dac_seg_a[1:7];
    real i_dac_bit_a[0:4];
    real cv_c = 3.0e-12;           // C_os V_TH
    real t_d_s = 12.0e-9;          // one-shot delay beyond the ramp
    real t_restart_s = 88.0e-9;    // end of a packet to the next while TRIG stays high
    real i0_a = 10.0e-6;           // packet sink current
    real c_int_f = 5.0e-12;
    real comp_delay_s = 20.0e-9;
    real comp_hyst_v = 10.0e-3;
    real comp_vth_v = 0.0;         // mid threshold of the input comparator above VREF
    integer rate_points = 0;       // packet charge against the time since the last packet
    real rate_dt_s[0:15];
    real rate_q_rel[0:15];
    // FOUT = lsd(Q): it rises d_r after Q rises and falls d_f after Q falls. The model puts
    // FOUT's rise at the packet's start, so FOUT is high for the packet's width plus
    // d_f - d_r, the shifter's skew.
    real fout_skew_s = 0.0;
    // relative rms error of each period, independent from period to period: a Gaussian
    // charge of period_jitter_rel times the packet's own, added to C_int at each packet and
    // kept there, so the output's phase walks at random as the converter's does. 0: no jitter.
    real period_jitter_rel = 0.0;

    // STATE
    real v_int;                    // integrator output above VREF at t_state
    real rate_now;                 // its slope since t_state, V/s
    real t_state;                  // s
    logic packet;                  // one-shot output Q
    real packet_end;
    real packet_current;           // i0 g(dt) for the packet in progress
    real last_start;
    logic trig;                    // input comparator output
    logic trig_next;
    real trig_at;                  // pending comparator transition, or a negative time
    integer packets;
    logic chop_state;              // the chopper state that v_int was last taken in
    real fout_fall_at;             // pending fall of FOUT, or a negative time
    integer jitter_seed = 1;       // plusarg jitter_seed=N; a fixed seed by default
    real temperature_c = 27.0;     // of the last set_temperature, 27 C before any

    // PARAMETER SETS BY TEMPERATURE (load_params_at, set_temperature)
    localparam integer SETS_MAX = 3;
    localparam integer SET_NAMES_MAX = 128;
    integer sets = 0;              // stored sets, in ascending temperature
    real set_temp_c[0:SETS_MAX - 1];
    integer set_size[0:SETS_MAX - 1];
    // entry k of set j at j * SET_NAMES_MAX + k
    string set_name[0:SETS_MAX * SET_NAMES_MAX - 1];
    real set_value[0:SETS_MAX * SET_NAMES_MAX - 1];

    event inputs_changed;

    initial begin
        for (int k = 1; k <= 7; k++) i_dac_seg_a[k] = 0.85e-6;
        for (int k = 0; k <= 4; k++) i_dac_bit_a[k] = 26.6e-9 * (1 << k);
        void'($value$plusargs("jitter_seed=%d", jitter_seed));
        if ($test$plusargs("model_params")) begin : from_plusarg
            string name;
            void'($value$plusargs("model_params=%s", name));
            load_params(name);
        end
    end

    // PARAMETER FILE
    // One "name value" pair a line, '#' starts a comment. An unknown name or a missing file
    // stops the simulation, so that a stale or partial set is never used quietly.
    // load_params sets the parameters that the file names, at once; the others keep their
    // values, and no interpolation follows.
    task automatic load_params(input string file_name);
        read_params(file_name, -1);
        -> inputs_changed;
    endtask

    // load_params_at stores the whole set of a file for a temperature, up to SETS_MAX
    // temperatures (a set at a temperature already stored replaces it), and leaves the
    // parameters as they are; set_temperature then sets them from the stored sets.
    task automatic load_params_at(input string file_name, input real temp_c);
        integer slot;
        slot = -1;
        for (int j = 0; j < sets; j++) if (set_temp_c[j] == temp_c) slot = j;
        if (slot < 0) begin
            if (sets == SETS_MAX) begin
                $display("model: %0d parameter sets stored already, none at %g C for %s",
                         SETS_MAX, temp_c, file_name);
                $fatal(1);
            end
            // keep the sets in ascending temperature
            slot = sets;
            while (slot > 0 && set_temp_c[slot - 1] > temp_c) begin
                copy_set(slot - 1, slot);
                slot--;
            end
            sets++;
        end
        set_temp_c[slot] = temp_c;
        set_size[slot] = 0;
        read_params(file_name, slot);
        check_sets();
    endtask

    // slot < 0: set each parameter; otherwise store the file's pairs in that slot
    task automatic read_params(input string file_name, input integer slot);
        integer fd, fields;
        string line, name;
        real value;
        fd = $fopen(file_name, "r");
        if (fd == 0) begin
            $display("model: cannot open parameter file %s", file_name);
            $fatal(1);
        end
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            name = "";
            fields = $sscanf(line, "%s %f", name, value);
            if (fields < 1 || name.len() == 0 || same(name.substr(0, 0), "#")) continue;
            if (fields != 2) begin
                $display("model: unreadable line in %s: %s", file_name, line);
                $fatal(1);
            end
            if (!known_param(name)) begin
                $display("model: unknown parameter %s in %s", name, file_name);
                $fatal(1);
            end
            if (same(name, "period_jitter_rel") && value < 0.0) begin
                $display("model: negative period_jitter_rel in %s", file_name);
                $fatal(1);
            end
            if (slot < 0) void'(set_param(name, value));
            else store_param(slot, name, value, file_name);
        end
        $fclose(fd);
    endtask

    task automatic store_param(input integer slot, input string name, input real value,
                               input string file_name);
        integer at;
        at = find_param(slot, name);
        if (at < 0) begin
            if (set_size[slot] == SET_NAMES_MAX) begin
                $display("model: more than %0d parameters in %s", SET_NAMES_MAX, file_name);
                $fatal(1);
            end
            at = slot * SET_NAMES_MAX + set_size[slot];
            set_size[slot]++;
        end
        set_name[at] = name;
        set_value[at] = value;
    endtask

    // index of a name in a stored set, or -1
    function automatic integer find_param(input integer slot, input string name);
        find_param = -1;
        for (int k = 0; k < set_size[slot]; k++)
            if (same(set_name[slot * SET_NAMES_MAX + k], name)) return slot * SET_NAMES_MAX + k;
    endfunction

    task automatic copy_set(input integer from, input integer to);
        set_temp_c[to] = set_temp_c[from];
        set_size[to] = set_size[from];
        for (int k = 0; k < set_size[from]; k++) begin
            set_name[to * SET_NAMES_MAX + k] = set_name[from * SET_NAMES_MAX + k];
            set_value[to * SET_NAMES_MAX + k] = set_value[from * SET_NAMES_MAX + k];
        end
    endtask

    // Every set names the same parameters, and an integer parameter is equal in all of them:
    // there is nothing between two rate tables of different lengths.
    task automatic check_sets();
        integer at;
        for (int j = 1; j < sets; j++) begin
            if (set_size[j] != set_size[0]) begin
                $display("model: the parameter sets at %g and %g C name %0d and %0d parameters",
                         set_temp_c[0], set_temp_c[j], set_size[0], set_size[j]);
                $fatal(1);
            end
            for (int k = 0; k < set_size[0]; k++) begin
                at = find_param(j, set_name[k]);
                if (at < 0) begin
                    $display("model: parameter %s is in the set at %g C, not in the set at %g C",
                             set_name[k], set_temp_c[0], set_temp_c[j]);
                    $fatal(1);
                end
                if (integer_param(set_name[k]) && set_value[at] != set_value[k]) begin
                    $display("model: integer parameter %s is %g at %g C and %g at %g C",
                             set_name[k], set_value[k], set_temp_c[0], set_value[at],
                             set_temp_c[j]);
                    $fatal(1);
                end
            end
        end
    endtask

    // Every parameter, linear in temperature between the stored sets, held beyond the ends
    task automatic set_temperature(input real temp_c);
        integer low, high, at;
        real share;
        if (sets == 0) begin
            $display("model: set_temperature(%g) with no parameter set stored (load_params_at)",
                     temp_c);
            $fatal(1);
        end
        low = 0;
        high = 0;
        share = 0.0;
        if (temp_c >= set_temp_c[sets - 1]) begin
            low = sets - 1;
            high = sets - 1;
        end else if (temp_c > set_temp_c[0]) begin
            while (set_temp_c[low + 1] < temp_c) low++;
            high = low + 1;
            share = (temp_c - set_temp_c[low]) / (set_temp_c[high] - set_temp_c[low]);
        end
        for (int k = 0; k < set_size[low]; k++) begin
            at = find_param(high, set_name[low * SET_NAMES_MAX + k]);
            void'(set_param(set_name[low * SET_NAMES_MAX + k],
                            interpolate(set_value[low * SET_NAMES_MAX + k], set_value[at],
                                        share)));
        end
        temperature_c = temp_c;
        -> inputs_changed;
    endtask

    function automatic real interpolate(input real low, input real high, input real share);
        interpolate = low + (high - low) * share;
    endfunction

    function automatic bit integer_param(input string name);
        integer_param = same(name, "rate_points");
    endfunction

    // Icarus compares a string with a literal only through a string argument
    function automatic bit same(input string left, input string right);
        same = (left == right);
    endfunction

    function automatic bit set_param(input string name, input real value);
        set_param = assign_param(name, value, 1'b1);
    endfunction

    function automatic bit known_param(input string name);
        known_param = assign_param(name, 0.0, 1'b0);
    endfunction

    // 1 for a name that the model reads or records; the value is set only with apply
    function automatic bit assign_param(input string name, input real value, input bit apply);
        integer index;
        string first;
        assign_param = 1;
        first = name.substr(0, 1);
        if (same(name, "r_in_ohm")) begin if (apply) r_in_ohm = value; end
        else if (same(name, "r_cal_ohm")) begin if (apply) r_cal_ohm = value; end
        else if (same(name, "r_source_ohm")) begin if (apply) r_source_ohm = value; end
        else if (same(name, "r_source_cal_ohm")) begin if (apply) r_source_cal_ohm = value; end
        else if (same(name, "vos_ch0_v")) begin if (apply) vos_ch0_v = value; end
        else if (same(name, "vos_ch1_v")) begin if (apply) vos_ch1_v = value; end
        // one leakage for every state, for a hand-written file
        else if (same(name, "i_leak_a")) begin
            if (apply) begin
                i_leak_in_a = '{value, value};
                i_leak_cal_a = '{value, value};
            end
        end
        else if (same(name, "i_leak_in_ch0_a")) begin if (apply) i_leak_in_a[0] = value; end
        else if (same(name, "i_leak_in_ch1_a")) begin if (apply) i_leak_in_a[1] = value; end
        else if (same(name, "i_leak_cal_ch0_a")) begin if (apply) i_leak_cal_a[0] = value; end
        else if (same(name, "i_leak_cal_ch1_a")) begin if (apply) i_leak_cal_a[1] = value; end
        else if (same(name, "i_dac_base_a")) begin if (apply) i_dac_base_a = value; end
        else if (same(name, "cv_c")) begin if (apply) cv_c = value; end
        else if (same(name, "t_d_s")) begin if (apply) t_d_s = value; end
        else if (same(name, "t_restart_s")) begin if (apply) t_restart_s = value; end
        else if (same(name, "i0_a")) begin if (apply) i0_a = value; end
        else if (same(name, "c_int_f")) begin if (apply) c_int_f = value; end
        else if (same(name, "comp_delay_s")) begin if (apply) comp_delay_s = value; end
        else if (same(name, "comp_hyst_v")) begin if (apply) comp_hyst_v = value; end
        else if (same(name, "comp_vth_v")) begin if (apply) comp_vth_v = value; end
        else if (same(name, "fout_skew_s")) begin if (apply) fout_skew_s = value; end
        else if (same(name, "period_jitter_rel")) begin if (apply) period_jitter_rel = value; end
        else if (same(name, "rate_points")) begin if (apply) rate_points = $rtoi(value); end
        else if ($sscanf(name, "i_dac_seg%d_a", index) == 1 && index >= 1 && index <= 7) begin
            if (apply) i_dac_seg_a[index] = value;
        end
        else if ($sscanf(name, "i_dac_bit%d_a", index) == 1 && index >= 0 && index <= 4) begin
            if (apply) i_dac_bit_a[index] = value;
        end
        else if ($sscanf(name, "rate_dt_s_%d", index) == 1 && index >= 0 && index <= 15) begin
            if (apply) rate_dt_s[index] = value;
        end
        else if ($sscanf(name, "rate_q_rel_%d", index) == 1 && index >= 0 && index <= 15) begin
            if (apply) rate_q_rel[index] = value;
        end
        // recorded by the benches for reading, not used by the model
        else if (same(name, "vref_v") || same(first, "w_") || same(name, "q_ref_c")
                 || same(name, "fit_residual_s") || same(name, "fout_rise_delay_s")
                 || same(name, "fout_fall_delay_s"))
            ;
        else
            assign_param = 0;
    endfunction

    // THE CONVERTER'S EQUATION
    // I_ramp(code) through the segment decode: segments 1 to code >> 5, bits of code & 31
    function automatic real i_ramp(input logic [7:0] code);
        i_ramp = i_dac_base_a;
        for (int k = 1; k <= code[7:5]; k++) i_ramp += i_dac_seg_a[k];
        for (int k = 0; k <= 4; k++) if (code[k]) i_ramp += i_dac_bit_a[k];
    endfunction

    function automatic real packet_width(input logic [7:0] code);
        packet_width = cv_c / i_ramp(code) + t_d_s;
    endfunction

    // FOUT's high time: Q's width and the output shifter's skew
    function automatic real fout_high_s(input logic [7:0] code);
        fout_high_s = packet_width(code) + fout_skew_s;
    endfunction

    // a standard normal draw from the model's own seed, to 1e-6
    function automatic real gaussian();
        gaussian = $dist_normal(jitter_seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Relative packet charge after dt since the last packet's start, linear between the
    // measured points and held beyond them
    function automatic real rate_factor(input real dt);
        rate_factor = 1.0;
        if (rate_points < 1) return 1.0;
        if (dt <= rate_dt_s[0]) return rate_q_rel[0];
        if (dt >= rate_dt_s[rate_points - 1]) return rate_q_rel[rate_points - 1];
        for (int k = 1; k < rate_points; k++)
            if (dt <= rate_dt_s[k])
                return rate_q_rel[k - 1] + (rate_q_rel[k] - rate_q_rel[k - 1])
                       * (dt - rate_dt_s[k - 1]) / (rate_dt_s[k] - rate_dt_s[k - 1]);
    endfunction

    function automatic real offset(input logic chopped);
        offset = chopped ? vos_ch1_v : vos_ch0_v;
    endfunction

    // I_in = (v - V_os(CHOP)) / (R + R_source) + I_leak(path, CHOP); the idle resistor's inner
    // end is open
    function automatic real input_current(input real v_in, input real v_cal, input logic cal,
                                          input logic chopped);
        if (cal)
            input_current = (v_cal - offset(chopped)) / (r_cal_ohm + r_source_cal_ohm)
                            + i_leak_cal_a[chopped];
        else
            input_current = (v_in - offset(chopped)) / (r_in_ohm + r_source_ohm)
                            + i_leak_in_a[chopped];
    endfunction

    // Steady-state frequency for a code and input: f = I_in / (i0 w(code) g(1 / f)), solved by
    // fixed-point iteration because the packet depends on the period
    function automatic real frequency(input real v_in, input real v_cal, input logic cal,
                                      input logic chopped, input logic [7:0] code);
        real current, f;
        current = input_current(v_in, v_cal, cal, chopped);
        if (current <= 0.0) return 0.0;
        f = current / (i0_a * packet_width(code));
        for (int k = 0; k < 50; k++)
            f = current / (i0_a * packet_width(code) * rate_factor(1.0 / f));
        frequency = f;
    endfunction

    // EVENTS
    // The integrator output falls with the input current and rises by the packet; the
    // comparator triggers the one-shot below its low threshold and releases above its high one.
    function automatic real slope();
        real current;
        current = powered ? input_current(vin, vcal, sel_cal, chop) : 0.0;
        if (packet) current -= packet_current;
        slope = -current / c_int_f;
    endfunction

    function automatic real now_s();
        now_s = $realtime * 1.0e-9;
    endfunction

    // time from t_state until v_int reaches level, or a negative value if it never does
    function automatic real reach(input real level, input real rate);
        real dt;
        reach = -1.0;
        if (rate == 0.0) return -1.0;
        dt = (level - v_int) / rate;
        if (dt >= 0.0) reach = dt;
    endfunction

    function automatic real low_threshold();
        low_threshold = comp_vth_v - 0.5 * comp_hyst_v;
    endfunction

    function automatic real high_threshold();
        high_threshold = comp_vth_v + 0.5 * comp_hyst_v;
    endfunction

    // time at which the comparator's input passes its threshold, or a negative time
    function automatic real crossing_time();
        crossing_time = -1.0;
        if (!powered || trig_at >= 0.0) return -1.0;
        if (!trig) begin
            if (v_int <= low_threshold()) return t_state;
            if (rate_now < 0.0) return t_state + (low_threshold() - v_int) / rate_now;
        end else begin
            if (v_int >= high_threshold()) return t_state;
            if (rate_now > 0.0) return t_state + (high_threshold() - v_int) / rate_now;
        end
    endfunction

    // The slope of the segment that ends now was set before any input changed
    task automatic advance(input real t);
        v_int += rate_now * (t - t_state);
        t_state = t;
    endtask

    // FOUT rises with the packet, or stays high where the last pulse has not fallen yet (the
    // two merge, as the shifter's output does); it falls fout_skew_s after the packet ends.
    // The period jitter's charge goes onto C_int with the packet.
    task automatic start_packet(input real t);
        packet_current = i0_a * rate_factor(t - last_start);
        packet_end = t + packet_width(trim);
        if (!(fout_high_s(trim) > 0.0)) begin
            $display("model: FOUT's high time %g s at code %0d is not positive (fout_skew_s %g s)",
                     fout_high_s(trim), trim, fout_skew_s);
            $fatal(1);
        end
        fout_fall_at = t + fout_high_s(trim);
        if (period_jitter_rel > 0.0)
            v_int += period_jitter_rel * gaussian() * packet_current * packet_width(trim)
                     / c_int_f;
        last_start = t;
        packet = 1'b1;
        fout = 1'b1;
        packets++;
    endtask

    typedef enum {NOTHING, CROSSING, COMPARATOR, PACKET_END, FOUT_FALL, RESTART} event_kind;

    initial begin : run
        real t, next, wait_ns, restart_at;
        event_kind kind;
        bit timed_out;
        v_int = 0.0;
        t_state = 0.0;
        rate_now = 0.0;
        packet = 1'b0;
        packet_end = -1.0;
        packet_current = 0.0;
        last_start = -1.0;
        restart_at = -1.0;
        fout_fall_at = -1.0;
        trig = 1'b0;
        trig_at = -1.0;
        packets = 0;
        fout = 1'b0;
        chop_state = 1'b0;
        forever begin
            // NEXT EVENT
            next = crossing_time();
            kind = next >= 0.0 ? CROSSING : NOTHING;
            if (trig_at >= 0.0 && (kind == NOTHING || trig_at < next)) begin
                next = trig_at;
                kind = COMPARATOR;
            end
            if (packet && (kind == NOTHING || packet_end < next)) begin
                next = packet_end;
                kind = PACKET_END;
            end
            // at the packet's end itself (no skew), PACKET_END lowers FOUT
            if (fout_fall_at >= 0.0 && (kind == NOTHING || fout_fall_at < next)) begin
                next = fout_fall_at;
                kind = FOUT_FALL;
            end
            if (restart_at >= 0.0 && (kind == NOTHING || restart_at < next)) begin
                next = restart_at;
                kind = RESTART;
            end
            timed_out = 0;
            wait_ns = (next - now_s()) * 1.0e9;
            if (wait_ns < 0.0) wait_ns = 0.0;
            fork
                if (kind != NOTHING) begin
                    #(wait_ns);
                    timed_out = 1;
                end else @(inputs_changed);
                @(inputs_changed);
            join_any
            disable fork;
            t = now_s();
            advance(t);

            // The summing node follows the offset and C_int carries the output with it, so a
            // chopper toggle steps the comparator's input by the change of offset.
            if (chop !== chop_state) begin
                if (powered) v_int += offset(chop) - offset(chop_state);
                chop_state = chop;
            end

            if (!powered) begin
                v_int = 0.0;
                trig = 1'b0;
                trig_at = -1.0;
                restart_at = -1.0;
                packet = 1'b0;
                fout = 1'b0;
                fout_fall_at = -1.0;
                rate_now = 0.0;
                continue;
            end

            // the event that was waited for, unless an input changed first
            if (timed_out) begin
                case (kind)
                    // the input reached its threshold; where a chopper step carried it
                    // past, the charge beyond stays on C_int
                    CROSSING: begin
                        if (trig) v_int = v_int > high_threshold() ? v_int : high_threshold();
                        else v_int = v_int < low_threshold() ? v_int : low_threshold();
                        trig_next = !trig;
                        trig_at = t + comp_delay_s;
                    end
                    COMPARATOR: begin
                        trig = trig_next;
                        trig_at = -1.0;
                        if (trig && !packet && restart_at < 0.0) start_packet(t);
                    end
                    // the latch sets again once C_os is discharged, while the comparator
                    // still triggers
                    PACKET_END: begin
                        packet = 1'b0;
                        if (fout_fall_at >= 0.0 && fout_fall_at <= t) begin
                            fout = 1'b0;
                            fout_fall_at = -1.0;
                        end
                        if (trig) restart_at = t + t_restart_s;
                    end
                    FOUT_FALL: begin
                        fout = 1'b0;
                        fout_fall_at = -1.0;
                    end
                    RESTART: begin
                        restart_at = -1.0;
                        if (trig) start_packet(t);
                    end
                    default: ;
                endcase
            end
            rate_now = slope();
        end
    end

    always @(vin, vcal, powered, sel_cal, chop, trim) -> inputs_changed;

    // UNKNOWN CONTROLS
    // Before the first power-up the logic may still be in reset; from then on an X or Z on a
    // control line has no value in the equation, so the run stops rather than guess one.
    // Icarus reads $isunknown of a concatenation as 1, so each line is tested alone.
    logic was_powered = 1'b0;
    always @(powered, sel_cal, chop, trim) begin
        if (powered === 1'b1) was_powered = 1'b1;
        if (was_powered && ($isunknown(powered) || $isunknown(sel_cal) || $isunknown(chop)
                            || $isunknown(trim))) begin
            $display("model: unknown control input at %.3f ns: powered %b, sel_cal %b, chop %b, trim %b",
                     $realtime, powered, sel_cal, chop, trim);
            $fatal(1);
        end
    end

endmodule
