// SAR register and DAC drive
`timescale 1ns/1ps

module katsar_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       voting,
    input  logic       converting,
    input  logic [3:0] step,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [9:0] data,
    output logic       valid
);

    localparam logic [8:0] MSB_ONLY = 9'h100;

    logic finished;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac_p    <= '0;
            dac_n    <= '0;
            data     <= '0;
            finished <= 1'b0;
            valid    <= 1'b0;
        end else begin
            finished <= 1'b0;
            valid    <= finished;

            // Register a decision and switch the higher side down
            if (converting) begin
                data[4'd9 - step] <= dec;
                if (step == 4'd9) begin
                    dac_p    <= '0;
                    dac_n    <= '0;
                    finished <= 1'b1;
                end else if (dec) begin
                    dac_p[4'd8 - step] <= 1'b1;
                end else begin
                    dac_n[4'd8 - step] <= 1'b1;
                end
            end

            // Drop both top plates to the final-bit common mode for a vote
            if (voting) begin
                if (step == 4'd0) begin
                    dac_p <= MSB_ONLY;
                    dac_n <= MSB_ONLY;
                end else if (step == 4'd6) begin
                    dac_p <= '0;
                    dac_n <= '0;
                end
            end
        end
    end

endmodule
