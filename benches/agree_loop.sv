// Agree bench loop
`timescale 1ns/1ps
module agree_loop (
    input  logic [6:0]  sense,   // {clk_conv, dec, comp_en, cal_done, cal_sat, check_valid, check_sign}
    input  logic [7:0]  code,    // trim_code
    output logic [20:0] drive    // {finished, rst_n, check, vd[17:0]}
);
    localparam int VdZero = 131072;      // offset-binary zero of the bench DAC
    localparam real StepMv = 0.01;       // bench DAC step
    localparam int PlantLimit = 16;
    localparam int ClockLimit = 300;     // the search needs at most 168 clocks
    localparam int DecisionLimit = 400;
    localparam real SpanMv = 1.6;        // first bisection window, +- around the plant
    localparam int Steps = 6;            // 3.2 mV / 2^6 = 0.05 mV
    localparam int WidenLimit = 8;

    logic clk, dec, comp_en, cal_done, cal_sat, check_valid, check_sign;
    logic rst_n, check;
    logic finished = 1'b0;
    logic [17:0] vd;

    assign {clk, dec, comp_en, cal_done, cal_sat, check_valid, check_sign} = sense;
    assign drive = {finished, rst_n, check, vd};

    real plant_mv [PlantLimit];
    bit in_range [PlantLimit];
    real residual_mv [PlantLimit];
    bit resolved [PlantLimit];
    integer search_clocks [PlantLimit];
    integer plants = 0;
    integer decisions = 0;

    function automatic logic [17:0] vd_code(input real mv);
        vd_code = 18'(VdZero + $rtoi(mv / StepMv + (mv >= 0 ? 0.5 : -0.5)));
    endfunction

    function automatic integer signed_code(input logic [3:0] field);
        signed_code = field[3] ? -int'(field[2:0]) : int'(field[2:0]);
    endfunction

    // Wait for the next comparator decision and return it. The comparator is
    // clocked while clk_conv and comp_en are high, and its output is settled
    // when clk_conv falls, so the input can change then for the next one.
    task automatic decision(output bit above);
        do @(posedge clk); while (comp_en !== 1'b1);
        @(negedge clk);
        above = (dec === 1'b1);
        decisions++;
    endtask

    // Find the input at which the comparator flips, one decision a step, while
    // the controller holds the code in its check votes. The window around the
    // plant is bisected first; an end that never flips is widened outward,
    // doubling, before the bisection goes on. A decision of 1 means the
    // comparator saw inp above inn, so the trip point lies below that input.
    task automatic trip_point(input real centre_mv, output real trip_mv, output bit ok);
        real low_mv, high_mv, test_mv, reach_mv;
        bit above, seen_above, seen_below;
        low_mv = centre_mv - SpanMv;
        high_mv = centre_mv + SpanMv;
        seen_above = 1'b0;
        seen_below = 1'b0;
        test_mv = centre_mv;
        vd = vd_code(test_mv);
        @(negedge clk);
        for (int i = 0; i < Steps; i++) begin
            decision(above);
            if (above) begin
                high_mv = test_mv;
                seen_above = 1'b1;
            end else begin
                low_mv = test_mv;
                seen_below = 1'b1;
            end
            test_mv = (low_mv + high_mv) / 2.0;
            vd = vd_code(test_mv);
        end

        // widen an end that was never crossed
        reach_mv = 2.0 * SpanMv;
        for (int i = 0; i < WidenLimit && !(seen_above && seen_below); i++) begin
            test_mv = seen_above ? centre_mv - reach_mv : centre_mv + reach_mv;
            vd = vd_code(test_mv);
            decision(above);
            if (above) begin
                high_mv = test_mv;
                seen_above = 1'b1;
            end else begin
                low_mv = test_mv;
                seen_below = 1'b1;
            end
            reach_mv = 2.0 * reach_mv;
        end
        ok = seen_above && seen_below;
        while (ok && high_mv - low_mv > 2.0 * SpanMv / (1 << Steps) + 1e-6) begin
            test_mv = (low_mv + high_mv) / 2.0;
            vd = vd_code(test_mv);
            decision(above);
            if (above) high_mv = test_mv;
            else low_mv = test_mv;
        end
        trip_mv = (low_mv + high_mv) / 2.0;
    endtask

    // Read the plant list: one plant a line, its offset in mV and 1 where it
    // lies inside the trim range
    task automatic read_plants(output bit ok);
        integer file, count, flag;
        real value;
        string line;
        ok = 1'b0;
        file = $fopen("agree_plants.txt", "r");
        if (file == 0) begin
            $display("error: agree_plants.txt cannot be read");
            return;
        end
        while (!$feof(file) && plants < PlantLimit) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            count = $sscanf(line, "%f %d", value, flag);
            if (count != 2 || (flag != 0 && flag != 1)) begin
                $display("error: garbled plant line: %s", line);
                $fclose(file);
                return;
            end
            plant_mv[plants] = value;
            in_range[plants] = flag;
            plants++;
        end
        $fclose(file);
        ok = (plants > 0);
        if (!ok) $display("error: no plants in agree_plants.txt");
    endtask

    // Reset with check low, the plant already at the input, then run the search
    task automatic run_plant(input integer k);
        integer clocks;
        real trip_mv;
        bit ok;
        @(posedge clk);
        rst_n = 1'b0;
        check = 1'b0;
        vd = vd_code(plant_mv[k]);
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        clocks = 0;
        while (!(cal_done || cal_sat) && clocks < ClockLimit) begin
            @(negedge clk);
            clocks++;
        end
        search_clocks[k] = clocks;
        $display("plant %0d: planted %0.4f mV, done_clocks %0d, cal_done %0d, cal_sat %0d, coarse %0d, fine %0d",
                 k, plant_mv[k], clocks, cal_done, cal_sat, signed_code(code[7:4]), signed_code(code[3:0]));
        if (!in_range[k]) return;

        // residual at the final code, check high
        repeat (3) @(posedge clk);
        check = 1'b1;
        trip_point(plant_mv[k], trip_mv, ok);
        resolved[k] = ok;
        residual_mv[k] = plant_mv[k] - trip_mv;
        if (ok)
            $display("plant %0d: residual %0.4f mV", k, residual_mv[k]);
        else
            $display("error: plant %0d: residual not bracketed", k);
    endtask

    initial begin
        bit ok;
        rst_n = 1'b0;
        check = 1'b0;
        vd = vd_code(0.0);
        read_plants(ok);
        if (ok) begin
            for (int k = 0; k < plants && decisions <= DecisionLimit; k++)
                run_plant(k);
            if (decisions > DecisionLimit)
                $display("error: more than %0d decisions", DecisionLimit);
            $display("agree loop used %0d decisions", decisions);
        end
        repeat (2) @(posedge clk);
        finished = 1'b1;
    end
endmodule
