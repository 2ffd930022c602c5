// Offset bench loop
`timescale 1ns/1ps
module offset_loop (
    input  logic [6:0]  sense,   // {clk_conv, dec, comp_en, cal_done, cal_sat, check_valid, check_sign}
    input  logic [7:0]  code,    // trim_code
    output logic [22:0] drive    // {finished, rst_n, check, cm[1:0], vd[17:0]}
);
    localparam int VdZero = 131072;      // offset-binary zero of the bench DAC
    localparam real StepMv = 0.01;       // bench DAC step
    localparam int DecisionLimit = 400;  // far more than the sequence needs

    logic clk, dec, comp_en, cal_done, cal_sat, check_valid, check_sign;
    logic rst_n, check;
    logic finished = 1'b0;
    logic [1:0] cm;
    logic [17:0] vd;

    assign {clk, dec, comp_en, cal_done, cal_sat, check_valid, check_sign} = sense;
    assign drive = {finished, rst_n, check, cm, vd};

    real raw_mv [3];
    real trimmed_mv [3];
    integer decisions = 0;
    integer clipped = 0;
    integer done_clocks;

    function automatic logic [17:0] vd_code(input real mv);
        vd_code = 18'(VdZero + $rtoi(mv / StepMv + (mv >= 0 ? 0.5 : -0.5)));
    endfunction

    // Wait for the next comparator decision and return it. The comparator is
    // clocked while clk_conv and comp_en are high, and its output is settled
    // when clk_conv falls, so the input can change then for the next one.
    task automatic decision(output bit above);
        do @(posedge clk); while (comp_en !== 1'b1);
        @(negedge clk);
        above = dec;
        decisions++;
        if (decisions > DecisionLimit) begin
            $display("error: more than %0d decisions", DecisionLimit);
            $finish;
        end
    endtask

    // Bisect the trip point inside centre +- span, one comparator decision a
    // step, while the controller holds the code in its check votes. A vote of
    // five decisions a step would take five times the CPU time of this bench;
    // the transistors are noiseless, so one decision gives the same answer.
    // A decision of 1 means the comparator saw inp above inn, so the trip
    // point lies below the input of that decision.
    task automatic bisect(input real centre_mv, input real span_mv, input integer steps,
                          output real trip_mv);
        real low_mv, high_mv, test_mv;
        bit above, above_all, below_all;
        low_mv = centre_mv - span_mv;
        high_mv = centre_mv + span_mv;
        test_mv = centre_mv;
        above_all = 1'b1;
        below_all = 1'b1;

        // let the first input settle through a whole reset phase
        vd = vd_code(test_mv);
        @(negedge clk);
        for (int i = 0; i < steps; i++) begin
            decision(above);
            if (above) begin
                high_mv = test_mv;
                below_all = 1'b0;
            end else begin
                low_mv = test_mv;
                above_all = 1'b0;
            end
            test_mv = (low_mv + high_mv) / 2.0;
            vd = vd_code(test_mv);
        end
        trip_mv = (low_mv + high_mv) / 2.0;

        // a trip point at an end of the span was not bracketed
        if (above_all || below_all) begin
            clipped++;
            $display("error: trip point outside %0.2f +- %0.2f mV", centre_mv, span_mv);
        end
    endtask

    task automatic release_reset();
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        real trip_mv;
        rst_n = 1'b0;
        check = 1'b1;
        cm = 2'd0;
        vd = vd_code(0.0);
        done_clocks = -1;

        // offset before trim at each common mode: check high at reset release holds code zero
        $display("offset_loop: offset before trim");
        release_reset();
        bisect(0.0, 64.0, 9, trip_mv);
        raw_mv[0] = -trip_mv;
        for (int k = 1; k < 3; k++) begin
            cm = 2'(k);
            bisect(-raw_mv[0], 8.0, 6, trip_mv);
            raw_mv[k] = -trip_mv;
        end
        $display("raw_offset_0_mv = %0.4f", raw_mv[0]);
        $display("raw_offset_250_mv = %0.4f", raw_mv[1]);
        $display("raw_offset_500_mv = %0.4f", raw_mv[2]);
        $display("raw_shift_250_mv = %0.4f", raw_mv[1] - raw_mv[0]);
        $display("raw_shift_500_mv = %0.4f", raw_mv[2] - raw_mv[0]);

        // one search at the final-bit common mode from the power-up state, inputs shorted
        $display("offset_loop: offset search");
        @(posedge clk);
        rst_n = 1'b0;
        check = 1'b0;
        cm = 2'd0;
        vd = vd_code(0.0);
        release_reset();
        done_clocks = 0;
        while (!(cal_done || cal_sat) && done_clocks < 256) begin
            @(negedge clk);
            done_clocks++;
        end
        $display("done_clocks = %0d", done_clocks);
        $display("cal_sat_flag = %0d", cal_sat);
        $display("trim_coarse = %0d", code[7] ? -int'(code[6:4]) : int'(code[6:4]));
        $display("trim_fine = %0d", code[3] ? -int'(code[2:0]) : int'(code[2:0]));

        // offset after trim at each common mode, the shifts taken from 0 V
        repeat (3) @(posedge clk);
        check = 1'b1;
        $display("offset_loop: offset after trim");
        bisect(0.0, 4.0, 8, trip_mv);
        trimmed_mv[0] = -trip_mv;
        for (int k = 1; k < 3; k++) begin
            cm = 2'(k);
            bisect(-trimmed_mv[0], 4.0, 7, trip_mv);
            trimmed_mv[k] = -trip_mv;
        end
        $display("trimmed_offset_0_mv = %0.4f", trimmed_mv[0]);
        $display("trimmed_offset_250_mv = %0.4f", trimmed_mv[1]);
        $display("trimmed_offset_500_mv = %0.4f", trimmed_mv[2]);
        $display("residual_offset_mv = %0.4f", trimmed_mv[0]);
        $display("offset_decisions = %0d", decisions);

        // Print no shift when a bisection was not bracketed or the search failed
        if (clipped == 0 && cal_done && !cal_sat) begin
            $display("offset_shift_250_mv = %0.4f", trimmed_mv[1] - trimmed_mv[0]);
            $display("offset_shift_500_mv = %0.4f", trimmed_mv[2] - trimmed_mv[0]);
        end
        $display("offset_loop: finished");
        finished = 1'b1;
    end
endmodule
