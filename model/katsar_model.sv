// katsar real-number model
`timescale 1ns/1ps

module katsar_model;

    localparam real VREF = 1.0;
    localparam real VCM = 0.5;
    localparam real CONV_HALF_PERIOD = 312.5;
    localparam real SAMPLE_PERIOD = 10000.0;
    localparam real SAMPLE_HIGH = 2500.0;
    localparam real DECISION_DELAY = 20.0;
    localparam int CAL_CLOCK_LIMIT = 1000;
    localparam int COMMON_MODES = 3;
    localparam int CM_STEP_MV = 250;
    localparam int P = 0, N = 1;
    localparam int OFFSET = 0, COARSE = 1, FINE = 2;

    // parameters from the file
    real weight [2][9];
    bit  weight_known [2][9];
    real top [2];
    bit  top_known [2];
    real level_mv [3][15][COMMON_MODES];
    bit  level_known [3][15][COMMON_MODES];
    real noise_mv, ktc_uv;
    bit  noise_known, ktc_known;

    // plusargs
    string params_path, mode, record_path;
    integer seed = 1;
    real plant_mv = 0.0;
    integer votes = 5;
    integer tone_bin = 0;
    integer tone_samples = 0;
    real amplitude = 0.0;

    // controller
    logic       clk_conv = 1'b0;
    logic       clk_sample = 1'b0;
    logic       rst_n = 1'b0;
    logic       check = 1'b0;
    logic       dec = 1'b0;
    logic       sample_en, track, comp_en;
    logic [8:0] dac_p, dac_n;
    logic [6:0] trim_cp, trim_cn;
    logic [2:0] trim_fp, trim_fn;
    logic [7:0] trim_code;
    logic [9:0] data;
    logic       valid, cal_done, cal_sat, check_sign, check_valid;

    katsar_ctrl ctrl (.*);

    // Clocks as the converter benches drive them
    initial begin
        #(CONV_HALF_PERIOD);
        forever begin
            clk_conv = 1'b1;
            #(CONV_HALF_PERIOD);
            clk_conv = 1'b0;
            #(CONV_HALF_PERIOD);
        end
    end

    initial begin
        #(CONV_HALF_PERIOD + SAMPLE_PERIOD);
        forever begin
            clk_sample = 1'b1;
            #(SAMPLE_HIGH);
            clk_sample = 1'b0;
            #(SAMPLE_PERIOD - SAMPLE_HIGH);
        end
    end

    // Read the parameter file
    function automatic int common_mode_index(input integer cm);
        for (int i = 0; i < COMMON_MODES; i++)
            if (i * CM_STEP_MV == cm) return i;
        return -1;
    endfunction

    function automatic int half_index(input string half);
        if (half == "p") return P;
        if (half == "n") return N;
        return -1;
    endfunction

    task automatic read_params(input string path);
        integer handle, count, number, bit_index, code, cm, cm_index, half, kind;
        bit missing;
        string line, keyword, half_name, extra;
        real value;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: cannot open parameter file %s", path);
        number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            number++;
            keyword = "";
            count = $sscanf(line, "%s", keyword);
            if (count <= 0 || keyword.len() == 0 || keyword[0] == "#") continue;

            if (keyword == "weight") begin
                count = $sscanf(line, "%s %s %d %f %s", keyword, half_name, bit_index, value, extra);
                half = half_index(half_name);
                if (count != 4 || half < 0 || bit_index < 0 || bit_index > 8 || value <= 0.0)
                    $fatal(1, "model: line %0d of %s is not a weight: %s", number, path, line);
                if (weight_known[half][bit_index]) $fatal(1, "model: line %0d repeats a weight", number);
                weight[half][bit_index] = value;
                weight_known[half][bit_index] = 1'b1;
            end else if (keyword == "top") begin
                count = $sscanf(line, "%s %s %f %s", keyword, half_name, value, extra);
                half = half_index(half_name);
                if (count != 3 || half < 0 || value < 0.0)
                    $fatal(1, "model: line %0d of %s is not a top-plate figure: %s", number, path, line);
                if (top_known[half]) $fatal(1, "model: line %0d repeats a top-plate figure", number);
                top[half] = value;
                top_known[half] = 1'b1;
            end else if (keyword == "offset") begin
                count = $sscanf(line, "%s %d %f %s", keyword, cm, value, extra);
                cm_index = common_mode_index(cm);
                if (count != 3 || cm_index < 0)
                    $fatal(1, "model: line %0d of %s is not an offset: %s", number, path, line);
                if (level_known[OFFSET][7][cm_index]) $fatal(1, "model: line %0d repeats an offset", number);
                level_mv[OFFSET][7][cm_index] = value;
                level_known[OFFSET][7][cm_index] = 1'b1;
            end else if (keyword == "coarse" || keyword == "fine") begin
                count = $sscanf(line, "%s %d %d %f %s", keyword, code, cm, value, extra);
                cm_index = common_mode_index(cm);
                kind = (keyword == "coarse") ? COARSE : FINE;
                if (count != 4 || code < -7 || code > 7 || cm_index < 0)
                    $fatal(1, "model: line %0d of %s is not a trim level: %s", number, path, line);
                if (level_known[kind][code + 7][cm_index]) $fatal(1, "model: line %0d repeats a trim level", number);
                level_mv[kind][code + 7][cm_index] = value;
                level_known[kind][code + 7][cm_index] = 1'b1;
            end else if (keyword == "noise_mv") begin
                count = $sscanf(line, "%s %f %s", keyword, value, extra);
                if (count != 2 || value < 0.0 || noise_known)
                    $fatal(1, "model: line %0d of %s is not a single noise figure: %s", number, path, line);
                noise_mv = value;
                noise_known = 1'b1;
            end else if (keyword == "ktc_uv") begin
                count = $sscanf(line, "%s %f %s", keyword, value, extra);
                if (count != 2 || value < 0.0 || ktc_known)
                    $fatal(1, "model: line %0d of %s is not a single kT/C figure: %s", number, path, line);
                ktc_uv = value;
                ktc_known = 1'b1;
            end else begin
                $fatal(1, "model: line %0d of %s is not understood: %s", number, path, line);
            end
        end
        $fclose(handle);

        // A file without any weight or top-plate line describes an ideal
        // array, as a bench that models the comparator alone writes it; a
        // partial set is an error.
        if (!top_known[P] && !top_known[N]) begin
            missing = 1'b1;
            for (int k = 0; k < 9; k++)
                if (weight_known[P][k] || weight_known[N][k]) missing = 1'b0;
            if (missing) begin
                for (int k = 0; k < 9; k++) begin
                    weight[P][k] = 2.0 ** k;
                    weight[N][k] = 2.0 ** k;
                    weight_known[P][k] = 1'b1;
                    weight_known[N][k] = 1'b1;
                end
                top = '{1.0, 1.0};
                top_known = '{1'b1, 1'b1};
                $display("model: no weights in %s, the array is taken as ideal", path);
            end
        end
        for (int k = 0; k < 9; k++)
            if (!weight_known[P][k] || !weight_known[N][k]) $fatal(1, "model: weight of bit %0d is missing", k);
        if (!top_known[P] || !top_known[N]) $fatal(1, "model: a top-plate figure is missing");
        if (!(level_known[OFFSET][7][0] || level_known[OFFSET][7][1] || level_known[OFFSET][7][2]))
            $fatal(1, "model: no offset line");
        if (!noise_known) $fatal(1, "model: noise_mv is missing");
        if (!ktc_known) $fatal(1, "model: ktc_uv is missing");
    endtask

    // Interpolate a level linearly between the common modes given for it,
    // held flat outside them
    function automatic real over_common_mode(input int kind, input integer code, input real cm_mv);
        int low, high;
        low = -1;
        high = -1;
        for (int i = 0; i < COMMON_MODES; i++) begin
            if (level_known[kind][code + 7][i]) begin
                if (i * CM_STEP_MV <= cm_mv || low < 0) low = i;
                if (high < 0 && i * CM_STEP_MV >= cm_mv) high = i;
            end
        end
        if (low < 0 && kind == COARSE) $fatal(1, "model: coarse code %0d is missing from the parameter file", code);
        if (low < 0) $fatal(1, "model: fine code %0d is missing from the parameter file", code);
        if (high < 0 || high == low || low * CM_STEP_MV >= cm_mv) return level_mv[kind][code + 7][low];
        return level_mv[kind][code + 7][low] + (cm_mv - low * CM_STEP_MV) / ((high - low) * CM_STEP_MV)
               * (level_mv[kind][code + 7][high] - level_mv[kind][code + 7][low]);
    endfunction

    // Offset that a decision sees at the code in use. The sign convention is
    // that of the offset and trim benches, where the offset is minus the input
    // trip point, so a positive offset decides as if vinp - vinn were larger.
    function automatic real offset_at(input real cm_mv, input integer coarse, input integer fine);
        return over_common_mode(OFFSET, 0, cm_mv) + over_common_mode(COARSE, coarse, cm_mv)
               + over_common_mode(FINE, fine, cm_mv) + plant_mv;
    endfunction

    function automatic integer coarse_code();
        return trim_code[7] ? -int'(trim_code[6:4]) : int'(trim_code[6:4]);
    endfunction

    function automatic integer fine_code();
        return trim_code[3] ? -int'(trim_code[2:0]) : int'(trim_code[2:0]);
    endfunction

    // Seeded draw of a unit normal
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Units of one half switched to vss, and its whole capacitance
    function automatic real switched(input int half, input logic [8:0] bits);
        real total = 0.0;
        for (int k = 0; k < 9; k++)
            if (bits[k]) total += weight[half][k];
        return total;
    endfunction

    function automatic real total_units(input int half);
        real total = top[half];
        for (int k = 0; k < 9; k++) total += weight[half][k];
        return total;
    endfunction

    // Input: shorted at vcm for calibration, a coherent tone for conversions
    bit  tone_on = 1'b0;
    real tone_hz = 0.0;

    function automatic real input_differential(input real time_ns);
        if (!tone_on) return 0.0;
        return amplitude * $sin(2.0 * 3.14159265358979 * tone_hz * time_ns * 1.0e-9);
    endfunction

    // Sampling: the top plates track while the sample phase is high and hold
    // at its falling edge, with kT/C noise on each side. A phase shorter than
    // 50 ns is ignored: at a vote's first step clk_conv falls in the same
    // instant as track, and a real bootstrapped switch does not follow that.
    wire sample_phase = (clk_sample && sample_en) || (!clk_conv && track);
    real phase_start = 0.0;
    real held [2] = '{VCM, VCM};
    logic [8:0] held_dac_p = '0, held_dac_n = '0;

    always @(posedge sample_phase) phase_start = $realtime;

    always @(negedge sample_phase) if ($realtime - phase_start >= 50.0) begin
        real differential;
        differential = input_differential($realtime);
        held[P] = VCM + 0.5 * differential + ktc_uv * 1.0e-6 * $sqrt(0.5) * normal();
        held[N] = VCM - 0.5 * differential + ktc_uv * 1.0e-6 * $sqrt(0.5) * normal();
        held_dac_p = dac_p;
        held_dac_n = dac_n;
    end

    // Top plates: charge conservation over the weighed bits, the dummy and the
    // top-plate parasitic
    function automatic real top_voltage(input int half, input logic [8:0] bits, input logic [8:0] held_bits);
        return held[half] - VREF * (switched(half, bits) - switched(half, held_bits)) / total_units(half);
    endfunction

    // Comparator: one decision a clock edge while enabled. With votes=1 the
    // noise of a vote's first decision is kept for its other four, so that
    // the unchanged majority returns that one decision.
    real vote_noise_mv = 0.0;

    always @(posedge clk_conv) if (comp_en) begin
        real top_p, top_n, cm_mv, difference_mv, noise_now;
        top_p = top_voltage(P, dac_p, held_dac_p);
        top_n = top_voltage(N, dac_n, held_dac_n);
        cm_mv = 500.0 * (top_p + top_n);
        difference_mv = 1000.0 * (top_p - top_n);
        if (votes == 1 && ctrl.voting && ctrl.step != 4'd2) begin
            noise_now = vote_noise_mv;
        end else begin
            noise_now = noise_mv * normal();
            vote_noise_mv = noise_now;
        end
        #(DECISION_DELAY) dec = (difference_mv + offset_at(cm_mv, coarse_code(), fine_code()) + noise_now) > 0.0;
    end

    // Common mode of the votes: both 256-unit bits at vss, inputs at vcm
    function automatic real vote_common_mode_mv();
        return 500.0 * (2.0 * VCM - VREF * (weight[P][8] / total_units(P) + weight[N][8] / total_units(N)));
    endfunction

    // Codes out of conversions
    integer record_handle = 0;
    integer converted = 0;

    always @(posedge valid) if (tone_on) begin
        $fwrite(record_handle, "%0d\n", data);
        converted++;
    end

    initial begin
        integer done_clocks;
        real residual;

        // plusargs
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: +params=FILE is missing");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model: +mode=cal|tone is missing");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("plant_mv=%f", plant_mv));
        void'($value$plusargs("votes=%d", votes));
        if (votes != 1 && votes != 5) $fatal(1, "model: +votes must be 1 or 5");
        if (mode != "cal" && mode != "tone") $fatal(1, "model: unknown mode %s", mode);
        if (mode == "tone") begin
            if (!$value$plusargs("bin=%d", tone_bin) || !$value$plusargs("samples=%d", tone_samples)
                || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("record=%s", record_path))
                $fatal(1, "model: tone mode needs +bin, +samples, +amplitude and +record");
            if (tone_samples < 8 || tone_bin < 1 || 2 * tone_bin >= tone_samples || amplitude <= 0.0)
                $fatal(1, "model: tone of bin %0d in %0d samples at %f V is not valid", tone_bin, tone_samples, amplitude);
        end
        read_params(params_path);

        // Release reset with check low, so that the search starts
        repeat (2) @(posedge clk_conv);
        rst_n = 1'b1;
        done_clocks = 0;
        while (!(cal_done || cal_sat) && done_clocks < CAL_CLOCK_LIMIT) begin
            @(negedge clk_conv);
            done_clocks++;
        end
        if (!(cal_done || cal_sat)) $fatal(1, "model: no calibration flag after %0d clocks", CAL_CLOCK_LIMIT);

        residual = offset_at(vote_common_mode_mv(), coarse_code(), fine_code());
        $display("cal_done = %0d", cal_done);
        $display("cal_sat = %0d", cal_sat);
        $display("done_clocks = %0d", done_clocks);
        $display("coarse_code = %0d", coarse_code());
        $display("fine_code = %0d", fine_code());
        $display("residual_mv = %0.4f", residual);

        // Convert the tone, one record line a conversion
        if (mode == "tone") begin
            record_handle = $fopen(record_path, "w");
            if (record_handle == 0) $fatal(1, "model: cannot write %s", record_path);
            tone_hz = tone_bin * 1.0e9 / (SAMPLE_PERIOD * tone_samples);
            tone_on = 1'b1;
            for (int clocks = 0; converted < tone_samples; clocks++) begin
                if (clocks > 16 * tone_samples + 100)
                    $fatal(1, "model: %0d of %0d conversions after %0d clocks", converted, tone_samples, clocks);
                @(negedge clk_conv);
            end
            $fclose(record_handle);
            $display("model: %0d codes written to %s", converted, record_path);
        end
        $finish;
    end

endmodule
