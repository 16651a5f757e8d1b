// Real-number model of the fvc in operation: FIN's edges fire packets of i0 for w(code) into
// the integrator, whose feedback is R_f || C_f; a gain-K Sallen-Key low-pass and the output
// amplifier referred to VREF give VOUT = VREF + vos_out + K y, where y is the filter's output.
// In calibration the fvc is a mocvf (R_f open, VCAL through R_cal, the input comparator firing
// the one-shot), and mocvf_model with the fvc's calibration parameters stands for it.
`timescale 1ns / 1fs

module fvc_model (
    input  logic       fin,        // FIN, its rising edges count
    input  logic       powered,    // the supplies and the bias have settled
    input  logic       chop,
    input  logic [7:0] trim,
    output logic       qout,       // the one-shot's Q
    output logic       ovr,        // an edge arrived while a packet was running
    output real        vout        // VOUT, V
);

    // THE PACKET: the same one-shot, trim DAC and sink as mocvf's, so mocvf_model holds their
    // parameters and the packet's equations (i_ramp, packet_width, rate_factor); its own
    // converter stays unpowered and idle.
    mocvf_model packets (.vin(0.0), .vcal(0.0), .powered(1'b0), .sel_cal(1'b0), .chop(1'b0),
                         .trim(8'd128), .fout());

    // PARAMETERS OF THE fvc'S OWN BLOCKS, SI UNITS (load_params)
    real r_f_ohm = 200.0e3;        // R_f with its switch, INT to SUM
    real c_f_f = 50.0e-12;         // C_f
    real vos_op_ch0_v = 0.0;       // V(INT) - VREF with no packet, CHOP low: offset and leakage
    real vos_op_ch1_v = 0.0;       // CHOP high
    real sk_f0_hz = 3.0e3;         // the filter with the amplifier: natural frequency
    real sk_q = 0.7;               // and quality factor
    real vout_gain = 2.0;          // K: VOUT - VREF against V(FILT) - VREF at DC
    real vout_offset_v = 0.0;      // VOUT - VREF at V(FILT) = VREF
    real vref_v = 0.8;
    real step_s = 10.0e-9;         // the analog state's time step

    // STATE
    real v_int;                    // V(INT) - VREF
    real y, dy;                    // the filter's output above VREF and its slope
    logic packet, pending;
    real packet_start, packet_end, restart_at, last_start, packet_current;
    real ready_at;                 // C_os discharged after the last packet: the latch may fire
    integer edges, packet_count;

    initial begin
        if ($test$plusargs("fvc_params")) begin : from_plusarg
            string name;
            void'($value$plusargs("fvc_params=%s", name));
            load_params(name);
        end
    end

    // One "name value" pair a line, '#' starts a comment; an unknown name or a missing file
    // stops the run.
    task automatic load_params(input string file_name);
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
            if (same(name, "r_f_ohm")) r_f_ohm = value;
            else if (same(name, "c_f_f")) c_f_f = value;
            else if (same(name, "vos_op_ch0_v")) vos_op_ch0_v = value;
            else if (same(name, "vos_op_ch1_v")) vos_op_ch1_v = value;
            else if (same(name, "sk_f0_hz")) sk_f0_hz = value;
            else if (same(name, "sk_q")) sk_q = value;
            else if (same(name, "vout_gain")) vout_gain = value;
            else if (same(name, "vout_offset_v")) vout_offset_v = value;
            else if (same(name, "vref_v")) vref_v = value;
            // recorded for reading, not used in operation
            else if (same(name, "r_cal_fvc_ohm") || same(name, "c_f_meas_f")) ;
            else begin
                $display("model: unknown parameter %s in %s", name, file_name);
                $fatal(1);
            end
        end
        $fclose(fd);
        if (!(r_f_ohm > 0.0 && c_f_f > 0.0 && sk_f0_hz > 0.0 && sk_q > 0.0)) begin
            $display("model: r_f_ohm, c_f_f, sk_f0_hz and sk_q must be positive in %s",
                     file_name);
            $fatal(1);
        end
    endtask

    function automatic bit same(input string left, input string right);
        same = (left == right);
    endfunction

    function automatic real now_s();
        now_s = $realtime * 1.0e-9;
    endfunction

    // THE PACKETS
    // A rising edge of FIN sets the pending latch; the one-shot takes it at once when idle and
    // ready, else after the packet in progress and the restart time (an edge that finds a
    // pending one already is lost, as in the latch); Q's rise clears the latch.
    task automatic start_packet(input real t);
        packet_current = packets.i0_a * packets.rate_factor(t - last_start);
        packet_start = t;
        packet_end = t + packets.packet_width(trim);
        last_start = t;
        packet = 1'b1;
        pending = 1'b0;
        qout = 1'b1;
        packet_count++;
    endtask

    always @(posedge fin) begin
        if (powered === 1'b1) begin
            edges++;
            if (packet) ovr = 1'b1;
            if (!packet && restart_at < 0.0 && now_s() >= ready_at) start_packet(now_s());
            else begin
                pending = 1'b1;
                if (!packet && restart_at < 0.0) restart_at = ready_at;
            end
        end
    end

    // charge that the packet puts through the sink within [t0, t1]
    function automatic real packet_charge(input real t0, input real t1);
        real from, to;
        packet_charge = 0.0;
        if (packet_start < 0.0) return 0.0;
        from = t0 > packet_start ? t0 : packet_start;
        to = t1 < packet_end ? t1 : packet_end;
        if (to > from) packet_charge = packet_current * (to - from);
    endfunction

    // THE ANALOG STATE, STEP BY STEP
    // Integrator: C_f dv/dt = i_packet - (v - vos) / R_f, solved exactly over each step for the
    // step's mean packet current. Filter: y'' + (w0 / Q) y' + w0^2 y = w0^2 v, semi-implicit.
    // VOUT = VREF + vos_out + K y.
    initial begin : analog
        real t, tau, w0, current, v_inf, decay, vos;
        v_int = 0.0;
        y = 0.0;
        dy = 0.0;
        packet = 1'b0;
        pending = 1'b0;
        packet_start = -1.0;
        packet_end = -1.0;
        restart_at = -1.0;
        ready_at = -1.0;
        last_start = -1.0;
        packet_current = 0.0;
        edges = 0;
        packet_count = 0;
        qout = 1'b0;
        ovr = 1'b0;
        vout = vref_v;
        #0;
        forever begin
            #(step_s * 1.0e9);
            t = now_s();
            if (powered !== 1'b1) begin
                v_int = 0.0;
                y = 0.0;
                dy = 0.0;
                packet = 1'b0;
                pending = 1'b0;
                qout = 1'b0;
                vout = 0.0;
                continue;
            end
            current = packet_charge(t - step_s, t) / step_s;
            vos = chop ? vos_op_ch1_v : vos_op_ch0_v;
            tau = r_f_ohm * c_f_f;
            v_inf = vos + current * r_f_ohm;
            decay = $exp(-step_s / tau);
            v_int = v_inf + (v_int - v_inf) * decay;
            w0 = 2.0 * 3.14159265358979 * sk_f0_hz;
            dy += step_s * w0 * w0 * (v_int - y - dy / (w0 * sk_q));
            y += step_s * dy;
            vout = vref_v + vout_offset_v + vout_gain * y;
            // the packet's end, its restart and the pending edge, at this step's resolution
            if (packet && t >= packet_end) begin
                packet = 1'b0;
                qout = 1'b0;
                ready_at = packet_end + packets.t_restart_s;
                if (pending) restart_at = ready_at;
            end
            if (!packet && restart_at >= 0.0 && t >= restart_at) begin
                start_packet(restart_at);
                restart_at = -1.0;
            end
        end
    end

    // Start the integrator and the filter at their steady state for a packet rate f_hz at
    // this code, so that a bench measures without waiting for the start-up
    task automatic preset(input real f_hz);
        real vos;
        vos = chop ? vos_op_ch1_v : vos_op_ch0_v;
        v_int = vos + r_f_ohm * f_hz * packets.i0_a * packets.packet_width(trim)
                * packets.rate_factor(f_hz > 0.0 ? 1.0 / f_hz : 1.0);
        y = v_int;
        dy = 0.0;
    endtask

    // The steady-state output for a packet rate, from the equations alone
    function automatic real vout_equation(input real f_hz, input logic [7:0] code);
        real vos;
        vos = chop ? vos_op_ch1_v : vos_op_ch0_v;
        vout_equation = vref_v + vout_offset_v + vout_gain * (vos + r_f_ohm * f_hz * packets.i0_a
                        * packets.packet_width(code)
                        * packets.rate_factor(f_hz > 0.0 ? 1.0 / f_hz : 1.0));
    endfunction

endmodule
