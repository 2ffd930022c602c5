// Known-answer tests of the agree bench loop
`timescale 1ns/1ps
module agree_loop_tb;
    localparam real Period = 625.0;

    logic clk = 1'b0;
    always #(Period / 2) clk = ~clk;

    integer scenario;
    integer failures = 0;

    // residual of each plant at its final code, and how its search ends
    real residual_mv [3];
    integer ending [3];   // 0 done, 1 saturated, 2 never

    logic comp_en = 1'b0, cal_done = 1'b0, cal_sat = 1'b0, dec = 1'b0;
    logic [20:0] drive;
    agree_loop loop (.sense({clk, dec, comp_en, cal_done, cal_sat, 1'b0, 1'b0}),
                     .code(8'h2b), .drive(drive));

    logic finished, rst_n, check;
    logic [17:0] vd;
    assign {finished, rst_n, check, vd} = drive;

    // Comparator clocked every period: the plant and the trim cancel down to the residual
    integer current = -1;
    always @(posedge clk) begin
        real input_mv;
        input_mv = (int'(vd) - 131072) * 0.01;
        comp_en = rst_n;
        if (current >= 0)
            dec = (input_mv - loop.plant_mv[current] + residual_mv[current]) > 0.0;
    end

    // flags half a period before the 40th falling edge after each release, cleared by reset
    always @(negedge rst_n) begin
        cal_done = 1'b0;
        cal_sat = 1'b0;
    end
    always @(posedge rst_n) begin
        current++;
        repeat (39) @(negedge clk);
        @(posedge clk);
        if (ending[current] == 0) cal_done = 1'b1;
        if (ending[current] == 1) cal_sat = 1'b1;
    end

    task automatic compare(input real got, input real want, input real tolerance, input string what);
        if (got > want + tolerance || got < want - tolerance) begin
            $display("FAIL: %s %0.3f mV, expected %0.3f mV", what, got, want);
            failures++;
        end else $display("PASS: %s %0.3f mV", what, got);
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            $display("FAIL: %s", what);
            failures++;
        end else $display("PASS: %s", what);
    endtask

    initial begin
        if (!$value$plusargs("scenario=%d", scenario)) scenario = 0;
        case (scenario)
            0: begin residual_mv = '{0.37, -0.81, 0.0}; ending = '{0, 0, 1}; end
            1: begin residual_mv = '{5.3, 0.0, 0.0}; ending = '{0, 0, 0}; end
            4: begin residual_mv = '{0.2, 0.0, 0.0}; ending = '{2, 0, 0}; end
            default: begin residual_mv = '{0.0, 0.0, 0.0}; ending = '{0, 0, 0}; end
        endcase

        fork
            wait (finished);
            #(Period * 5000);
        join_any
        if (!finished) begin
            $display("FAIL: the loop did not finish");
            failures++;
        end else begin
            case (scenario)
                // residuals of both signs, and a saturated plant with no bisection
                0: begin
                    expect_true(loop.plants == 3, "three plants read");
                    compare(loop.residual_mv[0], 0.37, 0.035, "residual of plant 0");
                    compare(loop.residual_mv[1], -0.81, 0.035, "residual of plant 1");
                    expect_true(loop.resolved[0] && loop.resolved[1], "both residuals bracketed");
                    expect_true(!loop.resolved[2], "no residual beyond the range");
                    expect_true(loop.search_clocks[0] == 40, "search clocks counted from release");
                end
                // a residual outside the first window is found by widening
                1: begin
                    compare(loop.residual_mv[0], 5.3, 0.035, "widened residual");
                    expect_true(loop.resolved[0], "widened residual bracketed");
                end
                // a garbled or missing plant file runs no plant
                2, 3: expect_true(loop.plants == 0 && current == -1, "no plant run");
                // a search that never ends stops at the clock limit
                4: expect_true(loop.search_clocks[0] == 300, "search stopped at the clock limit");
                default: ;
            endcase
        end
        $display("agree_loop_tb scenario %0d: %0d failures", scenario, failures);
        $finish;
    end
endmodule
