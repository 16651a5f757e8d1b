// The fvc's model in operation, one mode a run (plusargs):
//   gain  the receiver at a code: VOUT's mean at five FIN rates from 10 to 100% FS, the
//         endpoint gain against 2 V/MHz and the endpoint nonlinearity
//   step  FIN from 10% to 90% FS: VOUT's settling to 0.1% of the step
//   link  a mocvf model (the transmitter) driving the fvc model (the receiver) through its
//         FOUT: VOUT against vin at 10% and 100% FS, the link's gain against 1
// Parameter files: rx_params (the receiver's one-shot, DAC and sink, a mocvf set), fvc_params
// (its own blocks), tx_params (the transmitter, link only); codes rx_code and tx_code.
`timescale 1ns / 1fs

module fvc_tb;
    localparam real FULL_SCALE_HZ = 1.0e6;
    localparam real TARGET_V_PER_HZ = 2.0e-6;       // 1 / (0.5 MHz/V)
    localparam real FULL_SCALE_V = 2.0;             // the transmitter's input span

    logic fin_source = 1'b0;
    logic use_tx = 1'b0;
    logic powered = 1'b0;
    logic [7:0] rx_code = 8'd128;
    logic [7:0] tx_code = 8'd128;
    real vin = 0.0;
    wire tx_fout;
    wire fin = use_tx ? tx_fout : fin_source;
    wire qout, ovr;
    real vout;

    mocvf_model transmitter (.vin(vin), .vcal(0.0), .powered(use_tx & powered), .sel_cal(1'b0),
                             .chop(1'b0), .trim(tx_code), .fout(tx_fout));
    fvc_model receiver (.fin(fin), .powered(powered), .chop(1'b0), .trim(rx_code), .qout(qout),
                        .ovr(ovr), .vout(vout));

    real period_ns = 0.0;          // FIN from the bench: 0 stops it
    always begin
        if (period_ns > 0.0) begin
            fin_source = 1'b1;
            #(0.5 * period_ns);
            fin_source = 1'b0;
            #(0.5 * period_ns);
        end else #100.0;
    end

    // VOUT's mean over a window, sampled every 10 ns
    task automatic mean_vout(input real window_us, output real mean);
        real sum;
        integer n;
        sum = 0.0;
        n = 0;
        repeat ($rtoi(window_us * 100.0)) begin
            #10.0;
            sum += vout;
            n++;
        end
        mean = sum / n;
    endtask

    task automatic load_code(input string name, output logic [7:0] code);
        integer value;
        if (!$value$plusargs({name, "=%d"}, value) || value < 0 || value > 255) begin
            $display("bench: no valid +%s", name);
            $fatal(1);
        end
        code = value[7:0];
    endtask

    function automatic bit same(input string left, input string right);
        same = (left == right);
    endfunction

    // the receiver at a FIN rate from the bench: preset to its steady state, settle, average
    task automatic vout_at(input real f_hz, output real mean);
        period_ns = 1.0e9 / f_hz;
        receiver.preset(f_hz);
        #(200.0e3);
        mean_vout(400.0, mean);
    endtask

    initial begin : bench
        string mode, file_name;
        real f_hz, v, v_low, v_high, gain, step_from, step_to, target, band, last_out, t0;
        real points_hz[0:4], points_v[0:4], line, worst;
        integer settled;

        if (!$value$plusargs("mode=%s", mode)) begin
            $display("bench: no +mode given");
            $fatal(1);
        end
        if (!$value$plusargs("rx_params=%s", file_name)) begin
            $display("bench: no +rx_params");
            $fatal(1);
        end
        receiver.packets.load_params(file_name);
        if (!$value$plusargs("fvc_params=%s", file_name)) begin
            $display("bench: no +fvc_params");
            $fatal(1);
        end
        receiver.load_params(file_name);
        load_code("rx_code", rx_code);
        #1.0;
        powered = 1'b1;

        if (same(mode, "gain")) begin
            points_hz = '{0.1e6, 0.25e6, 0.5e6, 0.75e6, 1.0e6};
            for (int k = 0; k < 5; k++) begin
                vout_at(points_hz[k], points_v[k]);
                $display("vout_%0dkhz_v = %.9f", $rtoi(points_hz[k] * 1.0e-3), points_v[k]);
                $display("vout_equation_%0dkhz_v = %.9f", $rtoi(points_hz[k] * 1.0e-3),
                         receiver.vout_equation(points_hz[k], rx_code));
            end
            gain = (points_v[4] - points_v[0]) / (points_hz[4] - points_hz[0]);
            $display("gain_v_per_mhz = %.9f", gain * 1.0e6);
            $display("gain_err_pct = %.6f", 100.0 * (gain / TARGET_V_PER_HZ - 1.0));
            worst = 0.0;
            for (int k = 0; k < 5; k++) begin
                line = points_v[0] + gain * (points_hz[k] - points_hz[0]);
                if ($abs(points_v[k] - line) > $abs(worst)) worst = points_v[k] - line;
            end
            $display("nonlin_pct_fs = %.6f", 100.0 * worst / (TARGET_V_PER_HZ * FULL_SCALE_HZ));
            $display("ovr = %0d", ovr);
        end

        // 10 to 90% FS at t0; settled from the last instant at which VOUT leaves the band of
        // 0.1% of the step around its final mean
        else if (same(mode, "step")) begin
            step_from = 0.1 * FULL_SCALE_HZ;
            step_to = 0.9 * FULL_SCALE_HZ;
            vout_at(step_from, v_low);
            t0 = $realtime;
            period_ns = 1.0e9 / step_to;
            #(2.5e6);
            mean_vout(400.0, v_high);
            band = 1.0e-3 * (v_high - v_low);
            // again from the same start, now watching the band
            period_ns = 1.0e9 / step_from;
            receiver.preset(step_from);
            #(200.0e3);
            t0 = $realtime;
            period_ns = 1.0e9 / step_to;
            settled = 0;
            last_out = 0.0;
            repeat (300000) begin
                #10.0;
                if ($abs(vout - v_high) > band) last_out = $realtime - t0;
            end
            $display("step_v = %.6f", v_high - v_low);
            $display("settle_us = %.3f", last_out * 1.0e-3);
            if (last_out >= 2.99e6) begin
                $display("bench: VOUT still outside the band at the end of the step run");
                $fatal(1);
            end
        end

        // the transmitter's FOUT drives the receiver's FIN
        else if (same(mode, "link")) begin
            if (!$value$plusargs("tx_params=%s", file_name)) begin
                $display("bench: no +tx_params");
                $fatal(1);
            end
            transmitter.load_params(file_name);
            load_code("tx_code", tx_code);
            use_tx = 1'b1;
            for (int k = 0; k < 2; k++) begin
                vin = k == 0 ? 0.1 * FULL_SCALE_V : FULL_SCALE_V;
                f_hz = transmitter.frequency(vin, 0.0, 1'b0, 1'b0, tx_code);
                receiver.preset(f_hz);
                #(300.0e3);
                mean_vout(500.0, v);
                if (k == 0) v_low = v; else v_high = v;
                $display("link_vin_%0dmv_vout_v = %.9f", $rtoi(vin * 1.0e3), v);
                $display("link_vin_%0dmv_f_hz = %.6f", $rtoi(vin * 1.0e3), f_hz);
            end
            $display("link_gain = %.9f", (v_high - v_low) / (0.9 * FULL_SCALE_V));
        end

        else begin
            $display("bench: unknown mode %s", mode);
            $fatal(1);
        end
        $display("bench_end = 1");
        $finish;
    end

endmodule
