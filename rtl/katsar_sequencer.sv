// Vote and conversion sequencer
`timescale 1ns/1ps

module katsar_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       check_sync,
    input  logic       sample_sync,
    input  logic       calibrated,
    input  logic       search_finishing,
    output logic       track,
    output logic       comp_en,
    output logic       sample_en,
    output logic       voting,
    output logic       converting,
    output logic [3:0] step,
    output logic       search_strobe,
    output logic       vote,
    output logic       check_sign,
    output logic       check_valid
);

    localparam logic [3:0] VOTE_LAST    = 4'd6;
    localparam logic [3:0] CONVERT_LAST = 4'd9;

    typedef enum logic [1:0] {
        VOTE,
        IDLE,
        CONVERT
    } mode_t;

    mode_t      mode;
    logic [2:0] ones;
    logic [1:0] tracked_samples;
    logic       sample_en_delayed;

    logic       vote_end;
    logic       check_vote;
    logic       start_conversion;

    assign voting     = (mode == VOTE);
    assign converting = (mode == CONVERT);

    // Majority of five decisions
    assign vote_end      = voting && step == VOTE_LAST;
    assign vote          = (ones + 3'(dec)) >= 3'd3;
    assign check_vote    = check_sync || calibrated;
    assign search_strobe = vote_end && !check_vote;

    // A low sample_sync after three tracked samples marks a falling edge of
    // clk_sample that followed at least two whole tracked periods.
    assign start_conversion = !sample_sync && tracked_samples == 2'd3;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= VOTE;
            step        <= '0;
            ones        <= '0;
            track       <= 1'b1;
            comp_en     <= 1'b0;
            sample_en   <= 1'b0;
            check_sign  <= 1'b0;
            check_valid <= 1'b0;
        end else begin
            check_valid <= 1'b0;

            case (mode)
                VOTE: begin
                    if (step != VOTE_LAST) begin
                        if (step >= 4'd2) ones <= ones + 3'(dec);
                        step    <= step + 4'd1;
                        track   <= 1'b0;
                        comp_en <= (step >= 4'd1);
                    end else begin
                        ones    <= '0;
                        step    <= '0;
                        comp_en <= 1'b0;
                        if (check_vote) begin
                            check_sign  <= vote;
                            check_valid <= 1'b1;
                        end
                        if (check_sync || !(calibrated || search_finishing)) begin
                            track <= 1'b1;
                        end else begin
                            mode      <= IDLE;
                            sample_en <= 1'b1;
                        end
                    end
                end

                IDLE: begin
                    if (check_sync) begin
                        mode      <= VOTE;
                        track     <= 1'b1;
                        sample_en <= 1'b0;
                    end else if (start_conversion) begin
                        mode      <= CONVERT;
                        comp_en   <= 1'b1;
                        sample_en <= 1'b0;
                    end
                end

                default: begin
                    if (step != CONVERT_LAST) begin
                        step <= step + 4'd1;
                    end else begin
                        step    <= '0;
                        comp_en <= 1'b0;
                        if (check_sync) begin
                            mode  <= VOTE;
                            track <= 1'b1;
                        end else begin
                            mode      <= IDLE;
                            sample_en <= 1'b1;
                        end
                    end
                end
            endcase
        end
    end

    // Count tracked samples
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_en_delayed <= 1'b0;
            tracked_samples   <= '0;
        end else begin
            sample_en_delayed <= sample_en;
            if (!(sample_sync && sample_en_delayed))
                tracked_samples <= '0;
            else if (tracked_samples != 2'd3)
                tracked_samples <= tracked_samples + 2'd1;
        end
    end

endmodule
