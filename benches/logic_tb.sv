// Controller testbench
`timescale 1ns/1ps

module logic_tb;

    // Clocks and scale
    localparam real PERIOD      = 625.0;
    localparam real LSB_MV      = 1000.0 / 512.0;
    localparam real VREF_MV     = 1000.0;
    localparam int  SLOTS       = 16;
    localparam int  HIGH_SLOTS  = 4;
    localparam int  CLOCK_LIMIT = 256;
    localparam int  WAIT_LIMIT  = 320;

    // Reset is released 100 ns into the high phase unless a case sets
    // another time, and the first vote period follows the third falling
    // edge after rst_n rises
    localparam real RELEASE_NS    = PERIOD / 2.0 + 100.0;
    localparam int  RELEASE_EDGES = 3;

    // Trim tables
    localparam int  NOMINAL     = 0;
    localparam int  COMPRESSIVE = 1;
    localparam real COARSE_MV   = 5.6;
    localparam real FINE_MV     = 0.7;
    localparam real NVT_MV      = 35.0;

    // The compressive table has an input device of width 1, coarse devices
    // sized for equal 6.35 mV steps with the fine devices off, and fine units
    // of 0.022. Its range is 45.9 mV, and between coarse 6 and 7 the overlap is
    // under one step of the bottom fine level, so the sweep must reach its end.
    localparam real DESIGN_STEP_MV = 6.35;
    localparam real FINE_UNIT      = 0.022;

    logic       clk_conv   = 1'b0;
    logic       clk_sample = 1'b0;
    logic       rst_n      = 1'b1;
    logic       check      = 1'b0;
    logic       dec        = 1'b0;
    logic       sample_en;
    logic       track;
    logic       comp_en;
    logic [8:0] dac_p;
    logic [8:0] dac_n;
    logic [6:0] trim_cp;
    logic [6:0] trim_cn;
    logic [2:0] trim_fp;
    logic [2:0] trim_fn;
    logic [7:0] trim_code;
    logic [9:0] data;
    logic       valid;
    logic       cal_done;
    logic       cal_sat;
    logic       check_sign;
    logic       check_valid;

    katsar_ctrl dut (.*);

    // Case settings
    int    table_kind   = NOMINAL;
    real   offset_mv    = 0.0;
    bit    flips_on     = 1'b0;
    int    sample_phase = 0;
    string case_name    = "reset test";
    int    case_errors  = 0;
    bit    monitor_on   = 1'b0;
    bit    hold_code_zero = 1'b0;
    real   release_ns     = RELEASE_NS;
    int    seed         = 1;

    // Results
    int failures          = 0;
    int saturation_misses = 0;
    int reset_unknowns    = 0;
    int cases_run         = 0;
    int cases_failed      = 0;
    int longest_search    = 0;
    int conversions_seen  = 0;

    task automatic fail(input string reason);
        case_errors++;
        if (case_errors <= 3)
            $display("FAIL %s: %s", case_name, reason);
    endtask

    // Conversion clock
    always #(PERIOD / 2.0) clk_conv = ~clk_conv;

    // Sample clock, four periods high from a rising edge of clk_conv unless
    // a case sets another high time
    int rise_count = 0;
    int slot       = 0;
    int high_slots = HIGH_SLOTS;

    always @(posedge clk_conv) begin
        rise_count++;
        slot = (rise_count + sample_phase) % SLOTS;
        clk_sample = (slot < high_slots);
    end

    // Input values, bin centres and both overloads
    real vin_list[10];
    real vin_mv   = 0.0;
    real held_mv  = 0.0;
    int  vin_index = 0;

    initial begin
        vin_list[0] = (8    - 511.5) * LSB_MV;
        vin_list[1] = (254  - 511.5) * LSB_MV;
        vin_list[2] = (257  - 511.5) * LSB_MV;
        vin_list[3] = (510  - 511.5) * LSB_MV;
        vin_list[4] = (513  - 511.5) * LSB_MV;
        vin_list[5] = (766  - 511.5) * LSB_MV;
        vin_list[6] = (769  - 511.5) * LSB_MV;
        vin_list[7] = (1015 - 511.5) * LSB_MV;
        vin_list[8] = 1100.0;
        vin_list[9] = -1100.0;
    end

    always @(posedge clk_sample) begin
        vin_index = (vin_index + 1) % 10;
        vin_mv = vin_list[vin_index];
    end

    // Top plates follow the input while a switch is closed. The inputs are
    // shorted while check is high and during every vote.
    always @(track or clk_conv or sample_en or clk_sample or check or vin_mv)
        if ((track && !clk_conv) || (sample_en && clk_sample))
            held_mv = (sample_en && !check) ? vin_mv : 0.0;

    // Trim tables
    function automatic real cumulative_width(input int count);
        return $exp(count * DESIGN_STEP_MV / NVT_MV) - 1.0;
    endfunction

    function automatic real code_trim(input int coarse, input int fine);
        real wp;
        real wn;
        if (table_kind == NOMINAL)
            return COARSE_MV * coarse + FINE_MV * fine;
        wp = 1.0;
        wn = 1.0;
        if (coarse > 0) wp += cumulative_width(coarse);
        if (coarse < 0) wn += cumulative_width(-coarse);
        if (fine > 0)   wp += FINE_UNIT * fine;
        if (fine < 0)   wn += FINE_UNIT * (-fine);
        return NVT_MV * $ln(wp / wn);
    endfunction

    // Trim seen on the enable pins, device by device
    function automatic real pin_trim();
        real wp;
        real wn;
        if (table_kind == NOMINAL)
            return COARSE_MV * ($countones(trim_cp) - $countones(trim_cn)) +
                   FINE_MV * (int'(trim_fp) - int'(trim_fn));
        wp = 1.0 + FINE_UNIT * trim_fp;
        wn = 1.0 + FINE_UNIT * trim_fn;
        for (int i = 0; i < 7; i++) begin
            if (trim_cp[i]) wp += cumulative_width(i + 1) - cumulative_width(i);
            if (trim_cn[i]) wn += cumulative_width(i + 1) - cumulative_width(i);
        end
        return NVT_MV * $ln(wp / wn);
    endfunction

    function automatic real largest_fine_step();
        real largest;
        real step;
        largest = 0.0;
        for (int k = -7; k <= 7; k++)
            for (int m = -7; m < 7; m++) begin
                step = code_trim(k, m + 1) - code_trim(k, m);
                if (step > largest) largest = step;
            end
        return largest;
    endfunction

    // Decode the pins into signed codes and check them against trim_code
    task automatic read_code(output int coarse, output int fine, output bit legal);
        int up;
        int down;
        logic [7:0] expected;
        up   = $countones(trim_cp);
        down = $countones(trim_cn);
        legal = (trim_cp == 7'((1 << up) - 1)) && (trim_cn == 7'((1 << down) - 1)) &&
                !(up != 0 && down != 0) && !(trim_fp != 0 && trim_fn != 0);
        coarse = up - down;
        fine   = int'(trim_fp) - int'(trim_fn);
        expected = {coarse < 0, 3'(coarse < 0 ? -coarse : coarse),
                    fine < 0,   3'(fine < 0 ? -fine : fine)};
        legal = legal && trim_code === expected;
    endtask

    // Comparator model, with an optional minority of flipped decisions in
    // each vote that the majority must reject
    logic [4:0] flip_table[16];
    logic [4:0] flip_mask = '0;
    int         vote_decisions[$];
    int         conv_decisions[$];
    real        comparator_input;
    bit         decision;

    int         flips_done = 0;

    initial begin
        int         n;
        logic [4:0] mask;
        n = 0;
        for (int i = 0; i < 32; i++) begin
            mask = i[4:0];
            if ($countones(mask) <= 2) begin
                flip_table[n] = mask;
                n++;
            end
        end
    end

    always @(posedge clk_conv) begin
        if (comp_en && rst_n) begin
            comparator_input = held_mv - VREF_MV * (real'(dac_p) - real'(dac_n)) / 512.0 +
                               offset_mv - pin_trim();
            decision = (comparator_input > 0.0);
            if (dac_p[8] && dac_n[8]) begin
                if (flips_on && vote_decisions.size() < 5 && flip_mask[vote_decisions.size()]) begin
                    decision = !decision;
                    flips_done++;
                end
                vote_decisions.push_back(decision);
            end else begin
                conv_decisions.push_back(decision);
            end
            dec <= #20 decision;
        end
    end

    // Tracking time before each falling edge of clk_sample
    real track_start       = 0.0;
    real last_fall_time    = -1.0e9;
    real last_fall_tracked = 0.0;
    bit  fall_pending      = 1'b0;
    real check_rise_time   = -1.0e9;
    real check_fall_time   = -1.0e9;
    real last_clock_fall   = 0.0;

    always @(posedge clk_sample) if (sample_en) track_start = $realtime;
    always @(posedge sample_en)  if (clk_sample) track_start = $realtime;

    always @(negedge clk_sample) begin
        last_fall_time    = $realtime;
        last_fall_tracked = sample_en ? $realtime - track_start : 0.0;
        fall_pending      = 1'b1;
    end

    always @(posedge check) check_rise_time = $realtime;
    always @(negedge check) check_fall_time = $realtime;

    function automatic bit check_quiet(input real since);
        real last_high;
        last_high = check ? $realtime : check_fall_time;
        return last_high < since;
    endfunction

    // Clock enables change only at falling edges
    always @(negedge clk_conv) last_clock_fall = $realtime;

    always @(comp_en or track or sample_en)
        if (rst_n && monitor_on && $realtime != last_clock_fall)
            fail("an enable changed away from a falling edge of clk_conv");

    // Edge monitor
    int         edge_count = 0;
    int         vote_pos = 0;
    int         conv_count = -1;
    int         valid_due = -1;
    int         vote_coarse = 0;
    int         vote_fine = 0;
    int         prev_coarse = 0;
    int         prev_fine = 0;
    bit         prev_sample_en = 1'b0;
    bit         prev_cal_done = 1'b0;
    bit         prev_cal_sat = 1'b0;
    bit         voted_since_sampling = 1'b1;
    bit         handed_over = 1'b0;
    logic [15:0] cal_phases = '0;
    logic [15:0] check_phases = '0;
    real        conv_effective = 0.0;
    int         expected_code = 0;
    logic [9:0] expected_bits = '0;

    task automatic reset_monitor();
        vote_pos = 0;
        conv_count = -1;
        valid_due = -1;
        vote_coarse = 0;
        vote_fine = 0;
        prev_coarse = 0;
        prev_fine = 0;
        prev_sample_en = 1'b0;
        prev_cal_done = 1'b0;
        prev_cal_sat = 1'b0;
        voted_since_sampling = 1'b1;
        handed_over = 1'b0;
        fall_pending = 1'b0;
        vote_decisions.delete();
        conv_decisions.delete();
    endtask

    task automatic finish_vote(input int coarse, input int fine);
        int ones;
        bit majority;
        ones = 0;
        foreach (vote_decisions[i]) ones += vote_decisions[i];
        majority = (ones >= 3);
        if (vote_decisions.size() != 5)
            fail($sformatf("vote with %0d decisions", vote_decisions.size()));
        if (check_valid) begin
            if (check_sign !== majority)
                fail("check_sign differs from the majority of the vote");
            if (coarse != vote_coarse || fine != vote_fine)
                fail("a check vote changed the trim code");
            if (!check && $realtime - check_fall_time > 10 * PERIOD)
                fail("check_valid without check");
        end else if (check && $realtime - check_rise_time >= 3 * PERIOD) begin
            fail("no check_valid after a vote with check high");
        end
    endtask

    task automatic start_conversion();
        conv_decisions.delete();
        if (!fall_pending || $realtime - last_fall_time > 3 * PERIOD)
            fail("conversion started with no recent falling edge of clk_sample");
        else if (last_fall_tracked < 2 * PERIOD - 0.001)
            fail($sformatf("conversion after %.2f tracked periods", last_fall_tracked / PERIOD));
        fall_pending = 1'b0;
        conv_effective = held_mv + offset_mv - pin_trim();
    endtask

    task automatic end_conversion();
        expected_code = $rtoi($floor(conv_effective / LSB_MV)) + 512;
        if (expected_code < 0) expected_code = 0;
        if (expected_code > 1023) expected_code = 1023;
        if (conv_decisions.size() != 10)
            fail($sformatf("conversion with %0d decisions", conv_decisions.size()));
        expected_bits = '0;
        foreach (conv_decisions[i])
            if (i < 10) expected_bits[9 - i] = conv_decisions[i];
        valid_due = edge_count + 1;
    endtask

    task automatic check_edge();
        int coarse;
        int fine;
        bit legal;
        bit ended;
        logic [8:0] expected_p;
        logic [8:0] expected_n;

        edge_count++;

        if ($isunknown({sample_en, track, comp_en, dac_p, dac_n, trim_cp, trim_cn, trim_fp,
                        trim_fn, trim_code, data, valid, cal_done, cal_sat, check_sign,
                        check_valid}))
            fail("an output is unknown");

        read_code(coarse, fine, legal);
        if (!legal)
            fail("trim enables and trim_code disagree or are not a legal code");

        // Vote results and flags
        ended = (vote_pos == 6);
        if (ended)
            finish_vote(coarse, fine);
        else if (check_valid)
            fail("check_valid away from the end of a vote");

        if (!ended && (coarse != prev_coarse || fine != prev_fine))
            fail("trim code changed away from the end of a vote");
        if (hold_code_zero && (coarse != 0 || fine != 0))
            fail("trim code left zero while check was held from reset");
        if ((prev_cal_done && !cal_done) || (prev_cal_sat && !cal_sat))
            fail("a calibration flag fell before reset");
        if (cal_done && cal_sat)
            fail("cal_done and cal_sat both high");

        // Vote periods
        if (track) begin
            if (vote_pos >= 0 && vote_pos < 6)
                fail("vote shorter than seven periods");
            if (conv_count >= 0 && conv_count < 9)
                fail("vote started inside a conversion");
            if (comp_en || sample_en || dac_p != 0 || dac_n != 0)
                fail("track period with the comparator, sampling or DAC active");
            if ((prev_cal_done || prev_cal_sat) && check_quiet($realtime - 4 * PERIOD))
                fail("vote after calibration with check low");
            vote_pos = 0;
            vote_coarse = coarse;
            vote_fine = fine;
            vote_decisions.delete();
            flip_mask = flip_table[$unsigned($random(seed)) % 16];
            voted_since_sampling = 1'b1;
        end else if (vote_pos >= 0 && vote_pos < 6) begin
            vote_pos++;
            if (dac_p != 9'h100 || dac_n != 9'h100 || sample_en || comp_en != (vote_pos >= 2))
                fail($sformatf("vote period %0d has the wrong outputs", vote_pos));
        end else begin
            vote_pos = -1;
        end

        // Conversion periods
        if (conv_count >= 0) begin
            conv_count++;
            if (conv_count < 10) begin
                expected_p = '0;
                expected_n = '0;
                for (int i = 0; i < conv_count && i < conv_decisions.size(); i++)
                    if (conv_decisions[i]) expected_p[8 - i] = 1'b1;
                    else expected_n[8 - i] = 1'b1;
                if (!comp_en || sample_en || track || dac_p != expected_p || dac_n != expected_n)
                    fail($sformatf("conversion period %0d has the wrong outputs", conv_count));
            end else begin
                if (comp_en || dac_p != 0 || dac_n != 0 || !(sample_en || track))
                    fail("conversion did not end after ten decisions");
                end_conversion();
                conv_count = -1;
            end
        end else if (vote_pos == -1) begin
            if (comp_en && !sample_en && prev_sample_en && dac_p == 0 && dac_n == 0) begin
                start_conversion();
                conv_count = 0;
            end else if (comp_en || track || !sample_en || dac_p != 0 || dac_n != 0) begin
                fail("idle outputs are wrong");
            end
        end

        // Falling edges of clk_sample that must start a conversion
        if (fall_pending && $realtime - last_fall_time > 3 * PERIOD) begin
            if (last_fall_tracked >= 3 * PERIOD + 0.001 && check_quiet(last_fall_time - 4 * PERIOD))
                fail($sformatf("no conversion after %.2f tracked periods",
                               last_fall_tracked / PERIOD));
            fall_pending = 1'b0;
        end

        // Code and strobe
        if (edge_count == valid_due) begin
            if (!valid) begin
                fail("valid missing in the second period after the last decision");
            end else begin
                conversions_seen++;
                if (data != expected_bits)
                    fail("data differs from the decisions");
                if (int'(data) != expected_code)
                    fail($sformatf("code %0d, expected %0d", data, expected_code));
            end
        end else if (valid) begin
            fail("valid without a finished conversion");
        end

        // Hand-over phase coverage
        if (sample_en && !prev_sample_en && voted_since_sampling) begin
            if (!handed_over) cal_phases[slot] = 1'b1;
            else check_phases[slot] = 1'b1;
            handed_over = 1'b1;
        end
        if (sample_en) voted_since_sampling = 1'b0;

        prev_coarse    = coarse;
        prev_fine      = fine;
        prev_sample_en = sample_en;
        prev_cal_done  = cal_done;
        prev_cal_sat   = cal_sat;
    endtask

    // The sequencer's own reset pin marks reset. It is read as the edge
    // arrives too, so that the edge that releases it is not taken for the
    // start of a vote.
    always @(negedge clk_conv) begin
        bit held;
        held = !dut.sequencer.rst_n;
        #1;
        if (held || !dut.sequencer.rst_n) begin
            reset_monitor();
            if (rst_n && monitor_on && (!track || comp_en || sample_en || dac_p != 0 || dac_n != 0 ||
                                        trim_code != 0 || data != 0 || valid || cal_done ||
                                        cal_sat || check_sign || check_valid))
                fail("outputs left their reset values before the controller left reset");
        end else if (monitor_on) begin
            check_edge();
        end
    end

    // Reset release at every register of the controller. A block may leave
    // reset only clear of the recovery and removal window of a falling edge,
    // or from a register clocked by that edge, after rst_n rose before it.
    // The window is wider than the kit's recovery time of a reset flip-flop.
    localparam real RECOVERY_NS = 1.0;
    real port_release_time = -1.0e9;
    real block_release_time[5];

    task automatic check_release(input int index, input string block);
        real phase;
        real distance;
        bit  from_edge;
        block_release_time[index] = $realtime;
        phase     = $realtime - PERIOD * $floor($realtime / PERIOD);
        distance  = phase < PERIOD - phase ? phase : PERIOD - phase;
        from_edge = distance < 1.0e-6 && port_release_time < $realtime - 1.0e-6;
        if (monitor_on && distance < RECOVERY_NS && !from_edge)
            fail($sformatf("%s leaves reset %.3f ns from a falling edge of clk_conv", block, distance));
    endtask

    always @(posedge dut.sequencer.rst_n)           check_release(0, "sequencer");
    always @(posedge dut.search.rst_n)              check_release(1, "search");
    always @(posedge dut.sar.rst_n)                 check_release(2, "SAR register");
    always @(posedge dut.sample_synchroniser.rst_n) check_release(3, "sample synchroniser");
    always @(posedge dut.check_synchroniser.rst_n)  check_release(4, "check synchroniser");

    // One case: reset, search, conversions, and optionally a check
    task automatic run_case(input string name, input int kind, input real offset, input int phase,
                            input bit check_at_reset, input int check_rounds, input bit flips);
        bit  beyond;
        int  clocks;
        int  pulses;
        int  votes;
        int  coarse;
        int  fine;
        bit  legal;
        int  earlier_count;
        int  edges;
        real residual;
        real step;

        case_name   = name;
        case_errors = 0;
        table_kind  = kind;
        offset_mv   = offset;
        flips_on    = flips;
        beyond      = offset > code_trim(7, 7) || offset < code_trim(-7, -7);

        // Reset, then release at the case's time after a falling edge
        rst_n = 1'b0;
        check = check_at_reset;
        repeat (2) @(negedge clk_conv);
        sample_phase = phase;
        if (release_ns > 0.0) #(release_ns);
        port_release_time = $realtime;
        rst_n = 1'b1;

        // Count the falling edges up to the first vote period
        edges = 0;
        while (track && edges < 6) begin
            @(negedge clk_conv);
            #2;
            edges++;
        end
        if (edges != RELEASE_EDGES && !(edges == RELEASE_EDGES - 1 && release_ns == 0.0))
            fail($sformatf("first vote %0d falling edges after the release", edges));
        if (block_release_time[1] != block_release_time[0] ||
            block_release_time[2] != block_release_time[0] ||
            block_release_time[3] != block_release_time[0] ||
            block_release_time[4] != block_release_time[0])
            fail("the blocks of the controller left reset apart");

        // Hold check from reset for four votes
        if (check_at_reset) begin
            hold_code_zero = 1'b1;
            pulses = 0;
            for (int n = 0; n < 60 && pulses < 4; n++) begin
                @(negedge clk_conv);
                #2;
                if (check_valid) begin
                    pulses++;
                    if (check_sign != (offset > 0.0))
                        fail("check_sign does not follow the planted offset");
                end
            end
            if (pulses < 4)
                fail("check votes missing after reset");
            @(posedge clk_conv);
            #100 check = 1'b0;
            hold_code_zero = 1'b0;
        end

        // Wait for the search, counting from the release
        clocks = check_at_reset ? 0 : edges;
        while (!(cal_done || cal_sat) && clocks < WAIT_LIMIT) begin
            @(negedge clk_conv);
            clocks++;
        end
        #2;
        if (clocks > longest_search) longest_search = clocks;
        read_code(coarse, fine, legal);

        if (beyond) begin
            if (!cal_sat) begin
                saturation_misses++;
                $display("MISS %s: offset %.2f mV did not raise cal_sat", name, offset);
            end
            if (cal_done)
                fail("cal_done beyond the trim range");
            if (cal_sat && (coarse != (offset > 0 ? 7 : -7) || fine != (offset > 0 ? 7 : -7)))
                fail($sformatf("cal_sat at code %0d/%0d", coarse, fine));
        end else if (!cal_done || cal_sat) begin
            fail($sformatf("search ended with cal_sat or not at all (cal_done %b, cal_sat %b, %0d periods)",
                           cal_done, cal_sat, clocks));
        end else begin
            residual = offset - code_trim(coarse, fine);
            if (clocks > CLOCK_LIMIT)
                fail($sformatf("search took %0d periods", clocks));
            if (residual > largest_fine_step() || residual < -largest_fine_step())
                fail($sformatf("residual %.3f mV at code %0d/%0d", residual, coarse, fine));
            if (offset > 0.0)
                step = fine < 7 ? code_trim(coarse, fine + 1) - code_trim(coarse, fine) : 0.0;
            else
                step = fine > -7 ? code_trim(coarse, fine) - code_trim(coarse, fine - 1) : 0.0;
            if ((offset > 0.0) != (residual > 0.0) || residual > step || residual < -step)
                fail($sformatf("code %0d/%0d is not the nearest level on the side of the first vote",
                               coarse, fine));
        end

        // Conversions after either flag
        earlier_count = conversions_seen;
        repeat (4 * SLOTS) @(negedge clk_conv);
        if (conversions_seen - earlier_count < 2)
            fail("conversions did not follow calibration");

        // Check the calibrated code, then hand back to conversion
        for (int round = 0; round < check_rounds; round++) begin
            @(posedge clk_conv);
            #150 check = 1'b1;
            votes = 1 + (phase + 5 * round) % SLOTS;
            pulses = 0;
            for (int n = 0; n < 20 + 7 * votes && pulses < votes; n++) begin
                @(negedge clk_conv);
                #2;
                if (check_valid) pulses++;
            end
            if (pulses < votes)
                fail("check votes missing after calibration");
            repeat ((phase + 3 * round) % 7) @(negedge clk_conv);
            @(posedge clk_conv);
            #200 check = 1'b0;
            earlier_count = conversions_seen;
            repeat (4 * SLOTS) @(negedge clk_conv);
            if (conversions_seen - earlier_count < 2)
                fail("conversions did not resume after check");
        end

        cases_run++;
        if (case_errors > 0) cases_failed++;
    endtask

    // Unknown outputs, by port
    string port_names[16] = '{"sample_en", "track", "comp_en", "dac_p", "dac_n", "trim_cp",
                              "trim_cn", "trim_fp", "trim_fn", "trim_code", "data", "valid",
                              "cal_done", "cal_sat", "check_sign", "check_valid"};

    function automatic logic [15:0] unknown_ports();
        return {$isunknown(check_valid), $isunknown(check_sign), $isunknown(cal_sat),
                $isunknown(cal_done), $isunknown(valid), $isunknown(data),
                $isunknown(trim_code), $isunknown(trim_fn), $isunknown(trim_fp),
                $isunknown(trim_cn), $isunknown(trim_cp), $isunknown(dac_n),
                $isunknown(dac_p), $isunknown(comp_en), $isunknown(track),
                $isunknown(sample_en)};
    endfunction

    task automatic start_group(input string name, output int run, output int failed);
        run    = cases_run;
        failed = cases_failed;
        $display("running %s", name);
    endtask

    task automatic end_group(input string name, input int run, input int failed);
        $display("%s: %0d cases, %0d failed", name, cases_run - run, cases_failed - failed);
    endtask

    // Each coarse code must reach at least one fine step, taken at the top of
    // the code below, under the highest level of that code
    task automatic check_table(input string name);
        real overlap;
        for (int k = 0; k < 7; k++)
            for (int s = -1; s <= 1; s += 2) begin
                overlap = s * (code_trim(s * k, s * 7) - code_trim(s * (k + 1), -s * 7));
                if (overlap < s * (code_trim(s * k, s * 7) - code_trim(s * k, s * 6))) begin
                    $display("FAIL %s table: coarse %0d and %0d overlap by %.3f mV only",
                             name, s * k, s * (k + 1), overlap);
                    failures++;
                end
            end
        $display("%s table: range %.2f to %.2f mV, largest fine step %.3f mV",
                 name, code_trim(-7, -7), code_trim(7, 7), largest_fine_step());
    endtask

    // Offsets midway between adjacent levels
    task automatic level_sweep(input string name, input int kind);
        real level;
        real next;
        real candidate;
        int  index;
        index = 0;
        for (int k = -7; k <= 7; k++)
            for (int m = -7; m <= 7; m++) begin
                level = code_trim(k, m);
                next  = 1.0e9;
                for (int k2 = -7; k2 <= 7; k2++)
                    for (int m2 = -7; m2 <= 7; m2++) begin
                        candidate = code_trim(k2, m2);
                        if (candidate > level + 1.0e-6 && candidate < next) next = candidate;
                    end
                // Skip repeated levels so that each gap is planted once
                if (next < 1.0e8) begin
                    bit first;
                    first = 1'b1;
                    for (int k2 = -7; k2 <= 7; k2++)
                        for (int m2 = -7; m2 <= 7; m2++)
                            if ((k2 * 15 + m2) < (k * 15 + m) &&
                                code_trim(k2, m2) > level - 1.0e-6 && code_trim(k2, m2) < level + 1.0e-6)
                                first = 1'b0;
                    if (first) begin
                        run_case($sformatf("%s level %0d/%0d midpoint %.3f mV", name, k, m,
                                           (level + next) / 2.0),
                                 kind, (level + next) / 2.0, index % SLOTS, 1'b0, 0, 1'b0);
                        index++;
                    end
                end
            end
    endtask

    task automatic table_cases(input string name, input int kind);
        int  run;
        int  failed;
        int  index;
        real boundary;
        real range_pos;
        real range_neg;

        table_kind = kind;
        check_table(name);
        range_pos = code_trim(7, 7);
        range_neg = code_trim(-7, -7);

        // Design review R1 cases
        start_group($sformatf("%s boundary cases", name), run, failed);
        index = 0;
        run_case($sformatf("%s +0.1 mV", name), kind, 0.1, 0, 1'b0, 0, 1'b0);
        run_case($sformatf("%s -0.1 mV", name), kind, -0.1, 1, 1'b0, 0, 1'b0);
        run_case($sformatf("%s +40 mV", name), kind, 40.0, 2, 1'b0, 0, 1'b0);
        run_case($sformatf("%s -40 mV", name), kind, -40.0, 3, 1'b0, 0, 1'b0);
        for (int k = 0; k <= 7; k++)
            for (int s = -1; s <= 1; s += 2)
                for (int d = -1; d <= 1; d += 2) begin
                    if (k < 7) begin
                        boundary = code_trim(s * k, s * 7);
                        run_case($sformatf("%s coarse %0d fine end %+.1f mV", name, s * k, 0.1 * d),
                                 kind, boundary + 0.1 * d, index % SLOTS, 1'b0, 0, 1'b0);
                        index++;
                    end
                    if (k > 0) begin
                        boundary = code_trim(s * k, 0);
                        run_case($sformatf("%s coarse %0d fine 0 %+.1f mV", name, s * k, 0.1 * d),
                                 kind, boundary + 0.1 * d, index % SLOTS, 1'b0, 0, 1'b0);
                        index++;
                    end
                end
        end_group($sformatf("%s boundary cases", name), run, failed);

        start_group($sformatf("%s level sweep", name), run, failed);
        level_sweep(name, kind);
        end_group($sformatf("%s level sweep", name), run, failed);

        // Beyond the trim range
        start_group($sformatf("%s beyond range", name), run, failed);
        run_case($sformatf("%s range +0.1 mV", name), kind, range_pos + 0.1, 4, 1'b0, 0, 1'b0);
        run_case($sformatf("%s range -0.1 mV", name), kind, range_neg - 0.1, 5, 1'b0, 0, 1'b0);
        run_case($sformatf("%s 1.2 range +", name), kind, 1.2 * range_pos, 6, 1'b0, 0, 1'b0);
        run_case($sformatf("%s 1.2 range -", name), kind, 1.2 * range_neg, 7, 1'b0, 0, 1'b0);
        run_case($sformatf("%s +100 mV", name), kind, 100.0, 8, 1'b0, 0, 1'b0);
        run_case($sformatf("%s -100 mV", name), kind, -100.0, 9, 1'b0, 0, 1'b0);
        end_group($sformatf("%s beyond range", name), run, failed);

        // Check held from reset
        start_group($sformatf("%s check from reset", name), run, failed);
        run_case($sformatf("%s check from reset +5 mV", name), kind, 5.0, 10, 1'b1, 0, 1'b0);
        run_case($sformatf("%s check from reset -5 mV", name), kind, -5.0, 11, 1'b1, 0, 1'b0);
        run_case($sformatf("%s check from reset +31 mV", name), kind, 31.0, 12, 1'b1, 1, 1'b0);
        run_case($sformatf("%s check from reset -31 mV", name), kind, -31.0, 13, 1'b1, 1, 1'b1);
        end_group($sformatf("%s check from reset", name), run, failed);

        // Seeded offsets with a minority of flipped decisions in every vote
        start_group($sformatf("%s flipped decisions", name), run, failed);
        for (int n = 0; n < 12; n++) begin
            real offset;
            offset = range_neg + (range_pos - range_neg) * ($unsigned($random(seed)) % 10000) / 10000.0;
            run_case($sformatf("%s flipped %.3f mV", name, offset), kind, offset, n % SLOTS,
                     1'b0, n % 3 == 0 ? 1 : 0, 1'b1);
        end
        end_group($sformatf("%s flipped decisions", name), run, failed);
    endtask

    initial begin
        logic [15:0] unknown;
        int          run;
        int          failed;
        real         releases[$];
        real         release_offsets[4] = '{3.3, -17.45, 31.0, -60.0};

        // Reset test: asynchronous reset with no clock edge, then after release
        #10 rst_n = 1'b0;
        #90 unknown = unknown_ports();
        repeat (3) @(negedge clk_conv);
        @(posedge clk_conv);
        #100 rst_n = 1'b1;
        repeat (20) @(negedge clk_conv);
        #2 unknown |= unknown_ports();
        for (int i = 0; i < 16; i++)
            if (unknown[i]) begin
                reset_unknowns++;
                $display("FAIL reset test: %s unknown", port_names[i]);
            end
        $display("reset test: %0d of 16 outputs unknown", reset_unknowns);

        monitor_on = 1'b1;
        table_cases("nominal", NOMINAL);
        table_cases("compressive", COMPRESSIVE);

        // Hand-over at every phase of clk_sample, after cal_done and after check
        start_group("hand-over sweep", run, failed);
        for (int phase = 0; phase < SLOTS; phase++) begin
            run_case($sformatf("hand-over phase %0d", phase), COMPRESSIVE, 3.3, phase,
                     1'b0, 3, 1'b0);
            run_case($sformatf("hand-over phase %0d negative", phase), NOMINAL, -17.45, phase,
                     1'b0, 3, 1'b0);
        end
        end_group("hand-over sweep", run, failed);

        // A square sample clock is low for only eight periods, fewer than the
        // ten decisions, and one high for twelve periods is low for four. The
        // sampling switches must stay open until the tenth decision is
        // registered, or the last decisions see the new input.
        start_group("long sample clock high time", run, failed);
        for (int high = SLOTS / 2; high <= 12; high += 4) begin
            high_slots = high;
            for (int phase = 0; phase < SLOTS; phase += 3)
                run_case($sformatf("sample clock high %0d periods, phase %0d", high, phase),
                         NOMINAL, 7.7, phase, 1'b0, 1, 1'b0);
        end
        high_slots = HIGH_SLOTS;
        end_group("long sample clock high time", run, failed);

        // Release reset across one period of clk_conv, at both edges and half
        // a nanosecond either side of the falling edge
        start_group("reset release sweep", run, failed);
        releases = '{0.0, 0.5, PERIOD / 2.0, PERIOD - 0.5};
        for (int n = 1; n < 25; n++) releases.push_back(25.0 * n);
        foreach (releases[i]) begin
            release_ns = releases[i];
            run_case($sformatf("reset released %.1f ns after a falling edge", release_ns),
                     i % 2 ? COMPRESSIVE : NOMINAL, release_offsets[i % 4], i % SLOTS,
                     i % 5 == 0, i % 3 == 0 ? 1 : 0, 1'b0);
        end
        release_ns = RELEASE_NS;
        end_group("reset release sweep", run, failed);

        if (cal_phases != 16'hffff) begin
            $display("FAIL hand-over coverage: calibration hand-over missed phases %016b", ~cal_phases);
            failures++;
        end
        if (check_phases != 16'hffff) begin
            $display("FAIL hand-over coverage: check hand-over missed phases %016b", ~check_phases);
            failures++;
        end

        if (flips_done == 0) begin
            $display("FAIL flipped decisions: the comparator model flipped none");
            failures++;
        end

        failures += cases_failed;
        $display("%0d cases run, %0d conversions checked, %0d decisions flipped, longest search %0d periods",
                 cases_run, conversions_seen, flips_done, longest_search);
        $display("failures = %0d", failures);
        $display("saturation_misses = %0d", saturation_misses);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
