// katsar controller for d_cosim
`timescale 1ns/1ps

// The ports are grouped into vectors because Verilator's d_cosim wrapper
// reorders single ports. The outputs take two words because the Icarus shim
// of d_cosim passes at most 32 bits a port. The d_cosim node lists follow the
// concatenations below, most significant bit first, outputs_high ahead.
module katsar_cosim (
    input  logic [4:0]  inputs,
    output logic [31:0] outputs_high,
    output logic [31:0] outputs_low
);

    logic       clk_conv;
    logic       clk_sample;
    logic       rst_n;
    logic       check;
    logic       dec;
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

    assign {dec, check, rst_n, clk_sample, clk_conv} = inputs;

    assign {outputs_high, outputs_low} = {sample_en, track, comp_en, dac_p, dac_n, trim_cp, trim_cn,
                                          trim_fp, trim_fn, trim_code, data, valid, cal_done, cal_sat,
                                          check_sign, check_valid};

    katsar_ctrl ctrl (.*);

endmodule
