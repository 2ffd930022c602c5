// katsar controller
`timescale 1ns/1ps

module katsar_ctrl (
    input  logic       clk_conv,
    input  logic       clk_sample,
    input  logic       rst_n,
    input  logic       check,
    input  logic       dec,
    output logic       sample_en,
    output logic       track,
    output logic       comp_en,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [6:0] trim_cp,
    output logic [6:0] trim_cn,
    output logic [2:0] trim_fp,
    output logic [2:0] trim_fn,
    output logic [7:0] trim_code,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_sat,
    output logic       check_sign,
    output logic       check_valid
);

    logic       rst_sync_n;
    logic       sample_sync;
    logic       check_sync;
    logic       voting;
    logic       converting;
    logic [3:0] step;
    logic       search_strobe;
    logic       vote;
    logic       search_finishing;
    logic       coarse_negative;
    logic [2:0] coarse_magnitude;
    logic       fine_negative;
    logic [2:0] fine_magnitude;

    // Release reset through two falling edges
    katsar_sync reset_synchroniser (
        .clk     (clk_conv),
        .rst_n   (rst_n),
        .async_in(1'b1),
        .sync_out(rst_sync_n)
    );

    // Synchronise the asynchronous inputs
    katsar_sync sample_synchroniser (
        .clk     (clk_conv),
        .rst_n   (rst_sync_n),
        .async_in(clk_sample),
        .sync_out(sample_sync)
    );

    katsar_sync check_synchroniser (
        .clk     (clk_conv),
        .rst_n   (rst_sync_n),
        .async_in(check),
        .sync_out(check_sync)
    );

    katsar_sequencer sequencer (
        .clk             (clk_conv),
        .rst_n           (rst_sync_n),
        .dec             (dec),
        .check_sync      (check_sync),
        .sample_sync     (sample_sync),
        .calibrated      (cal_done || cal_sat),
        .search_finishing(search_finishing),
        .track           (track),
        .comp_en         (comp_en),
        .sample_en       (sample_en),
        .voting          (voting),
        .converting      (converting),
        .step            (step),
        .search_strobe   (search_strobe),
        .vote            (vote),
        .check_sign      (check_sign),
        .check_valid     (check_valid)
    );

    katsar_search search (
        .clk             (clk_conv),
        .rst_n           (rst_sync_n),
        .vote_strobe     (search_strobe),
        .vote            (vote),
        .finishing       (search_finishing),
        .coarse_negative (coarse_negative),
        .coarse_magnitude(coarse_magnitude),
        .fine_negative   (fine_negative),
        .fine_magnitude  (fine_magnitude),
        .done            (cal_done),
        .saturated       (cal_sat)
    );

    katsar_sar sar (
        .clk       (clk_conv),
        .rst_n     (rst_sync_n),
        .dec       (dec),
        .voting    (voting),
        .converting(converting),
        .step      (step),
        .dac_p     (dac_p),
        .dac_n     (dac_n),
        .data      (data),
        .valid     (valid)
    );

    // Decode the trim enables
    always_comb begin
        for (int i = 0; i < 7; i++) begin
            trim_cp[i] = !coarse_negative && coarse_magnitude > 3'(i);
            trim_cn[i] =  coarse_negative && coarse_magnitude > 3'(i);
        end
    end

    assign trim_fp   = fine_negative ? 3'd0 : fine_magnitude;
    assign trim_fn   = fine_negative ? fine_magnitude : 3'd0;
    assign trim_code = {coarse_negative, coarse_magnitude, fine_negative, fine_magnitude};

endmodule
