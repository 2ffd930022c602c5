// Trim bench search loop
`timescale 1ns/1ps

module trim_search (
    input  logic [1:0]  sense,
    output logic [22:0] control,
    output logic [15:0] level
);

    logic        done;
    logic [1:0]  cm_select;
    logic [6:0]  cp, cn;
    logic [2:0]  fp, fn;
    logic [15:0] dac;

    // Icarus under d_cosim stalls on an output port wider than 32 bits, so the
    // bench DAC code has its own port.
    assign control = {done, cm_select, cp, cn, fp, fn};
    assign level = dac;

    // sense[1] is the comparator clock, sense[0] is outp
    wire tick = sense[1];
    wire decision = sense[0];

    real lsb_mv = 0.004;
    real resolution_mv = 0.05;

    // trip points in mV, indexed [common mode][coarse + 7][fine + 7]
    real trip [0:2][0:14][0:14];
    bit  known [0:2][0:14][0:14];
    integer decisions = 0;
    integer unknowns = 0;
    integer failures = 0;
    integer cm_now = 0;
    real cm_delta = 0.0;
    real cm_ratio = 1.0;

    // Set sign-magnitude codes: thermometer coarse, binary fine.
    task automatic set_code(input integer coarse, input integer fine);
        cp = 7'd0;
        cn = 7'd0;
        for (int i = 0; i < 7; i++) begin
            if (coarse > i) cp[i] = 1'b1;
            if (-coarse > i) cn[i] = 1'b1;
        end
        fp = (fine > 0) ? fine : 0;
        fn = (fine < 0) ? -fine : 0;
    endtask

    // Apply the input just after a falling clock edge, so that it settles
    // while the comparator resets, and read the decision at the next one.
    task automatic decide(input real vdiff_mv, output bit result);
        integer code;
        code = $rtoi(vdiff_mv / lsb_mv + 32768.5);
        if (code < 0) code = 0;
        if (code > 65535) code = 65535;
        dac = code[15:0];
        // The bridges report a level between their thresholds as unknown, so
        // wait on levels rather than on edges.
        wait (tick === 1'b1);
        wait (tick === 1'b0);
        if (decision !== 1'b0 && decision !== 1'b1) begin
            unknowns++;
            result = 1'b0;
        end else begin
            result = decision;
        end
        decisions++;
    endtask

    // Bracket the trip point from a prediction, then bisect.
    task automatic search(input real predicted, output real found, output bit ok);
        real low, high, step, probe;
        bit above;
        integer count;
        ok = 1'b1;
        step = resolution_mv;
        count = 0;
        decide(predicted, above);
        if (above) begin
            high = predicted;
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
        real found, guess, previous;
        bit ok;
        integer start_count;
        if (failures > 0) return;

        // reuse a trip point from an earlier attempt of this run
        if (known[cm_now][coarse + 7][fine + 7]) begin
            found = trip[cm_now][coarse + 7][fine + 7];
            if (cm_now > 0 && known[cm_now - 1][coarse + 7][fine + 7]) begin
                previous = trip[cm_now - 1][coarse + 7][fine + 7];
                cm_delta = found - previous;
                if (previous > 2.0 || previous < -2.0) cm_ratio = found / previous;
            end
            return;
        end

        guess = predicted;
        if (cm_now > 0 && known[cm_now - 1][coarse + 7][fine + 7]) begin
            previous = trip[cm_now - 1][coarse + 7][fine + 7];
            guess = (previous > 2.0 || previous < -2.0) ? previous * cm_ratio : previous + cm_delta;
        end
        set_code(coarse, fine);
        start_count = decisions;
        search(guess, found, ok);
        if (!ok) begin
            failures++;
            $display("error: no trip point found at cm %0d mV coarse %0d fine %0d",
                     250 * cm_now, coarse, fine);
            return;
        end
        trip[cm_now][coarse + 7][fine + 7] = found;
        known[cm_now][coarse + 7][fine + 7] = 1'b1;
        if (cm_now > 0 && known[cm_now - 1][coarse + 7][fine + 7]) begin
            previous = trip[cm_now - 1][coarse + 7][fine + 7];
            cm_delta = found - previous;
            if (previous > 2.0 || previous < -2.0) cm_ratio = found / previous;
        end
        $display("table cm %0d mV coarse %0d fine %0d trip %.4f mV after %0d decisions",
                 250 * cm_now, coarse, fine, found, decisions - start_count);
    endtask

    function automatic real t(input integer coarse, input integer fine);
        return trip[cm_now][coarse + 7][fine + 7];
    endfunction

    // Sweep the fine code from zero, or between known ends.
    task automatic sweep_fine(input integer coarse, input integer direction, input bit ends_known);
        real pred;
        int top;
        top = ends_known ? 6 : 7;
        for (int m = 1; m <= top; m++) begin
            if (ends_known)
                pred = t(coarse, direction * (m - 1))
                     + (t(coarse, direction * 7) - t(coarse, direction * (m - 1))) / (8 - m);
            else if (m == 1)
                pred = t(coarse, 0) + direction * 0.8;
            else
                pred = 2.0 * t(coarse, direction * (m - 1)) - t(coarse, direction * (m - 2));
            measure(coarse, direction * m, pred);
        end
    endtask

    // Sweep the coarse code at one fine code. Steps shrink slowly with the
    // code, so each is predicted from the ratio of the two before it.
    task automatic sweep_coarse(input integer fine, input integer direction);
        real pred, last, earlier;
        for (int k = 1; k <= 7; k++) begin
            if (fine != 0) begin
                last = t(direction * (k - 1), fine) - t(direction * (k - 1), 0);
                earlier = (k > 1) ? t(direction * (k - 2), fine) - t(direction * (k - 2), 0) : last;
                pred = t(direction * k, 0) + last * last / earlier;
            end else if (k == 1) begin
                pred = t(0, 0) + direction * 0.6 * (t(0, 7) - t(0, -7));
            end else if (k == 2) begin
                pred = 2.0 * t(direction, 0) - t(0, 0);
            end else begin
                last = t(direction * (k - 1), 0) - t(direction * (k - 2), 0);
                earlier = t(direction * (k - 2), 0) - t(direction * (k - 3), 0);
                pred = t(direction * (k - 1), 0) + last * last / earlier;
            end
            measure(direction * k, fine, pred);
        end
    endtask

    // Print the figures of the present common mode. The fine steps are
    // measured at coarse -7, 0 and +7 at 0 V and at coarse 0 elsewhere, so the
    // largest of them stands for the largest step at every coarse code.
    task automatic figures(input string suffix, input bit with_overlap);
        real step, value, fine_step_max, overlap_min, coarse_step_max, span;
        int tables [3] = '{-7, 0, 7};

        fine_step_max = 0.0;
        foreach (tables[i])
            for (int m = -7; m < 7; m++)
                if (known[cm_now][tables[i] + 7][m + 7] && known[cm_now][tables[i] + 7][m + 8]) begin
                    step = t(tables[i], m + 1) - t(tables[i], m);
                    if (step > fine_step_max) fine_step_max = step;
                end

        coarse_step_max = 0.0;
        for (int k = -7; k < 7; k++) begin
            step = t(k + 1, 0) - t(k, 0);
            if (step > coarse_step_max) coarse_step_max = step;
        end

        span = t(0, 7) - t(0, -7);
        $display("range_pos_mv%s = %.4f", suffix, t(7, 7));
        $display("range_neg_mv%s = %.4f", suffix, -t(-7, -7));
        $display("coarse_step_max_mv%s = %.4f", suffix, coarse_step_max);
        $display("fine_step_max_mv%s = %.4f", suffix, fine_step_max);
        $display("fine_span_mv%s = %.4f", suffix, span);
        $display("coarse_over_fine_span%s = %.4f", suffix, coarse_step_max / span);

        if (with_overlap) begin
            overlap_min = 1.0e9;
            for (int k = -7; k < 7; k++) begin
                value = (t(k, 7) - t(k + 1, -7)) / fine_step_max;
                if (value < overlap_min) overlap_min = value;
            end
            $display("overlap_min_steps%s = %.4f", suffix, overlap_min);
        end
    endtask

    // Report the largest shift of any code from its 0 V trip point.
    task automatic shift_figure(input int cm);
        real shift, worst;
        worst = 0.0;
        for (int k = 0; k < 15; k++)
            for (int m = 0; m < 15; m++)
                if (known[0][k][m] && known[cm][k][m]) begin
                    shift = trip[cm][k][m] - trip[0][k][m];
                    if (shift < 0) shift = -shift;
                    if (shift > worst) worst = shift;
                end
        $display("cm_shift_%0d_mv = %.4f", 250 * cm, worst);
    endtask

    initial begin
        bit settle;
        string known_file;
        integer file, cm_read, coarse_read, fine_read;
        integer loaded;
        real trip_read;
        done = 1'b0;
        loaded = 0;
        cm_select = 2'd0;
        dac = 16'd32768;
        set_code(0, 0);
        void'($value$plusargs("resolution_mv=%f", resolution_mv));
        void'($value$plusargs("lsb_mv=%f", lsb_mv));

        // load the trip points of earlier attempts
        if ($test$plusargs("known")) begin
            known_file = "trim_known.txt";
            file = $fopen(known_file, "r");
            if (file == 0) begin
                $display("error: cannot read %s", known_file);
                failures++;
            end else begin
                while ($fscanf(file, "%d %d %d %f\n", cm_read, coarse_read, fine_read, trip_read) == 4) begin
                    trip[cm_read][coarse_read + 7][fine_read + 7] = trip_read;
                    known[cm_read][coarse_read + 7][fine_read + 7] = 1'b1;
                    loaded++;
                end
                $fclose(file);
                $display("loaded %0d trip points from %s", loaded, known_file);
            end
        end

        // settle the latch with two clear decisions
        wait (tick === 1'b0);
        decide(-5.0, settle);
        decide(5.0, settle);

        // every code that the 0 V figures use
        cm_now = 0;
        cm_select = 0;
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

        // Measure the coarse and fine tables through code zero and the range
        // ends at 250 and 500 mV. The whole 0 V set at each common mode would
        // take about two thirds more CPU time.
        for (cm_now = 1; cm_now < 3; cm_now++) begin
            cm_select = cm_now;
            cm_delta = 0.0;
            cm_ratio = 1.0;
            measure(0, 0, 0.0);
            sweep_fine(0, 1, 0);
            sweep_fine(0, -1, 0);
            sweep_coarse(0, 1);
            sweep_coarse(0, -1);
            measure(7, 7, 0.0);
            measure(-7, -7, 0.0);
            measure(7, -7, 0.0);
            measure(-7, 7, 0.0);
        end

        $display("trim search used %0d decisions, %0d codes failed, %0d decisions unknown",
                 decisions, failures, unknowns);
        if (failures == 0 && unknowns == 0) begin
            cm_now = 2;
            figures("_500", 1'b0);
            cm_now = 1;
            figures("_250", 1'b0);
            shift_figure(1);
            shift_figure(2);
            cm_now = 0;
            figures("", 1'b1);
        end

        // let the last lines out before the deck stops
        repeat (3) begin
            wait (tick === 1'b1);
            wait (tick === 1'b0);
        end
        done = 1'b1;
    end

endmodule
