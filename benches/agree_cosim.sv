// Controller and agree bench loop in one d_cosim instance
`timescale 1ns/1ps

// ngspice loads one Icarus simulation a process, so the bench loop shares the
// controller's. Its drive word follows the controller's two output words.
module agree_cosim (
    input  logic [4:0]  inputs,
    output logic [31:0] outputs_high,
    output logic [31:0] outputs_low,
    output logic [20:0] bench
);
    logic [63:0] controls;
    logic clk_conv, dec, comp_en;

    assign controls = {outputs_high, outputs_low};
    assign clk_conv = inputs[0];
    assign dec = inputs[4];
    assign comp_en = controls[61];

    katsar_cosim controller (.inputs, .outputs_high, .outputs_low);
    agree_loop loop (.sense({clk_conv, dec, comp_en, controls[3], controls[2], controls[0], controls[1]}),
                     .code(controls[22:15]), .drive(bench));
endmodule
