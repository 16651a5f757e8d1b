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
    // Every value below is replaced by load_params from a file that the block benches wrote.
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

    event inputs_changed;

    initial begin
        for (int k = 1; k <= 7; k++) i_dac_seg_a[k] = 0.85e-6;
        for (int k = 0; k <= 4; k++) i_dac_bit_a[k] = 26.6e-9 * (1 << k);
        if ($test$plusargs("model_params")) begin : from_plusarg
            string name;
            void'($value$plusargs("model_params=%s", name));
            load_params(name);
        end
    end

    // PARAMETER FILE
    // One "name value" pair a line, '#' starts a comment. An unknown name or a missing file
    // stops the simulation, so that a stale or partial set is never used quietly.
    task automatic load_params(input string file_name);
        integer fd, fields, index;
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
            if (!set_param(name, value)) begin
                $display("model: unknown parameter %s in %s", name, file_name);
                $fatal(1);
            end
        end
        $fclose(fd);
        -> inputs_changed;
    endtask

    // Icarus compares a string with a literal only through a string argument
    function automatic bit same(input string left, input string right);
        same = (left == right);
    endfunction

    function automatic bit set_param(input string name, input real value);
        integer index;
        string first;
        set_param = 1;
        first = name.substr(0, 1);
        if (same(name, "r_in_ohm")) r_in_ohm = value;
        else if (same(name, "r_cal_ohm")) r_cal_ohm = value;
        else if (same(name, "r_source_ohm")) r_source_ohm = value;
        else if (same(name, "r_source_cal_ohm")) r_source_cal_ohm = value;
        else if (same(name, "vos_ch0_v")) vos_ch0_v = value;
        else if (same(name, "vos_ch1_v")) vos_ch1_v = value;
        // one leakage for every state, for a hand-written file
        else if (same(name, "i_leak_a")) begin
            i_leak_in_a = '{value, value};
            i_leak_cal_a = '{value, value};
        end
        else if (same(name, "i_leak_in_ch0_a")) i_leak_in_a[0] = value;
        else if (same(name, "i_leak_in_ch1_a")) i_leak_in_a[1] = value;
        else if (same(name, "i_leak_cal_ch0_a")) i_leak_cal_a[0] = value;
        else if (same(name, "i_leak_cal_ch1_a")) i_leak_cal_a[1] = value;
        else if (same(name, "i_dac_base_a")) i_dac_base_a = value;
        else if (same(name, "cv_c")) cv_c = value;
        else if (same(name, "t_d_s")) t_d_s = value;
        else if (same(name, "t_restart_s")) t_restart_s = value;
        else if (same(name, "i0_a")) i0_a = value;
        else if (same(name, "c_int_f")) c_int_f = value;
        else if (same(name, "comp_delay_s")) comp_delay_s = value;
        else if (same(name, "comp_hyst_v")) comp_hyst_v = value;
        else if (same(name, "comp_vth_v")) comp_vth_v = value;
        else if (same(name, "rate_points")) rate_points = $rtoi(value);
        else if ($sscanf(name, "i_dac_seg%d_a", index) == 1 && index >= 1 && index <= 7)
            i_dac_seg_a[index] = value;
        else if ($sscanf(name, "i_dac_bit%d_a", index) == 1 && index >= 0 && index <= 4)
            i_dac_bit_a[index] = value;
        else if ($sscanf(name, "rate_dt_s_%d", index) == 1 && index >= 0 && index <= 15)
            rate_dt_s[index] = value;
        else if ($sscanf(name, "rate_q_rel_%d", index) == 1 && index >= 0 && index <= 15)
            rate_q_rel[index] = value;
        // recorded by the benches for reading, not used by the model
        else if (same(name, "vref_v") || same(first, "w_") || same(name, "q_ref_c")
                 || same(name, "fit_residual_s"))
            ;
        else
            set_param = 0;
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

    task automatic start_packet(input real t);
        packet_current = i0_a * rate_factor(t - last_start);
        packet_end = t + packet_width(trim);
        last_start = t;
        packet = 1'b1;
        fout = 1'b1;
        packets++;
    endtask

    typedef enum {NOTHING, CROSSING, COMPARATOR, PACKET_END, RESTART} event_kind;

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
                        fout = 1'b0;
                        if (trig) restart_at = t + t_restart_s;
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
