// Trim bench search loop
`timescale 1ns/1ps

module trim_search (
    input  logic [1:0]  sense,
    output logic [20:0] control,
    output logic [15:0] level
);

    logic        done;
    logic [6:0]  cp, cn;
    logic [2:0]  fp, fn;
    logic [15:0] dac;

    // Icarus under d_cosim stalls on an output port wider than 32 bits, so the
    // bench DAC code has its own port.
    assign control = {done, cp, cn, fp, fn};
    assign level = dac;

    // sense[1] is the comparator clock, sense[0] is outp
    wire tick = sense[1];
    wire decision = sense[0];

    real lsb_mv = 0.004;
    real resolution_mv = 0.05;
    real end_resolution_mv = 0.1;

    // trip points in mV, indexed [coarse + 7][fine + 7]
    real trip [0:14][0:14];
    bit  known [0:14][0:14];
    integer decisions = 0;
    integer unresolved = 0;
    integer failures = 0;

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
        // wait on levels rather than on edges. An output still between them at
        // the read is taken as 0 so that the search can go on, and counted:
        // any such decision withholds the figures.
        wait (tick === 1'b1);
        wait (tick === 1'b0);
        if (decision !== 1'b0 && decision !== 1'b1) begin
            unresolved++;
            result = 1'b0;
        end else begin
            result = decision;
        end
        decisions++;
    endtask

    // Bracket the trip point from a prediction, then bisect.
    task automatic search(input real predicted, input real resolution, output real found, output bit ok);
        real low, high, step, probe;
        bit above;
        integer count;
        ok = 1'b1;
        step = resolution;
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
        while (ok && high - low > resolution) begin
            probe = 0.5 * (low + high);
            decide(probe, above);
            if (above) high = probe;
            else low = probe;
        end
        found = 0.5 * (low + high);
    endtask

    // Measure one code and log it.
    task automatic measure(input integer coarse, input integer fine, input real predicted,
                           input real resolution = resolution_mv);
        real found;
        bit ok;
        integer start_count;
        if (failures > 0 || known[coarse + 7][fine + 7]) return;

        // start from the mirrored code where it is known; the array is symmetric
        if (known[7 - coarse][7 - fine]) predicted = -trip[7 - coarse][7 - fine];
        set_code(coarse, fine);
        start_count = decisions;
        search(predicted, resolution, found, ok);
        if (!ok) begin
            failures++;
            $display("error: no trip point found at coarse %0d fine %0d", coarse, fine);
            return;
        end
        trip[coarse + 7][fine + 7] = found;
        known[coarse + 7][fine + 7] = 1'b1;
        $display("table coarse %0d fine %0d trip %.4f mV after %0d decisions",
                 coarse, fine, found, decisions - start_count);
    endtask

    function automatic real t(input integer coarse, input integer fine);
        return trip[coarse + 7][fine + 7];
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

    // Measure both fine ends at each coarse code in one direction. The coarse
    // step at the upper end and the fine span are extrapolated from the codes
    // before, as both shrink slowly with the code.
    task automatic sweep_ends(input integer direction);
        real step, span, pred;
        int code, last, earlier;
        for (int k = 1; k <= 7; k++) begin
            code = direction * k;
            last = direction * (k - 1);
            earlier = direction * (k - 2);
            if (k == 1) begin
                step = 0.85 * (t(0, 7) - t(0, -7));
                span = 0.94 * (t(0, 7) - t(0, -7));
            end else begin
                step = (t(last, 7) - t(earlier, 7)) * direction;
                span = t(last, 7) - t(last, -7);
                if (k > 2) begin
                    step = 2.0 * step - (t(earlier, 7) - t(direction * (k - 3), 7)) * direction;
                    span = 2.0 * span - (t(earlier, 7) - t(earlier, -7));
                end
            end
            pred = t(last, 7) + direction * step;
            measure(code, 7, pred, end_resolution_mv);
            measure(code, -7, t(code, 7) - span, end_resolution_mv);
        end
    endtask

    // Print the figures. The coarse step is taken between the middles of the
    // fine ends of adjacent codes, and the fine steps from every complete fine
    // table.
    task automatic figures();
        real step, value, fine_step_max, overlap_min, coarse_step_max, span;

        fine_step_max = 0.0;
        for (int k = -7; k <= 7; k++)
            for (int m = -7; m < 7; m++)
                if (known[k + 7][m + 7] && known[k + 7][m + 8]) begin
                    step = t(k, m + 1) - t(k, m);
                    if (step > fine_step_max) fine_step_max = step;
                end

        coarse_step_max = 0.0;
        overlap_min = 1.0e9;
        for (int k = -7; k < 7; k++) begin
            step = 0.5 * (t(k + 1, 7) + t(k + 1, -7) - t(k, 7) - t(k, -7));
            if (step > coarse_step_max) coarse_step_max = step;
            value = (t(k, 7) - t(k + 1, -7)) / fine_step_max;
            if (value < overlap_min) overlap_min = value;
        end

        span = t(0, 7) - t(0, -7);
        $display("range_pos_mv = %.4f", t(7, 7));
        $display("range_neg_mv = %.4f", -t(-7, -7));
        $display("coarse_step_max_mv = %.4f", coarse_step_max);
        $display("fine_step_max_mv = %.4f", fine_step_max);
        $display("fine_span_mv = %.4f", span);
        $display("coarse_over_fine_span = %.4f", coarse_step_max / span);
        $display("overlap_min_steps = %.4f", overlap_min);
    endtask

    initial begin
        bit settle;
        done = 1'b0;
        dac = 16'd32768;
        set_code(0, 0);
        void'($value$plusargs("resolution_mv=%f", resolution_mv));
        void'($value$plusargs("lsb_mv=%f", lsb_mv));

        // settle the latch with two clear decisions
        wait (tick === 1'b0);
        decide(-5.0, settle);
        decide(5.0, settle);

        // fine table through code zero
        measure(0, 0, 0.0);
        sweep_fine(0, 1, 0);
        sweep_fine(0, -1, 0);

        // both fine ends at every coarse code, for the range, overlap and coarse steps
        sweep_ends(1);
        sweep_ends(-1);

        // The fine steps shrink as the coarse code loads one side, so the table
        // at code zero holds the largest. Measure the table of any code whose
        // fine span is wider, in case it does not.
        for (int k = -7; k <= 7; k++)
            if (k != 0 && failures == 0 && t(k, 7) - t(k, -7) > t(0, 7) - t(0, -7)) begin
                $display("fine span at coarse %0d is wider than at code zero", k);
                measure(k, 0, 0.5 * (t(k, 7) + t(k, -7)));
                sweep_fine(k, 1, 1);
                sweep_fine(k, -1, 1);
            end

        $display("trim search used %0d decisions, %0d codes failed, %0d decisions unresolved at the read",
                 decisions, failures, unresolved);
        if (failures == 0 && unresolved == 0) figures();

        // let the last lines out before the deck stops
        repeat (3) begin
            wait (tick === 1'b1);
            wait (tick === 1'b0);
        end
        done = 1'b1;
    end

endmodule
