// Controller and dc bench loop in one d_cosim instance
`timescale 1ns/1ps

// ngspice loads one Icarus simulation a process, so the bench loop shares the
// controller's. Its drive word follows the controller's two output words.
module dc_cosim (
    input  logic [4:0]  inputs,
    output logic [31:0] outputs_high,
    output logic [31:0] outputs_low,
    output logic [23:0] bench
);
    logic [63:0] controls;
    logic clk_conv;

    assign controls = {outputs_high, outputs_low};
    assign clk_conv = inputs[0];

    katsar_cosim controller (.inputs, .outputs_high, .outputs_low);
    dc_loop loop (.sense({clk_conv, controls[3], controls[2], controls[4], controls[14:5]}), .drive(bench));
endmodule
