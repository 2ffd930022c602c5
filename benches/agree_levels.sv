// Agree bench level loop
`timescale 1ns/1ps

module agree_levels (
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

    localparam real LsbMv = 0.004;
    localparam real ResolutionMv = 0.05;
    localparam int ProbeLimit = 12;

    // trip points in mV: fine codes at coarse zero, coarse codes at fine zero
    real fine_trip [-7:7];
    real coarse_trip [-7:7];
    integer decisions = 0;
    integer unresolved = 0;
    integer failures = 0;

    // Set sign-magnitude codes: thermometer coarse, binary fine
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
    // An output still between the bridge thresholds at the read is taken as
    // 0 so that the search goes on, and counted: any such read voids the table.
    task automatic decide(input real vdiff_mv, output bit result);
        integer code;
        code = $rtoi(vdiff_mv / LsbMv + 32768.5);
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

    // Bracket the trip point from a prediction, widening the probe step, then bisect
    task automatic search(input real predicted, output real found, output bit ok);
        real low, high, step, probe;
        bit above, first;
        integer count;
        ok = 1'b1;
        step = 2.0 * ResolutionMv;
        count = 0;
        decide(predicted, first);
        probe = predicted;
        above = first;
        while (above == first && count < ProbeLimit) begin
            if (first) high = probe;
            else low = probe;
            probe = first ? predicted - step : predicted + step;
            decide(probe, above);
            step = step * 2.0;
            count++;
        end
        if (above == first) ok = 1'b0;
        if (first) low = probe;
        else high = probe;
        while (ok && high - low > ResolutionMv) begin
            probe = 0.5 * (low + high);
            decide(probe, above);
            if (above) high = probe;
            else low = probe;
        end
        found = 0.5 * (low + high);
    endtask

    // Measure one code and log it
    task automatic measure(input integer coarse, input integer fine, input real predicted,
                           output real found);
        bit ok;
        integer start_count;
        found = predicted;
        if (failures > 0) return;
        set_code(coarse, fine);
        start_count = decisions;
        search(predicted, found, ok);
        if (!ok) begin
            failures++;
            $display("error: no trip point found at coarse %0d fine %0d", coarse, fine);
            return;
        end
        $display("level coarse %0d fine %0d trip %.4f mV after %0d decisions",
                 coarse, fine, found, decisions - start_count);
    endtask

    initial begin
        bit settle;
        real zero, shrink, span;
        done = 1'b0;
        dac = 16'd32768;
        set_code(0, 0);

        // settle the latch with two clear decisions
        wait (tick === 1'b0);
        decide(-5.0, settle);
        decide(5.0, settle);

        // Measure code zero, then the fine bits. On the extracted core the
        // second fine bit reads about 1.7 times the first, not twice.
        measure(0, 0, 0.0, zero);
        fine_trip[0] = zero;
        coarse_trip[0] = zero;
        measure(0, 1, zero + 0.85, fine_trip[1]);
        measure(0, 2, zero + 1.7 * (fine_trip[1] - zero), fine_trip[2]);
        measure(0, 4, 2.0 * fine_trip[2] - zero, fine_trip[4]);

        // Predict the other fine codes as sums of their bits, shrunk by the
        // ratio that code 3 shows, and each negative bit as a mirror.
        measure(0, 3, zero + 0.97 * (fine_trip[1] + fine_trip[2] - 2.0 * zero), fine_trip[3]);
        shrink = (fine_trip[3] - zero) / (fine_trip[1] + fine_trip[2] - 2.0 * zero);
        measure(0, 5, zero + shrink * (fine_trip[4] + fine_trip[1] - 2.0 * zero), fine_trip[5]);
        measure(0, 6, zero + shrink * (fine_trip[4] + fine_trip[2] - 2.0 * zero), fine_trip[6]);
        measure(0, 7, fine_trip[6] + fine_trip[5] - fine_trip[4], fine_trip[7]);
        measure(0, -1, 2.0 * zero - fine_trip[1], fine_trip[-1]);
        measure(0, -2, 2.0 * zero - fine_trip[2], fine_trip[-2]);
        measure(0, -4, 2.0 * zero - fine_trip[4], fine_trip[-4]);
        measure(0, -3, zero + shrink * (fine_trip[-1] + fine_trip[-2] - 2.0 * zero), fine_trip[-3]);
        measure(0, -5, zero + shrink * (fine_trip[-4] + fine_trip[-1] - 2.0 * zero), fine_trip[-5]);
        measure(0, -6, zero + shrink * (fine_trip[-4] + fine_trip[-2] - 2.0 * zero), fine_trip[-6]);
        measure(0, -7, fine_trip[-6] + fine_trip[-5] - fine_trip[-4], fine_trip[-7]);

        // Predict coarse codes at fine zero from the mean step so far: the
        // first from the fine span, the first negative one as a mirror.
        span = fine_trip[7] - fine_trip[-7];
        measure(1, 0, zero + 0.58 * span, coarse_trip[1]);
        for (int c = 2; c <= 7; c++)
            measure(c, 0, coarse_trip[c - 1] + (coarse_trip[c - 1] - zero) / (c - 1), coarse_trip[c]);
        measure(-1, 0, 2.0 * zero - coarse_trip[1], coarse_trip[-1]);
        for (int c = 2; c <= 7; c++)
            measure(-c, 0, coarse_trip[-(c - 1)] - (coarse_trip[7] - coarse_trip[-(c - 1)]) / (6 + c),
                    coarse_trip[-c]);

        $display("level search used %0d decisions, %0d codes failed, %0d decisions unresolved at the read",
                 decisions, failures, unresolved);

        // let the last lines out before the deck stops
        repeat (3) begin
            wait (tick === 1'b1);
            wait (tick === 1'b0);
        end
        done = 1'b1;
    end

endmodule
