// Trim bench search loop
`timescale 1ns/1ps

module trim_search (
    input  logic [0:0]  sense,
    output logic [23:0] control,
    output logic [15:0] level
);

    // Icarus under d_cosim stalls on an output port wider than 32 bits, so the
    // bench DAC code has its own port.
    logic        done;
    logic        clk;
    logic [1:0]  cm_select;
    logic [6:0]  cp, cn;
    logic [2:0]  fp, fn;
    logic [15:0] dac;

    assign control = {done, clk, cm_select, cp, cn, fp, fn};
    assign level = dac;

    real lsb_mv = 0.004;
    real resolution_mv = 0.04;
    real eval_ns = 40.0;
    real reset_ns = 20.0;
    integer quick = 0;

    // trip points in mV, indexed [cm][coarse + 7][fine + 7]
    real trip [0:2][0:14][0:14];
    bit  known [0:2][0:14][0:14];
    integer decisions = 0;
    integer failures = 0;
    integer cm_now = 0;
    real cm_delta = 0.0;

    task automatic set_code(input integer coarse, input integer fine);
        cp = 7'd0;
        cn = 7'd0;
        for (int i = 0; i < 7; i++) begin
            if (coarse > i) cp[i] = 1'b1;
            if (-coarse > i) cn[i] = 1'b1;
        end
        fp = (fine > 0) ? fine[2:0] : 3'd0;
        fn = (fine < 0) ? (-fine) : 3'd0;
    endtask

    // Apply one differential input during reset, then clock one decision.
    task automatic decide(input real vdiff_mv, output bit result);
        integer code;
        code = $rtoi(vdiff_mv / lsb_mv + 32768.5) ;
        if (code < 0) code = 0;
        if (code > 65535) code = 65535;
        dac = code[15:0];
        #(reset_ns);
        clk = 1'b1;
        #(eval_ns);
        result = sense[0];
        clk = 1'b0;
        decisions++;
    endtask

    // Bracket the trip point from a prediction, then bisect.
    task automatic search(input real predicted, output real found, output bit ok);
        real low, high, step, probe;
        bit above;
        integer count;
        ok = 1'b1;
        step = resolution_mv;
        decide(predicted, above);
        if (above) begin
            high = predicted;
            count = 0;
            probe = predicted - step;
            decide(probe, above);
            while (above && count < 12) begin
                high = probe;
                step = step * 2.0;
                probe = predicted - step;
                decide(probe, above);
                count++;
            end
            if (above) ok = 1'b0;
            low = probe;
        end else begin
            low = predicted;
            count = 0;
            probe = predicted + step;
            decide(probe, above);
            while (!above && count < 12) begin
                low = probe;
                step = step * 2.0;
                probe = predicted + step;
                decide(probe, above);
                count++;
            end
            if (!above) ok = 1'b0;
            high = probe;
        end
        while (ok && high - low > resolution_mv) begin
            probe = 0.5 * (low + high);
            decide(probe, above);
            if (above) high = probe;
            else low = probe;
        end
        found = 0.5 * (low + high);
    endtask

    // Measure one code at the present common mode and log it.
    task automatic measure(input integer coarse, input integer fine, input real predicted);
        real found;
        bit ok;
        integer start_count;
        real guess;
        if (failures > 0) return;
        guess = predicted;
        if (cm_now > 0 && known[cm_now - 1][coarse + 7][fine + 7])
            guess = trip[cm_now - 1][coarse + 7][fine + 7] + cm_delta;
        set_code(coarse, fine);
        start_count = decisions;
        search(guess, found, ok);
        if (!ok) begin
            failures++;
            $display("error: no trip point found at cm %0d mV coarse %0d fine %0d", 250 * cm_now, coarse, fine);
        end
        trip[cm_now][coarse + 7][fine + 7] = found;
        known[cm_now][coarse + 7][fine + 7] = ok;
        if (cm_now > 0 && known[cm_now - 1][coarse + 7][fine + 7])
            cm_delta = found - trip[cm_now - 1][coarse + 7][fine + 7];
        $display("table cm %0d mV coarse %0d fine %0d trip %.4f mV after %0d decisions",
                 250 * cm_now, coarse, fine, found, decisions - start_count);
    endtask

    function automatic real t(input integer coarse, input integer fine);
        return trip[cm_now][coarse + 7][fine + 7];
    endfunction

    // Extrapolate along a sweep from the two codes measured last.
    function automatic real extrapolate(input real last, input real before_last);
        return 2.0 * last - before_last;
    endfunction

    task automatic sweep_fine(input integer coarse, input integer direction, input bit ends_known);
        integer m, top;
        real pred;
        top = ends_known ? 6 : 7;
        for (m = 1; m <= top; m++) begin
            if (ends_known)
                pred = t(coarse, direction * (m - 1))
                     + (t(coarse, direction * 7) - t(coarse, direction * (m - 1))) / (8 - m);
            else if (m == 1)
                pred = t(coarse, 0) + direction * 0.6;
            else
                pred = extrapolate(t(coarse, direction * (m - 1)), t(coarse, direction * (m - 2)));
            measure(coarse, direction * m, pred);
        end
    endtask

    task automatic sweep_coarse(input integer fine, input integer direction);
        integer k;
        real pred;
        for (k = 1; k <= 7; k++) begin
            if (fine == 0) begin
                if (k == 1)
                    pred = t(0, 0) + direction * 1.1 * (t(0, 7) - t(0, -7)) / 2.0;
                else
                    pred = extrapolate(t(direction * (k - 1), 0), t(direction * (k - 2), 0));
            end else begin
                pred = t(direction * k, 0) + t(direction * (k - 1), fine) - t(direction * (k - 1), 0);
            end
            measure(direction * k, fine, pred);
        end
    endtask

    // Figures at the present common mode.
    real fine_step_max;
    task automatic figures(input string suffix);
        real step, worst, value, overlap_min, coarse_step_max, span;
        integer k, m, c;
        integer tables [0:2];
        tables[0] = -7; tables[1] = 0; tables[2] = 7;

        fine_step_max = 0.0;
        foreach (tables[i]) begin
            c = tables[i];
            for (m = -7; m < 7; m++) begin
                step = t(c, m + 1) - t(c, m);
                if (step > fine_step_max) fine_step_max = step;
            end
        end

        coarse_step_max = 0.0;
        for (k = -7; k < 7; k++) begin
            step = t(k + 1, 0) - t(k, 0);
            if (step > coarse_step_max) coarse_step_max = step;
        end

        overlap_min = 1.0e9;
        for (k = -7; k < 7; k++) begin
            value = (t(k, 7) - t(k + 1, -7)) / fine_step_max;
            if (value < overlap_min) overlap_min = value;
        end

        span = t(0, 7) - t(0, -7);
        $display("range_pos_mv%s = %.4f", suffix, t(7, 7));
        $display("range_neg_mv%s = %.4f", suffix, -t(-7, -7));
        $display("coarse_step_max_mv%s = %.4f", suffix, coarse_step_max);
        $display("fine_step_max_mv%s = %.4f", suffix, fine_step_max);
        $display("fine_span_mv%s = %.4f", suffix, span);
        $display("coarse_over_fine_span%s = %.4f", suffix, coarse_step_max / span);
        $display("overlap_min_steps%s = %.4f", suffix, overlap_min);
    endtask

    initial begin
        real shift, worst_shift [1:2];
        integer k, m;
        done = 1'b0;
        clk = 1'b0;
        cm_select = 2'd0;
        dac = 16'd32768;
        set_code(0, 0);
        void'($value$plusargs("eval_ns=%f", eval_ns));
        void'($value$plusargs("reset_ns=%f", reset_ns));
        void'($value$plusargs("resolution_mv=%f", resolution_mv));
        void'($value$plusargs("lsb_mv=%f", lsb_mv));
        void'($value$plusargs("quick=%d", quick));

        // settle the latch with two clear decisions
        begin
            bit dummy;
            decide(-5.0, dummy);
            decide(5.0, dummy);
        end

        for (cm_now = 0; cm_now < 3; cm_now++) begin
            cm_select = cm_now;
            cm_delta = 0.0;
            measure(0, 0, 0.0);
            sweep_fine(0, 1, 0);
            sweep_fine(0, -1, 0);
            sweep_coarse(0, 1);
            sweep_coarse(0, -1);
            sweep_coarse(7, 1);
            sweep_coarse(7, -1);
            sweep_coarse(-7, 1);
            sweep_coarse(-7, -1);
            sweep_fine(7, 1, 1);
            sweep_fine(7, -1, 1);
            sweep_fine(-7, 1, 1);
            sweep_fine(-7, -1, 1);
            if (quick) cm_now = 3;
        end

        for (int c = 1; c < 3; c++) begin
            worst_shift[c] = 0.0;
            for (k = 0; k < 15; k++)
                for (m = 0; m < 15; m++)
                    if (known[0][k][m] && known[c][k][m]) begin
                        shift = trip[c][k][m] - trip[0][k][m];
                        if (shift < 0) shift = -shift;
                        if (shift > worst_shift[c]) worst_shift[c] = shift;
                    end
        end

        $display("trim search used %0d decisions, %0d failed codes", decisions, failures);
        if (failures == 0) begin
            if (!quick) begin
                cm_now = 2; figures("_500");
                cm_now = 1; figures("_250");
                $display("cm_shift_250_mv = %.4f", worst_shift[1]);
                $display("cm_shift_500_mv = %.4f", worst_shift[2]);
            end
            cm_now = 0; figures("");
        end
        done = 1'b1;
    end

endmodule
