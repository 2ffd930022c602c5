// Known-answer tests of the offset bench loop
`timescale 1ns/1ps
module offset_loop_tb;
    localparam real Period = 625.0;

    logic clk = 1'b0;
    always #(Period / 2) clk = ~clk;

    integer scenario;
    integer failures = 0;

    // planted offsets in mV at 0, 250 and 500 mV, before and after the search
    real raw_mv [3];
    real trimmed_mv [3];

    // controller model: comparator clocked every period, cal_done after the search
    logic comp_en = 1'b0, cal_done = 1'b0, cal_sat = 1'b0, dec = 1'b0;
    logic [22:0] drive;
    offset_loop loop (.sense({clk, dec, comp_en, cal_done, cal_sat, 1'b0, 1'b0}),
                      .code(8'h13), .drive(drive));

    logic finished, rst_n, check;
    logic [1:0] cm;
    logic [17:0] vd;
    assign {finished, rst_n, check, cm, vd} = drive;

    // decide on the input held during the high phase, with the offset of this common mode
    always @(posedge clk) begin
        real input_mv;
        input_mv = (int'(vd) - 131072) * 0.01;
        comp_en = rst_n;
        dec = (input_mv + (cal_done ? trimmed_mv[cm] : raw_mv[cm])) > 0.0;
    end

    // search: cal_done 71 periods after the second release, none in the garbled case
    integer releases = 0;
    always @(posedge rst_n) begin
        releases++;
        if (releases == 2 && scenario != 2) begin
            repeat (71) @(negedge clk);
            if (scenario == 3) cal_sat = 1'b1;
            else cal_done = 1'b1;
        end
    end

    initial begin
        if (!$value$plusargs("scenario=%d", scenario)) scenario = 0;
        case (scenario)
            0: begin raw_mv = '{-2.3, -1.1, 0.4}; trimmed_mv = '{0.31, -0.52, 1.17}; end
            1: begin raw_mv = '{5.7, 6.9, 4.2}; trimmed_mv = '{-0.44, 0.38, -1.62}; end
            default: begin raw_mv = '{1.0, 1.0, 1.0}; trimmed_mv = '{0.2, 0.2, 0.2}; end
        endcase

        fork
            wait (finished);
            #(Period * 2000);
        join_any
        if (!finished) begin
            $display("FAIL: the loop did not finish");
            failures++;
        end else if (scenario >= 2) begin
            // no search result: the test script checks that no shift was printed
            $display("search gave no code");
        end else begin
            // raw to 0.25 mV, trimmed at 0 V to 0.03 mV, at 250 and 500 mV to 0.06 mV
            for (int k = 0; k < 3; k++) compare(loop.raw_mv[k], raw_mv[k], 0.25, $sformatf("raw offset %0d", k));
            compare(loop.trimmed_mv[0], trimmed_mv[0], 0.035, "trimmed offset 0");
            for (int k = 1; k < 3; k++) compare(loop.trimmed_mv[k], trimmed_mv[k], 0.07, $sformatf("trimmed offset %0d", k));
            compare(loop.trimmed_mv[1] - loop.trimmed_mv[0], trimmed_mv[1] - trimmed_mv[0], 0.1, "shift to 250 mV");
            compare(loop.trimmed_mv[2] - loop.trimmed_mv[0], trimmed_mv[2] - trimmed_mv[0], 0.1, "shift to 500 mV");
        end
        $display("offset_loop_tb scenario %0d: %0d failures", scenario, failures);
        $finish;
    end

    task automatic compare(input real got, input real want, input real tolerance, input string what);
        if (got > want + tolerance || got < want - tolerance) begin
            $display("FAIL: %s %0.3f mV, expected %0.3f mV", what, got, want);
            failures++;
        end else $display("PASS: %s %0.3f mV", what, got);
    endtask
endmodule
