// Model bench trip-point search
`timescale 1ns/1ps

module trip_search (
    input  logic [1:0]  sense,
    output logic [22:0] control,
    output logic [15:0] level
);

    logic        done;
    logic [1:0]  cm;
    logic [6:0]  cp, cn;
    logic [2:0]  fp, fn;
    logic [15:0] dac;

    assign control = {done, cm, cp, cn, fp, fn};
    assign level = dac;

    // sense[1] is the comparator clock, sense[0] is outp
    wire tick = sense[1];
    wire decision = sense[0];

    real lsb_mv = 0.004;
    real resolution_mv = 0.05;  // offsets and the reference code; trim levels to 0.1 mV
    integer decision_limit = 400;

    // trip points in mV at the common mode in use, indexed [coarse + 7][fine + 7]
    real trip [0:14][0:14];
    bit  known [0:14][0:14];
    integer decisions = 0;
    integer unresolved = 0;
    integer failures = 0;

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

    // Apply the input just after a falling clock edge and read the decision at
    // the next one. A decision still between the bridge levels at the read is
    // taken as 0 and counted, and any such decision withholds the figures.
    task automatic decide(input real vdiff_mv, output bit result);
        integer code;
        code = $rtoi(vdiff_mv / lsb_mv + 32768.5);
        if (code < 0) code = 0;
        if (code > 65535) code = 65535;
        dac = code[15:0];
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

    // Bracket the trip point from a prediction, first step as given, then bisect
    task automatic search(input real predicted, input real first_step, input real resolution,
                          output real found, output bit ok);
        real low, high, step, probe;
        bit above;
        integer count;
        ok = 1'b1;
        step = first_step;
        count = 0;
        decide(predicted, above);
        if (above) begin
            high = predicted;
            probe = predicted - step;
            decide(probe, above);
            while (above && count < 10) begin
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
            while (!above && count < 10) begin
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

    // Measure one code at the common mode in use and print it
    task automatic measure(input integer coarse, input integer fine, input real predicted, input real first_step,
                           input real resolution);
        real found;
        bit ok;
        integer start_count;
        if (failures > 0 || known[coarse + 7][fine + 7]) return;
        if (decisions > decision_limit) begin
            failures++;
            $display("error: more than %0d decisions", decision_limit);
            return;
        end
        set_code(coarse, fine);
        start_count = decisions;
        search(predicted, first_step, resolution, found, ok);
        if (!ok) begin
            failures++;
            $display("error: no trip point found at coarse %0d fine %0d", coarse, fine);
            return;
        end
        trip[coarse + 7][fine + 7] = found;
        known[coarse + 7][fine + 7] = 1'b1;
        $display("trip cm %0d coarse %0d fine %0d = %.4f mV after %0d decisions",
                 250 * cm, coarse, fine, found, decisions - start_count);
    endtask

    function automatic real t(input integer coarse, input integer fine);
        return trip[coarse + 7][fine + 7];
    endfunction

    // Noiseless vote of the search at a code, with the trim levels added as
    // the model adds them: the offset at code zero, the coarse level at fine
    // zero and the fine level at coarse zero.
    function automatic bit vote(input integer coarse, input integer fine);
        return (t(coarse, 0) + t(0, fine) - t(0, 0)) < 0.0;
    endfunction

    // Fine level at coarse zero, one mean step past the code before it
    task automatic measure_fine(input integer fine);
        real predicted;
        integer sign, magnitude;
        sign = (fine > 0) ? 1 : -1;
        magnitude = sign * fine;
        if (magnitude == 1)
            predicted = t(0, 0) + 0.9 * sign;
        else
            predicted = t(0, fine - sign) + (t(0, fine - sign) - t(0, 0)) / (magnitude - 1);
        measure(0, fine, predicted, 0.2, 0.1);
    endtask

    initial begin
        bit settle, positive;
        integer direction, coarse, fine, final_coarse, final_fine, reference_coarse, reference_fine;
        bit saturated;
        real coarse_step;

        done = 1'b0;
        cm = 2'd0;
        dac = 16'd32768;
        set_code(0, 0);
        void'($value$plusargs("resolution_mv=%f", resolution_mv));
        void'($value$plusargs("decision_limit=%d", decision_limit));

        // settle the latch with two clear decisions
        wait (tick === 1'b0);
        decide(-5.0, settle);
        decide(5.0, settle);

        // offset at code zero, final-bit common mode
        measure(0, 0, 0.0, 0.4, resolution_mv);

        // whole fine table at coarse zero: near zero offset noise can send the
        // search either way, and the fine sweep can cross zero
        for (int m = 1; m <= 7; m++) measure_fine(m);
        for (int m = 1; m <= 7; m++) measure_fine(-m);

        // The first vote sets the direction. A trip point below zero means a
        // positive offset, which the search trims with positive codes.
        positive = t(0, 0) < 0.0;
        direction = positive ? 1 : -1;

        // coarse steps while the vote agrees, fine at its end in that direction
        coarse = 0;
        saturated = 1'b0;
        coarse_step = 1.15 * (t(0, 7 * direction) - t(0, 0));
        while (failures == 0 && vote(coarse, 7 * direction) == positive && !saturated) begin
            if (coarse == 7 * direction) begin
                saturated = 1'b1;
            end else begin
                coarse += direction;
                measure(coarse, 0, t(coarse - direction, 0) + coarse_step, coarse == direction ? 0.8 : 0.4, 0.1);
                coarse_step = t(coarse, 0) - t(coarse - direction, 0);
            end
        end
        final_coarse = coarse;

        // one coarse code past the reversal, which noise can reach
        if (!saturated && coarse != 7 * direction)
            measure(coarse + direction, 0, t(coarse, 0) + coarse_step, coarse == 0 ? 0.8 : 0.4, 0.1);

        // fine sweep towards the other end until the vote agrees
        fine = 7 * direction;
        while (failures == 0 && !saturated) begin
            if (fine == -7 * direction) begin
                saturated = 1'b1;
            end else begin
                fine -= direction;
                if (vote(final_coarse, fine) == positive) break;
            end
        end
        final_fine = fine;
        $display("search direction %0d, final coarse %0d, fine %0d, saturated %0d",
                 direction, final_coarse, final_fine, saturated);

        // The trim at the other common modes is scaled from one reference code:
        // the final code where it trims 3 mV or more, otherwise the fine end.
        reference_coarse = final_coarse;
        reference_fine = final_fine;
        if (!known[final_coarse + 7][final_fine + 7])
            measure(final_coarse, final_fine, t(final_coarse, 0) + t(0, final_fine) - t(0, 0), 0.2, resolution_mv);
        if (failures == 0 && (t(final_coarse, final_fine) - t(0, 0)) * direction < 3.0) begin
            reference_coarse = 0;
            reference_fine = 7 * direction;
        end
        $display("reference code coarse %0d fine %0d", reference_coarse, reference_fine);

        // offset and reference code at 250 and 500 mV
        for (int k = 1; k < 3 && failures == 0; k++) begin
            real zero_before, reference_before;
            zero_before = t(0, 0);
            reference_before = t(reference_coarse, reference_fine);
            for (int c = 0; c < 15; c++)
                for (int f = 0; f < 15; f++)
                    known[c][f] = 1'b0;
            cm = 2'(k);
            measure(0, 0, zero_before, 0.4, resolution_mv);
            measure(reference_coarse, reference_fine, t(0, 0) + 0.85 * (reference_before - zero_before), 0.4,
                    resolution_mv);
        end

        $display("trip search used %0d decisions, %0d codes failed, %0d decisions unresolved at the read",
                 decisions, failures, unresolved);
        if (failures == 0 && unresolved == 0) $display("trip search finished");

        // let the last lines out before the deck stops
        repeat (3) begin
            wait (tick === 1'b1);
            wait (tick === 1'b0);
        end
        done = 1'b1;
    end

endmodule
