// DC input sequence of the dc and power benches
`timescale 1ns/1ps
module dc_loop (
    input  logic [13:0] sense,   // {clk_conv, cal_done, cal_sat, valid, data[9:0]}
    output logic [23:0] drive    // {finished, rst_n, check, cm[1:0], window, vd[17:0]}
);
    localparam int VdZero = 131072;
    localparam real StepMv = 0.01;
    localparam real LsbMv = 1000.0 / 512.0;   // vref / 512
    localparam int Codes = 8;

    logic clk, cal_done, cal_sat, valid;
    logic [9:0] data;
    logic rst_n, check, window;
    logic finished = 1'b0;
    logic [1:0] cm;
    logic [17:0] vd;

    assign {clk, cal_done, cal_sat, valid, data} = sense;
    assign drive = {finished, rst_n, check, cm, window, vd};

    // bin centres: 1.5 LSB from each major transition, and near both ends
    int codes [Codes] = '{8, 254, 257, 510, 513, 766, 769, 1015};

    function automatic logic [17:0] vd_code(input real mv);
        vd_code = 18'(VdZero + $rtoi(mv / StepMv + (mv >= 0 ? 0.5 : -0.5)));
    endfunction

    function automatic real centre_mv(input int code);
        centre_mv = (code - 511.5) * LsbMv;
    endfunction

    int worst;
    int inputs;
    logic worst_printed = 1'b0;

    initial begin
        int error;
        rst_n = 1'b0;
        check = 1'b0;
        cm = 2'd0;
        window = 1'b0;
        vd = vd_code(0.0);
        worst = 0;
        // the power bench stops after the fifth code
        if (!$value$plusargs("inputs=%d", inputs)) inputs = Codes;

        // calibrate with the inputs shorted
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        $display("dc_loop: calibrating");
        wait (cal_done || cal_sat);
        $display("cal_sat_flag = %0d", cal_sat);

        // one conversion for each input, the next input set as each code arrives
        vd = vd_code(centre_mv(codes[0]));
        for (int i = 0; i < inputs; i++) begin
            @(posedge valid);
            @(negedge clk);
            error = int'(data) - codes[i];
            if (error < 0) error = -error;
            if (error > worst) worst = error;
            $display("dc_loop: input %0d: code %0d expected %0d", i, data, codes[i]);
            $display("code_%0d = %0d", codes[i], data);
            // power window: the four conversions after the first
            if (i == 0) window = 1'b1;
            if (i == 4) window = 1'b0;
            if (i + 1 < inputs) vd = vd_code(centre_mv(codes[i + 1]));
        end
        $display("max_error_lsb = %0d", worst);
        worst_printed = 1'b1;
        finished = 1'b1;
        $display("dc_loop: finished");
    end
endmodule
