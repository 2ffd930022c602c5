// Known-answer tests of the bench loops
`timescale 1ns/1ps
module loops_tb;
    localparam real Period = 625.0;
    localparam real LsbMv = 1000.0 / 512.0;

    logic clk = 1'b0;
    always #(Period / 2) clk = ~clk;

    // scenario from plusargs
    real raw_mv, residual_mv;
    integer done_at, scenario;
    integer errors [8];
    integer failures = 0;

    // cal_loop against a comparator model that votes every 7 periods
    logic cal_done = 1'b0, cal_sat = 1'b0, check_valid = 1'b0, check_sign = 1'b0;
    logic [22:0] cal_drive;
    cal_loop cal (.sense({clk, cal_done, cal_sat, check_valid, check_sign}), .drive(cal_drive));

    logic cal_finished, rst_n_c, check_c;
    logic [1:0] cm_c;
    logic [17:0] vd_c;
    assign {cal_finished, rst_n_c, check_c, cm_c, vd_c} = cal_drive;

    function automatic real vd_mv(input logic [17:0] code);
        vd_mv = (int'(code) - 131072) * 0.01;
    endfunction

    // votes: input sampled in the tracking period, strobe one period after
    // the fifth decision, as the controller does
    real tracked_mv;
    integer released_at;
    always begin
        @(negedge clk);
        if (scenario < 2 && rst_n_c && check_c) begin
            @(posedge clk);
            tracked_mv = vd_mv(vd_c);
            repeat (6) @(negedge clk);
            check_sign = (tracked_mv + offset_now()) > 0.0;
            check_valid = 1'b1;
            @(negedge clk);
            check_valid = 1'b0;
        end
    end

    function automatic real offset_now();
        offset_now = cal_done ? residual_mv : raw_mv;
    endfunction

    // search: cal_done a fixed count of falling edges after the second release
    integer releases = 0;
    always @(posedge rst_n_c) releases++;
    always begin
        @(posedge rst_n_c);
        if (releases == 2 && scenario < 2) begin
            repeat (done_at) @(negedge clk);
            cal_done = 1'b1;
        end
    end

    // dc_loop against a converter model with planted code errors
    logic dc_done = 1'b0, valid = 1'b0;
    logic [9:0] data = '0;
    logic [23:0] dc_drive;
    dc_loop dc (.sense({clk, dc_done, 1'b0, valid, data}), .drive(dc_drive));
    wire [17:0] vd_d = dc_drive[17:0];
    wire rst_n_d = dc_drive[22];

    initial begin
        integer ideal;
        if (!$value$plusargs("scenario=%d", scenario)) scenario = 0;
        case (scenario)
            0: begin raw_mv = 13.37; residual_mv = -0.61; done_at = 150; end
            1: begin raw_mv = -21.4; residual_mv = 0.33; done_at = 97; end
            default: begin raw_mv = 0.0; residual_mv = 0.0; done_at = 0; end
        endcase
        // the same worst error early in one order and late in the other
        if (scenario == 3) errors = '{0, 1, 0, -3, 0, 2, 0, 0};
        else errors = '{0, 0, 2, 0, 0, 1, -3, 0};

        if (scenario >= 3) begin
            // converter model: one code per conversion, error planted per input
            wait (rst_n_d);
            repeat (20) @(negedge clk);
            dc_done = 1'b1;
            for (int i = 0; i < 8; i++) begin
                if (scenario == 5) break;   // garbled: no valid ever comes
                repeat (16) @(negedge clk);
                ideal = $rtoi($floor(vd_mv(vd_d) / LsbMv)) + 512;
                data = 10'(ideal + errors[i]);
                valid = 1'b1;
                @(negedge clk);
                @(negedge clk);
                valid = 1'b0;
            end
            repeat (40) @(negedge clk);
            if (scenario == 5) begin
                if (dc.worst_printed) begin $display("FAIL: max_error_lsb printed with no codes"); failures++; end
                else $display("PASS: no figure without codes");
            end else begin
                if (dc.worst !== 3) begin $display("FAIL: max_error_lsb %0d, expected 3", dc.worst); failures++; end
                else $display("PASS: max_error_lsb 3 from errors in order %0d", scenario);
            end
        end else if (scenario == 2) begin
            // garbled: check votes never come, so no figure may be printed
            #(Period * 400);
            if (cal.raw_printed) begin $display("FAIL: raw offset printed with no votes"); failures++; end
            else $display("PASS: no figure without votes");
        end else begin
            wait (cal.finished);
            // the raw offset is bisected to 0.5 mV, the residual to 0.05 mV
            check(cal.raw_mv, raw_mv, 0.25, "raw offset");
            check(cal.residual_mv, residual_mv, 0.025, "residual");
            if (cal.done_clocks != done_at) begin
                $display("FAIL: done_clocks %0d, expected %0d", cal.done_clocks, done_at);
                failures++;
            end else $display("PASS: done_clocks %0d", done_at);
        end
        $display("loops_tb scenario %0d: %0d failures", scenario, failures);
        $finish;
    end

    task automatic check(input real got, input real want, input real tolerance, input string what);
        if (got > want + tolerance || got < want - tolerance) begin
            $display("FAIL: %s %0.3f mV, expected %0.3f mV", what, got, want);
            failures++;
        end else $display("PASS: %s %0.3f mV", what, got);
    endtask
endmodule
