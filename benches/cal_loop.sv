// Offset bisection loop of the cal bench
`timescale 1ns/1ps
module cal_loop (
    input  logic [4:0]  sense,   // {clk_conv, cal_done, cal_sat, check_valid, check_sign}
    output logic [22:0] drive    // {finished, rst_n, check, cm[1:0], vd[17:0]}
);
    localparam int VdZero = 131072;      // offset-binary zero of the bench DAC
    localparam real StepMv = 0.01;       // bench DAC step

    logic clk, cal_done, cal_sat, check_valid, check_sign;
    logic rst_n, check;
    logic finished = 1'b0;
    logic [1:0] cm;
    logic [17:0] vd;

    assign {clk, cal_done, cal_sat, check_valid, check_sign} = sense;
    assign drive = {finished, rst_n, check, cm, vd};

    real raw_mv, residual_mv;
    integer done_clocks;
    logic raw_printed = 1'b0;

    function automatic logic [17:0] vd_code(input real mv);
        vd_code = 18'(VdZero + $rtoi(mv / StepMv + (mv >= 0 ? 0.5 : -0.5)));
    endfunction

    // Bisect the trip point with check votes. A vote of 1 means the comparator
    // saw inp above inn, so the trip point lies below the input of that vote.
    // The input changes when check_valid rises, at the start of the next vote's
    // tracking period, so each strobe answers the input set at the one before.
    // Both bisections start with the input already at zero, so the first strobe
    // answers the first step.
    task automatic bisect(input real span_mv, input integer steps, output real trip_mv,
                          output bit bracketed);
        real low_mv, high_mv, test_mv;
        bit above_all, below_all;
        low_mv = -span_mv;
        high_mv = span_mv;
        test_mv = 0.0;
        above_all = 1'b1;
        below_all = 1'b1;
        vd = vd_code(test_mv);
        for (int i = 0; i < steps; i++) begin
            @(posedge check_valid);
            if (check_sign) begin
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
        bracketed = !(above_all || below_all);
        if (!bracketed) $display("error: trip point outside +- %0.2f mV", span_mv);
    endtask

    task automatic release_reset();
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        real trip_mv;
        bit bracketed;
        rst_n = 1'b0;
        check = 1'b1;
        cm = 2'd0;
        vd = vd_code(0.0);
        done_clocks = -1;

        // offset before trim: check high at reset release holds the code at zero
        $display("cal_loop: offset before trim");
        release_reset();
        bisect(64.0, 8, trip_mv, bracketed);
        raw_mv = -trip_mv;
        if (bracketed) begin
            $display("raw_offset_mv = %0.4f", raw_mv);
            raw_printed = 1'b1;
        end

        // search from the power-up state, inputs shorted
        $display("cal_loop: offset search");
        @(posedge clk);
        rst_n = 1'b0;
        check = 1'b0;
        vd = vd_code(0.0);
        release_reset();
        done_clocks = 0;
        while (!(cal_done || cal_sat)) begin
            @(negedge clk);
            done_clocks++;
        end
        $display("done_clocks = %0d", done_clocks);
        $display("cal_sat_flag = %0d", cal_sat);

        // Raise check three clocks after cal_done, once the last search vote has
        // been taken: check during that vote would make it a check vote and leave
        // the search one fine step short. The residual is bisected inside
        // +-3.2 mV, a few fine steps; one beyond that misses the limit anyway and
        // is reported as unbracketed.
        repeat (3) @(posedge clk);
        check = 1'b1;
        $display("cal_loop: residual offset");
        bisect(3.2, 7, trip_mv, bracketed);
        residual_mv = -trip_mv;
        if (bracketed) $display("residual_offset_mv = %0.4f", residual_mv);
        $display("cal_loop: finished");
        finished = 1'b1;
    end
endmodule
